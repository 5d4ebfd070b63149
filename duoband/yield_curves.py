"""Image rejection against LO quadrature error and against element mismatch, from the model at one corner.

Reads model.json and the netlist of one model bench run. The mixer's Norton currents stay as that run
found them, so the mismatch draws move the mixer loads, both filters and the IF loads, and not the
transistors.
"""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from duoband import model, model_bench, network

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "duoband.sim.model" / "spec" / "model" / "tt"
OUT = ROOT / "build" / "yield"
DOC = ROOT / "doc" / "yield.rst"
BANDS = model_bench.BANDS
LO_ERRORS_DEG = np.arange(-8.0, 8.01, 0.5)
SIGMA_SCALES = (0.0, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
PASS_DB = 30.0
CONFIDENCE = 0.95

# Relative sigma of one element of 1 um2, from the kit's mismatch libraries: cap_cmim scales
# agauss(1, 0.01) by 1/sqrt(area in um2); the resistors' smm_rsh (1.2% rsil, 1.5% rppd, 5% rhigh)
# is taken with the same area scaling.
KIT_SIGMA_UM = {"cap_cmim": 0.01, "rsil": 0.012, "rppd": 0.015, "rhigh": 0.05}


class YieldError(Exception):
    pass


def kit_sigma(element):
    """Relative sigma of an element's value from its area, or 0 for what is not drawn from the kit."""
    if element.model not in KIT_SIGMA_UM:
        return 0.0
    area_um2 = element.params["w"] * element.params["l"] * 1e12
    return KIT_SIGMA_UM[element.model] / math.sqrt(area_um2)


def signature_key(signature):
    """An element signature back from its JSON lists."""
    return (signature[0],) + tuple(tuple(pair) for pair in signature[1:])


def load(folder):
    folder = Path(folder)
    path = folder / "model.json"
    if not path.is_file():
        raise YieldError(f"{path}: no model.json; run the model bench at this corner first")
    data = json.loads(path.read_text())
    netlist = Path(data["netlist"])
    if not netlist.is_file():
        raise YieldError(f"{netlist}: the run's netlist is gone")
    net, _ = network.receiver_network(network.subcircuits(netlist.read_text(), str(netlist)))
    values = {int(point): {signature_key(signature): model_bench.unpack(matrix) for signature, matrix in rows}
              for point, rows in data["values"].items()}
    return data, net, values


def pairs_at(data, filters, degrees):
    """{band: (I, Q)} of each tone from the mixer run at the given LO angle, as the model bench took them."""
    run = {band: {"outputs": model_bench.unpack(data["outputs"][str(degrees)][band]),
                  "gate": complex(model_bench.unpack(data["gates"][str(degrees)][band]))} for band in BANDS}
    return model_bench.tone_pairs(run, filters)[0]


def rejection(data, filters, pairs):
    tones = {band: model.Tone(band, complex(model_bench.unpack(data["front_end"][band])), pairs[band]) for band in BANDS}
    return {port: model.channel_rejection(port, tones, {band: filters[band].sequence_response(port) for band in BANDS})
            for port in BANDS}


def solve(net, values, matrices=None):
    """Filters at both IFs, from the nominal values or from given nodal matrices."""
    found = {}
    for band in BANDS:
        if matrices:
            found[band] = model.Filters.from_matrix(net, matrices[band], ports=network.PORTS)
        else:
            frequency = model_bench.IF_BIN[band] * model_bench.F0_HZ
            found[band] = model.Filters.solve(net, frequency, values[model_bench.POINT[band]], ports=network.PORTS)
    return found


def stamps(net, values):
    """Nominal matrix at each IF, and each drawn element's own stamp, to perturb them quickly."""
    nominal, own = {}, {}
    for band in BANDS:
        frequency = model_bench.IF_BIN[band] * model_bench.F0_HZ
        point = values[model_bench.POINT[band]]
        nominal[band] = model.admittance_matrix(net, frequency, point)
        own[band] = []
        for element in net.passives:
            matrix = np.zeros_like(nominal[band])
            model.stamp(net, element, model.element_admittance(element, frequency, point), matrix)
            rows = np.nonzero(np.any(matrix, axis=1))[0]
            own[band].append((rows, matrix[np.ix_(rows, rows)]))
    return nominal, own


def lo_error_curve(data, net, values):
    filters = solve(net, values)
    pairs = {degrees: pairs_at(data, filters, degrees) for degrees in (90, 92)}
    rows = []
    for error in LO_ERRORS_DEG:
        swept = {band: model.lo_error_pair(pairs[90][band], pairs[92][band], error) for band in BANDS}
        found = rejection(data, filters, swept)
        rows.append((float(error), found["l1"], found["l2"]))
    return rows


def mismatch_curve(data, net, values, draws, seed):
    pairs = pairs_at(data, solve(net, values), 92)
    sigmas = np.array([kit_sigma(element) for element in net.passives])
    resistive = np.array([element.model in network.RESISTORS for element in net.passives])
    varied = np.nonzero(sigmas)[0]
    nominal, own = stamps(net, values)
    generator = np.random.default_rng(seed)
    rows = []
    for scale in SIGMA_SCALES:
        worst = []
        for _ in range(draws if scale else 1):
            deviation = 1 + scale * sigmas * generator.standard_normal(len(sigmas))
            change = np.where(resistive, 1 / deviation, deviation) - 1
            matrices = {}
            for band in BANDS:
                matrix = nominal[band].copy()
                for k in varied:
                    rows_, block = own[band][k]
                    matrix[np.ix_(rows_, rows_)] += change[k] * block
                matrices[band] = matrix
            found = rejection(data, solve(net, values, matrices), pairs)
            worst.append(min(found.values()))
        worst = np.array(worst)
        passed = int(np.sum(worst >= PASS_DB))
        rows.append((scale, len(worst), float(np.median(worst)), float(np.percentile(worst, 10)),
                     float(np.percentile(worst, 1)), passed / len(worst), yield_lower_bound(passed, len(worst))))
    return rows


def yield_lower_bound(passed, draws, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound on a yield of passed out of draws."""
    if draws < 1 or not 0 <= passed <= draws:
        raise YieldError(f"{passed} passes out of {draws} draws is no yield")
    if passed == 0:
        return 0.0
    return float(stats.beta.ppf(1 - confidence, passed, draws - passed + 1))


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "duoband", "circuits",
                            "benches", "layout", "signoff"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (done.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def write_doc(data, lo_rows, mismatch_rows, draws, seed, seconds):
    lines = [
        ".. Generated by `make yield` (duoband/yield_curves.py). Do not edit by hand.",
        "",
        "Yield curves of the model",
        "=========================",
        "",
        f"Run on {datetime.date.today().isoformat()} at commit {commit()}, from the model bench at "
        f"{data['corner']} ({data['temperature_c']:g} C), whose core netlist is the extracted layout. "
        f"The model's image rejection at that run is {data['model_irr_db']['l1']:.2f} dB (L1) and "
        f"{data['model_irr_db']['l2']:.2f} dB (L2), against {data['tones_irr_db']['l1']:.2f} and "
        f"{data['tones_irr_db']['l2']:.2f} dB from the same bench's tones transient. The curves took "
        f"{seconds:.0f} s.",
        "",
        "Image rejection against LO quadrature error",
        "-------------------------------------------",
        "",
        "Each tone's I/Q ratio is interpolated between the mixer transients at 90 and 92 degrees, in log",
        "magnitude and in phase, linearly in the LO error.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - LO error (degrees)",
        "     - L1 port (dB)",
        "     - L2 port (dB)",
    ]
    for error, l1, l2 in lo_rows:
        lines += [f"   * - {error:+.1f}", f"     - {l1:.2f}", f"     - {l2:.2f}"]
    lines += [
        "",
        "Image rejection against element mismatch",
        "----------------------------------------",
        "",
        f"{draws} draws at each scale, seed {seed}, with the worse channel of each draw. Every kit resistor",
        "and capacitor of the mixer loads, both filters and the IF loads gets its own Gaussian error, the",
        "kit's sigma times the scale. The last column is the one-sided 95% Clopper-Pearson lower bound",
        "on the share. The cmim sigma is the kit's (1% over the square root of the area in",
        "square microns); the resistors' smm_rsh is taken with the same area scaling, which was not",
        "checked against ngspice's own draws. The transistors do not move here, and the mixer's I/Q",
        "errors stay as the 92 degree run found them; transistor mismatch is judged by the irr_mismatch",
        "row on the transistors.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sigma scale",
        "     - Draws",
        "     - Median (dB)",
        "     - 10th percentile (dB)",
        "     - 1st percentile (dB)",
        f"     - Share at {PASS_DB:g} dB or more",
        f"     - Its {100 * CONFIDENCE:g}% lower bound",
    ]
    for scale, count, median, p10, p1, share, low in mismatch_rows:
        lines += [f"   * - {scale:g}", f"     - {count}", f"     - {median:.2f}", f"     - {p10:.2f}",
                  f"     - {p1:.2f}", f"     - {share:.3f}", f"     - {low:.3f}"]
    DOC.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.yield_curves")
    parser.add_argument("run", type=Path, nargs="?", default=RUN, help="a model bench run folder")
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--doc", action="store_true", help="also write doc/yield.rst")
    args = parser.parse_args(argv)
    try:
        started = datetime.datetime.now()
        data, net, values = load(args.run)
        lo_rows = lo_error_curve(data, net, values)
        write_csv(OUT / "lo_error.csv", ("lo_error_deg", "irr_l1_db", "irr_l2_db"), lo_rows)
        mismatch_rows = mismatch_curve(data, net, values, args.draws, args.seed)
        write_csv(OUT / "mismatch.csv",
                  ("sigma_scale", "draws", "irr_median_db", "irr_p10_db", "irr_p1_db", "yield_30db", "yield_30db_low95"),
                  mismatch_rows)
        seconds = (datetime.datetime.now() - started).total_seconds()
        if args.doc:
            write_doc(data, lo_rows, mismatch_rows, args.draws, args.seed, seconds)
    except (YieldError, network.NetlistError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    for error, l1, l2 in lo_rows:
        print(f"lo_error {error:+.1f} deg: irr_l1 {l1:.2f} dB, irr_l2 {l2:.2f} dB")
    for scale, count, median, p10, p1, share, low in mismatch_rows:
        print(f"sigma x{scale:g}: {count} draws, median {median:.2f} dB, p10 {p10:.2f}, p1 {p1:.2f}, "
              f"share at {PASS_DB:g} dB {share:.3f} (lower bound {low:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
