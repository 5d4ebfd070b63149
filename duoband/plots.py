"""Datasheet plots of the front end, drawn from bench runs under build/plots into doc/plots."""

import argparse
import csv
import datetime
import io
import json
import math
import re
import os
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import gdstk
import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import PolyCollection
from PIL import Image, PngImagePlugin

from duoband import bench, compression, spectrum

matplotlib.use("Agg")

ROOT = bench.ROOT
RUNS = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "duoband.limits.toml"
CONFIG = ROOT / "signoff" / "duoband.toml"
SPICE_INIT = ROOT / "build" / "spice"
GDS = ROOT / "build" / "gds"
YIELD = ROOT / "build" / "yield"

ANGLES_DEG = (86, 88, 90, 92, 94, 96, 98)
SWEEP = compression.Staircase(levels_dbm=(-40.0, -36.0, -33.0, -31.0, -29.0, -27.0, -25.0))
BANDS_MHZ = {"L1": 1575.42, "L2": 1227.60}
BAND_HALF_MHZ = 10.23  # main lobe of the P(Y) code
S11_LIMIT_DB = -9.0
IRR_LIMIT_DB = 30.0
LO_HZ = 137 * spectrum.F0_HZ

LO_ERROR_COLUMNS = ("lo_error_deg", "irr_l1_db", "irr_l2_db")
MISMATCH_COLUMNS = ("sigma_scale", "draws", "irr_median_db", "irr_p10_db", "irr_p1_db", "yield_30db")

SIZE_INCHES = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# CORNERS
def corners(path=LIMITS):
    """{name: corner table} of the limits file, with typical passives where a corner names none."""
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                                 "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    if "tt" not in found:
        raise PlotError(f"{path}: no corner tt")
    return found


def corner_deck(path, corner):
    """A plain deck with its own includes made absolute and its tt models, supply and temperature moved to corner."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = bench.INCLUDE.match(line)
        if match and (Path(path).parent / match[1]).is_file():
            line = f".include {(Path(path).parent / match[1]).resolve()}"
        lines.append(line)
    text = "\n".join(lines)
    diode = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    swaps = {"cornerMOSlv.lib mos_tt": f"cornerMOSlv.lib mos_{corner['process']}",
             "cornerMOShv.lib mos_tt": f"cornerMOShv.lib mos_{corner['process']}",
             "cornerRES.lib res_typ": f"cornerRES.lib res_{corner['res']}",
             "cornerCAP.lib cap_typ": f"cornerCAP.lib cap_{corner['cap']}",
             "cornerDIO.lib dio_tt": f"cornerDIO.lib dio_{diode}",
             ".param vdd=1.2": f".param vdd={corner['vdd']}\n.temp {corner['temp']}"}
    for old, new in swaps.items():
        if text.count(old) != 1:
            raise PlotError(f"{path}: expected one '{old}' line to move to the corner")
        text = text.replace(old, new)
    return text + "\n"


# RUNS
def stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_run(folder, bench_name, corner, netlist, seconds, date=None, **extra):
    record = {"bench": bench_name, "corner": corner, "netlist": netlist, "date": date or stamp(),
              "seconds": round(seconds, 1)} | extra
    (Path(folder) / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def modified(path):
    when = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def read_run(folder):
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise PlotError(f"{folder}: no run record; run 'python3 -m duoband.plots run' first")
    return json.loads(path.read_text())


def plain_run(deck, corner_name, corner, folder_name):
    """One plain ngspice run of a deck at a corner, on the schematic, in build/plots/FOLDER."""
    folder = RUNS / folder_name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    began = time.monotonic()
    bench.run(corner_deck(ROOT / "benches" / f"{deck}.sp", corner), folder, deck)
    record = write_run(folder, deck, corner_name, "schematic", time.monotonic() - began)
    print(f"plots: {folder_name} done in {record['seconds']:.0f} s", flush=True)


def quadrature_run(jobs):
    """The tones bench at each LO quadrature angle through signoff, which extracts the core."""
    out = RUNS / "quadrature"
    angles = ",".join(str(angle) for angle in ANGLES_DEG)
    command = ["signoff", "sim", shown(CONFIG), "tones", "--corner", "tt", "--samples", "0",
               "-j", str(jobs), "--at", f"lo_q_deg={angles}", "--out", shown(out)]
    began = time.monotonic()
    with open(RUNS / "quadrature.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
    record_quadrature()
    print(f"plots: quadrature done in {time.monotonic() - began:.0f} s", flush=True)


def record_quadrature():
    out = RUNS / "quadrature"
    netlist = "extracted" if (out / "netlists" / "core.spice").is_file() else "schematic"
    for angle in ANGLES_DEG:
        folder = quadrature_folder(angle)
        if not (folder / "tones.txt").is_file():
            raise PlotError(f"{folder}: the tones run at {angle} degrees wrote no waveform; see {RUNS / 'quadrature.log'}")
        check_angle(folder / "run.sp", angle)
        write_run(folder, "tones", "tt", netlist, spectrum.run_seconds(folder / "run.log"),
                  date=modified(folder / "tones.txt"), lo_q_deg=angle)


def quadrature_folder(angle):
    return RUNS / "quadrature" / "spec" / "tones" / f"tt_lo_q_deg_{float(angle):.1f}"


ANGLE = re.compile(r"\s*\.param\b.*\blo_q_deg\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def angles(text):
    """Every lo_q_deg that the .param lines of a deck set, in order."""
    return [float(match[1]) for line in text.splitlines() if (match := ANGLE.match(line))]


def check_angle(deck, angle):
    """signoff sets the angle by a .param line; the deck's last definition is the one ngspice keeps."""
    values = angles(Path(deck).read_text())
    if not values or values[-1] != angle:
        found = f"{values[-1]:g}" if values else "nothing"
        raise PlotError(f"{deck}: lo_q_deg ends at {found}, not {angle:g}")


def run_all(jobs, wanted):
    """The extracted tones runs take jobs - 1 threads, and the plain runs follow one another on the last."""
    os.environ["SPICE_USERINIT_DIR"] = str(SPICE_INIT)
    if not (SPICE_INIT / ".spiceinit").is_file():
        raise PlotError(f"{SPICE_INIT / '.spiceinit'} is missing; run 'make spiceinit'")
    table = corners()
    RUNS.mkdir(parents=True, exist_ok=True)
    plain = []
    if "compression" in wanted:
        plain.append(("compression_sweep", "tt", "compression_sweep_tt"))
    if "lo" in wanted:
        plain.append(("lo_gates", "tt", "lo_gates_tt"))
    if "lna" in wanted:
        plain += [("lna_sweep", name, f"lna_sweep_{name}") for name in table]
    failures = []

    def lane(work):
        try:
            work()
        except (PlotError, spectrum.WaveformError, bench.BenchError, OSError) as error:
            failures.append(error)

    def plain_lane():
        for deck, corner_name, folder in plain:
            plain_run(deck, corner_name, table[corner_name], folder)

    threads = [threading.Thread(target=lane, args=(plain_lane,))]
    if "quadrature" in wanted:
        threads.append(threading.Thread(target=lane, args=(lambda: quadrature_run(max(1, jobs - 1)),)))
    for thread in threads:
        thread.start()
        if jobs < 2:
            thread.join()
    for thread in threads:
        thread.join()
    if failures:
        raise PlotError("; ".join(str(error) for error in failures))


# DATA
def read_csv(path, columns):
    """{column: values} of a CSV file whose header names at least the given columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(line for line in handle if line.strip()))
    if len(rows) < 2:
        raise PlotError(f"{path}: no data rows under the header")
    header = [name.strip().lower() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: the header lacks {', '.join(missing)}; it must name {', '.join(columns)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: expected {len(header)} fields, found {len(row)}")
        for name in columns:
            field = row[header.index(name)].strip()
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is '{field}', not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is not finite")
            table[name].append(value)
    return {name: np.array(values) for name, values in table.items()}


def read_vectors(path):
    """{name: column} of a wrdata file whose first column is its scale (time or frequency)."""
    if not Path(path).is_file():
        raise PlotError(f"{path}: no such waveform; run 'python3 -m duoband.plots run' first")
    try:
        return spectrum.read_table(path)
    except spectrum.WaveformError as error:
        raise PlotError(str(error)) from None


# PROVENANCE
def describe(records):
    """One line for the runs behind a plot: bench, corners, netlist and date, then any other source."""
    runs = [record for record in records if "bench" in record]
    parts = []
    if runs:
        benches = sorted({record["bench"] for record in runs})
        corner_names = list(dict.fromkeys(record["corner"] for record in runs))
        netlists = sorted({record["netlist"] for record in runs})
        dates = sorted(record["date"] for record in runs)
        when = dates[0] if dates[0] == dates[-1] else f"{dates[0]} to {dates[-1]}"
        parts.append(f"{', '.join(benches)} at {', '.join(corner_names)}, {' and '.join(netlists)} core, run {when}")
    parts += [f"{record['source']}, {record['date']}" for record in records if "source" in record]
    return "; ".join(parts)


def save(figure, name, records, sources):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / f"{name}.png"
    text = describe(records)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": "duoband/plots.py", "Description": text,
                                                            "Source": " ".join(sources)})
    plt.close(figure)

    # A 128-colour palette keeps the anti-aliased traces and cuts the file about threefold.
    image = Image.open(buffer)
    chunks = PngImagePlugin.PngInfo()
    for key, value in image.text.items():
        chunks.add_text(key, value)
    image.convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(path, pnginfo=chunks, optimize=True)
    print(f"{shown(path)}: {text} ({path.stat().st_size // 1024} kB)")
    for record, source in zip(records, sources):
        if "bench" in record:
            print(f"  {source}: bench {record['bench']}, corner {record['corner']}, {record['netlist']} core, {record['date']}")
        else:
            print(f"  {source}: {record['date']}")


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_INCHES, layout="constrained")
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def mark_bands(axes):
    for band, centre in BANDS_MHZ.items():
        axes.axvspan((centre - BAND_HALF_MHZ) / 1e3, (centre + BAND_HALF_MHZ) / 1e3, color="0.88", zorder=0)
        axes.annotate(band, (centre / 1e3, 1.0), xycoords=("data", "axes fraction"), xytext=(0, -12),
                      textcoords="offset points", ha="center", fontsize=9)


def in_band(frequency_hz, values):
    keep = np.zeros(len(frequency_hz), dtype=bool)
    for centre in BANDS_MHZ.values():
        keep |= np.abs(frequency_hz / 1e6 - centre) <= BAND_HALF_MHZ
    return values[keep]


# LNA PLOTS
def lna_runs():
    found = []
    for name in corners():
        folder = RUNS / f"lna_sweep_{name}"
        found.append((name, folder, read_run(folder)))
    return found


def draw_s11():
    figure, axes = new_figure()
    mark_bands(axes)
    records, sources = [], []
    for name, folder, record in lna_runs():
        vectors = read_vectors(folder / "s11.txt")
        frequency = vectors["frequency"]
        s11 = vectors["s11_db"]
        axes.plot(frequency / 1e9, s11, label=name, linewidth=1.2)
        span = (frequency >= BANDS_MHZ["L2"] * 1e6) & (frequency <= BANDS_MHZ["L1"] * 1e6)
        print(f"s11_worst_in_band_{name}_db = {np.max(in_band(frequency, s11)):.2f}")
        print(f"s11_worst_l2_to_l1_{name}_db = {np.max(s11[span]):.2f}")
        records.append(record)
        sources.append(shown(folder))
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.set_xlim(1.0, 1.8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input match, schematic netlist", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, "s11", records, sources)


def draw_noise_figure():
    figure, axes = new_figure()
    mark_bands(axes)
    records, sources = [], []
    for name, folder, record in lna_runs():
        vectors = read_vectors(folder / "nf.txt")
        frequency = vectors["frequency"]
        axes.plot(frequency / 1e9, vectors["nf_db"], label=name, linewidth=1.2)
        for band, centre in BANDS_MHZ.items():
            value = np.interp(centre * 1e6, frequency, vectors["nf_db"])
            print(f"nf_{band.lower()}_{name}_db = {value:.2f}")
        records.append(record)
        sources.append(shown(folder))
    axes.set_xlim(1.0, 1.8)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("LNA noise figure at lna_out (.noise, LO static), schematic netlist", fontsize=10)
    axes.legend(fontsize=8, loc="lower center", ncols=4)
    save(figure, "noise_figure", records, sources)


# LO AT THE SWITCH GATES
def stimulus_angle():
    values = angles((ROOT / "benches" / "lo_stimulus.sp").read_text())
    if not values:
        raise PlotError("benches/lo_stimulus.sp sets no lo_q_deg")
    return values[0]


def draw_lo_gates():
    folder = RUNS / "lo_gates_tt"
    record = read_run(folder)
    vectors = read_vectors(folder / "lo_gates.txt")
    time_s = vectors["time"]
    names = {"lo_i_p": "v(xdut.lo_i_p)", "lo_i_n": "v(xdut.lo_i_n)", "lo_q_p": "v(xdut.lo_q_p)", "lo_q_n": "v(xdut.lo_q_n)"}
    period = 1 / LO_HZ

    # swing and I-to-Q lag at the LO fundamental over whole periods
    periods = math.floor((time_s[-1] - time_s[0]) / period)
    start = time_s[-1] - periods * period
    grid = start + periods * period * np.arange(4096) / 4096
    phasors = {}
    for label, name in names.items():
        if name not in vectors:
            raise PlotError(f"{folder / 'lo_gates.txt'}: no vector {name}")
        uniform = np.interp(grid, time_s, vectors[name])
        phasors[label] = spectrum.phasor(uniform, periods)
    i_phasor = phasors["lo_i_p"] - phasors["lo_i_n"]
    q_phasor = phasors["lo_q_p"] - phasors["lo_q_n"]
    lag = math.degrees(np.angle(i_phasor / q_phasor)) % 360
    print(f"lo_line_fundamental_i_v = {abs(i_phasor):.3f}")
    print(f"lo_line_fundamental_q_v = {abs(q_phasor):.3f}")
    print(f"lo_line_q_lag_deg = {lag:.2f}")

    figure, axes = new_figure()
    keep = time_s >= time_s[-1] - 2 * period
    kept = time_s[keep]
    for label, name in names.items():
        axes.plot((kept - kept[0]) * 1e12, vectors[name][keep], label=label, linewidth=1.2)
    axes.set_xlim(0, 2 * period * 1e12)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.15 * (high - low))
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"LO buffer outputs, tt, Q {stimulus_angle():g} deg behind I at the source, schematic netlist",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper center", ncols=4)
    save(figure, "lo_gates", [record], [shown(folder)])


# COMPRESSION
def draw_compression():
    folder = RUNS / "compression_sweep_tt"
    record = read_run(folder)
    table, _ = compression.staircase_table(spectrum.read_waveform(folder / "compression_sweep.txt"), SWEEP)
    figure, axes = new_figure()
    for (band, rows), colour in zip(table.items(), ("tab:blue", "tab:orange")):
        levels = [level for level, _ in rows]
        gains = [gain for _, gain in rows]
        port = "if1 (L1 tone)" if band == "l1" else "if2 (L2 tone)"
        axes.plot(levels, gains, marker="o", markersize=4, color=colour, label=port, linewidth=1.2)
        axes.axhline(gains[0] - 1, color=colour, linestyle=":", linewidth=1)
        point, reached, bracketed = compression.band_point(rows)
        name = f"ip1db_{band}_dbm"
        if reached:
            axes.axvline(point, color=colour, linestyle="--", linewidth=0.8)
            axes.annotate(f"{point:.1f} dBm", (point, gains[0] - 1), xytext=(4, 6), textcoords="offset points",
                          color=colour, fontsize=8)
            print(f"{name} = {point:.2f}" + ("" if bracketed else " (not bracketed by the sweep)"))
        else:
            print(f"{name} > {point:.2f} (the sweep stops short of 1 dB)")
    axes.set_xlabel("Available input power of the tone (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Compression, one tone at a time, tt, schematic netlist", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, "compression", [record], [shown(folder)])


# IMAGE REJECTION AGAINST LO QUADRATURE
def draw_quadrature():
    points, records, sources = [], [], []
    for angle in ANGLES_DEG:
        folder = quadrature_folder(angle)
        record = read_run(folder)
        values = spectrum.figures(spectrum.window(spectrum.read_waveform(folder / "tones.txt"), 100e-9))
        points.append((angle, values["irr_l1_db"], values["irr_l2_db"]))
        print(f"irr_at_{angle}deg_db: l1 {values['irr_l1_db']:.2f}, l2 {values['irr_l2_db']:.2f}")
        records.append(record)
        sources.append(shown(folder))
    angles, irr_l1, irr_l2 = (np.array(column) for column in zip(*points))
    netlist = " and ".join(sorted({record["netlist"] for record in records}))

    figure, axes = new_figure()
    axes.plot(angles, irr_l1, "o", color="tab:blue", label=f"if1 (L1), transistors, {netlist} core")
    axes.plot(angles, irr_l2, "s", color="tab:orange", label=f"if2 (L2), transistors, {netlist} core")
    model = YIELD / "lo_error.csv"
    if model.is_file():
        curve = read_csv(model, LO_ERROR_COLUMNS)
        order = np.argsort(curve["lo_error_deg"])
        angle_axis = 90 + curve["lo_error_deg"][order]
        axes.plot(angle_axis, curve["irr_l1_db"][order], color="tab:blue", linewidth=1, label="if1 (L1), model")
        axes.plot(angle_axis, curve["irr_l2_db"][order], color="tab:orange", linewidth=1, label="if2 (L2), model")
        records.append({"source": f"{shown(model)} from make yield (model at tt)", "date": modified(model)})
        sources.append(shown(model))
    else:
        print(f"plots: {shown(model)} is missing ('make yield' writes it), "
              "so the quadrature plot shows the transistor points without the model's curve")
    axes.axhline(IRR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("LO quadrature angle, Q behind I at the source (deg)")
    axes.set_ylabel("Image rejection (dB)")
    axes.set_title("Image rejection against LO quadrature, tt, -50 dBm tones", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, "quadrature", records, sources)


# MISMATCH YIELD
def draw_yield():
    path = YIELD / "mismatch.csv"
    if not path.is_file():
        print(f"plots: {shown(path)} is missing ('make yield' writes it), so yield.png is not drawn")
        return
    table = read_csv(path, MISMATCH_COLUMNS)
    order = np.argsort(table["sigma_scale"])
    scale = table["sigma_scale"][order]
    figure, axes = new_figure()
    for name, label in (("irr_median_db", "median"), ("irr_p10_db", "10th percentile"), ("irr_p1_db", "1st percentile")):
        axes.plot(scale, table[name][order], marker="o", markersize=3, linewidth=1.2, label=label)
    axes.axhline(IRR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="30 dB")
    axes.set_xlabel("Mismatch, multiple of the PDK sigma")
    axes.set_ylabel("Image rejection, worse channel (dB)")
    share = axes.twinx()
    share.plot(scale, 100 * table["yield_30db"][order], color="black", linewidth=1.2, linestyle="-.",
               label="share at 30 dB or more")
    share.set_ylabel("Share of draws at 30 dB or more (%)")
    share.set_ylim(0, 105)
    lines = axes.get_legend_handles_labels()
    more = share.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="lower left")
    draws = sorted({int(value) for value in table["draws"]})
    axes.set_title(f"Image rejection under mismatch, model at tt, {'/'.join(map(str, draws))} draws a point",
                   fontsize=10)
    record = {"source": f"{shown(path)} from make yield (model at tt)", "date": modified(path)}
    save(figure, "yield", [record], [shown(path)])


# CORE LAYOUT
LAYOUT_LAYERS = {  # (layer, datatype): (name, colour)
    (31, 0): ("NWell", "#d8c8a8"),
    (1, 0): ("Activ", "#2ca02c"),
    (5, 0): ("GatPoly", "#d62728"),
    (8, 0): ("Metal1", "#1f77b4"),
    (10, 0): ("Metal2", "#9467bd"),
    (30, 0): ("Metal3", "#17becf"),
    (36, 0): ("MIM", "#ff7f0e"),
    (126, 0): ("TopMetal1", "#7f7f7f"),
}


# drawn blocks, their titles, and the plot each goes to
DRAWN = {
    "core": ("Core layout (mixer, LO coupling, decoupling, filters, IF dummies)", "layout"),
    "lna": ("LNA layout", "layout_lna"),
    "lo_buffer": ("LO buffer layout", "layout_lo_buffer"),
    "bias": ("Bias layout", "layout_bias"),
}


def draw_layout(name="core", folder=GDS):
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise PlotError(f"{path}: no layout; run 'make layout' first")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    cell = next((top for top in tops if top.name == name), tops[0])
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = new_figure()
    axes.grid(False)
    for (layer, datatype), (label, colour) in LAYOUT_LAYERS.items():
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                    edgecolors="none", alpha=0.55, label=label, rasterized=True)
        axes.add_collection(collection)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_axis_off()

    # scale bar
    length = 10 ** math.floor(math.log10((x1 - x0) / 4))
    length *= 5 if (x1 - x0) / 4 >= 5 * length else 2 if (x1 - x0) / 4 >= 2 * length else 1
    bar_x, bar_y = x0 + 0.03 * (x1 - x0), y0 - 0.06 * (y1 - y0)
    axes.set_ylim(y0 - 0.1 * (y1 - y0), y1)
    axes.plot([bar_x, bar_x + length], [bar_y, bar_y], color="black", linewidth=2.5)
    axes.annotate(f"{length:g} um", (bar_x + length / 2, bar_y), xytext=(0, 3), textcoords="offset points",
                  ha="center", va="bottom", fontsize=8)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    width, height = x1 - x0, y1 - y0
    title, plot = DRAWN[name]
    axes.set_title(f"{title}, {width:.0f} x {height:.0f} um", fontsize=10)
    print(f"{name}_bounding_box_um = {width:.1f} x {height:.1f}")
    record = {"source": f"{shown(path)} from make layout", "date": modified(path)}
    save(figure, plot, [record], [shown(path)])


def draw_layouts():
    for name in DRAWN:
        draw_layout(name)


def draw_all():
    for draw in (draw_s11, draw_noise_figure, draw_lo_gates, draw_compression, draw_quadrature, draw_yield, draw_layouts):
        draw()


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.plots")
    commands = parser.add_subparsers(dest="command")
    runs = commands.add_parser("run", help="the bench runs only")
    runs.add_argument("--only", nargs="*", default=["quadrature", "compression", "lo", "lna"],
                      choices=["quadrature", "compression", "lo", "lna"])
    runs.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time")
    commands.add_parser("draw", help="the plots from the runs already under build/plots")
    commands.add_parser("layouts", help="the plots of the drawn blocks from build/gds")
    everything = commands.add_parser("all", help="the runs, then the plots")
    everything.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    command = args.command or "all"
    try:
        if command == "run":
            run_all(args.jobs, set(args.only))
        elif command == "all":
            run_all(getattr(args, "jobs", 3), {"quadrature", "compression", "lo", "lna"})
        if command in ("draw", "all"):
            draw_all()
        elif command == "layouts":
            draw_layouts()
    except (PlotError, spectrum.WaveformError, bench.BenchError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
