"""gm/ID tables of the SG13G2 low-voltage devices, swept in ngspice.

python3 sizing/gmid.py sweep --corner tt --temp 27 --out build/gmid
python3 sizing/gmid.py lookup nmos --l 0.13 --vds 0.3 --gmid 12
python3 sizing/gmid.py junction --w 48 --ng 8
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0]
DRAIN_VOLTS = [0.1, 0.2, 0.3, 0.45, 0.6, 0.8]
WIDTH_UM = 10.0
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss"]
COLUMNS = ["device", "l_um", "vds", "vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "vth", "vdsat", "cgg_per_um_ff"]


def spiceinit(folder):
    osdi = sorted(Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")).glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(device, corner, temp, data):
    sign = -1 if device == "pmos" else 1
    lines = [f"* gm/ID sweep of sg13_lv_{device}", f".lib {MODELS}/cornerMOSlv.lib mos_{corner}", f".temp {temp}"]
    lines += ["vg g 0 0", "vd d 0 0"]

    # one instance per length, all on the same gate and drain
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1")
    saves = [f"@n.xm{i}.nsg13_lv_{device}[{q}]" for i in range(len(LENGTHS_UM)) for q in QUANTITIES]

    # one dc sweep per drain voltage keeps the vectors flat
    lines += [".control", f"save {' '.join(saves)}"]
    for step, vds in enumerate(DRAIN_VOLTS):
        lines += [f"alter vd dc = {sign * vds}", f"dc vg 0 {sign * 1.2} {sign * 0.01}",
                  f"wrdata {data}_{step}.txt {' '.join(saves)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, temp, out):
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        spiceinit(work)
        for device in ("nmos", "pmos"):
            path = work / f"{device}.sp"
            path.write_text(os.path.expandvars(deck(device, corner, temp, work / device)))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
            if done.returncode or "rror" in done.stdout + done.stderr:
                sys.exit(f"gmid: ngspice failed on {device}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            for step, vds in enumerate(DRAIN_VOLTS):
                table = np.loadtxt(work / f"{device}_{step}.txt")
                sweep_volts = np.abs(table[:, 0])

                # wrdata writes a scale column before every vector
                values = table[:, 1::2]
                for index, length in enumerate(LENGTHS_UM):
                    part = dict(zip(QUANTITIES, np.abs(values[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]).T))
                    ids = np.maximum(part["ids"], 1e-15)
                    cgg = part["cgg"] + part["cgsol"] + part["cgdol"]
                    for k, vgs in enumerate(sweep_volts):
                        if ids[k] < 1e-9 * WIDTH_UM:
                            continue
                        rows.append([device, length, vds, round(vgs, 3), ids[k] / WIDTH_UM, part["gm"][k] / ids[k],
                                     part["gm"][k] / (2 * np.pi * cgg[k]) / 1e9, part["gm"][k] / max(part["gds"][k], 1e-15),
                                     part["vth"][k], part["vdss"][k], cgg[k] / WIDTH_UM * 1e15])
    name = out / f"gmid_{corner}_{temp:g}C.csv"
    with open(name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"wrote {name} ({len(rows)} points)")


def lookup(args):
    path = Path(args.table)
    if not path.exists():
        sys.exit(f"gmid: no table {path}; run 'make tables' first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if row["device"] == args.device
                and abs(float(row["l_um"]) - args.l) < 1e-6 and abs(float(row["vds"]) - args.vds) < 1e-6]
    if not rows:
        sys.exit(f"gmid: no points for {args.device} at L {args.l} um and VDS {args.vds} V")
    gmid = np.array([float(row["gm_id"]) for row in rows])
    order = np.argsort(gmid)
    print(" ".join(f"{name:>13}" for name in COLUMNS[3:]))
    for target in args.gmid:
        k = order[np.searchsorted(gmid[order], target).clip(0, len(order) - 1)]
        print(" ".join(f"{float(rows[k][name]):13.4g}" for name in COLUMNS[3:]))


def junction(width_um, fingers):
    """Source and drain areas (pm2) and perimeters (um) as the kit's model computes them for ng fingers."""
    z1, z2, finger = 0.34, 0.38, width_um / fingers
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    drain = finger * z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    drain_perimeter = (finger + z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def main():
    parser = argparse.ArgumentParser()
    verbs = parser.add_subparsers(dest="verb", required=True)
    make = verbs.add_parser("sweep")
    make.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    make.add_argument("--temp", type=float, default=27)
    make.add_argument("--out", type=Path, default=Path("build/gmid"))
    ask = verbs.add_parser("lookup")
    ask.add_argument("device", choices=["nmos", "pmos"])
    ask.add_argument("--l", type=float, default=0.13)
    ask.add_argument("--vds", type=float, default=0.3)
    ask.add_argument("--gmid", type=float, nargs="+", default=[6, 8, 10, 12, 15, 18])
    ask.add_argument("--table", default="build/gmid/gmid_tt_27C.csv")
    sizes = verbs.add_parser("junction")
    sizes.add_argument("--w", type=float, required=True)
    sizes.add_argument("--ng", type=int, default=1)
    args = parser.parse_args()
    if args.verb == "junction":
        source, drain, source_perimeter, drain_perimeter = junction(args.w, args.ng)
        print(f"as={source:.3g}p ad={drain:.3g}p ps={source_perimeter:.3g}u pd={drain_perimeter:.3g}u")
    elif args.verb == "sweep":
        sweep(args.corner, args.temp, args.out)
    else:
        lookup(args)


if __name__ == "__main__":
    main()
