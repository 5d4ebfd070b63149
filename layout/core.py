"""Draws the core (the mixer, both polyphase filters and their dummy loads) into build/gds/core.gds.

python3 layout/core.py [--cell core|mixer|polyphase|if_load] [--out build/gds/CELL.gds]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "gds" / "pcells"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
TEXT = {layer: (layer[0], 25) for layer in METALS}

# cut size, cut spacing and the metal enclosure that is safe on every side, per via level
CUTS = {VIA1: (0.19, 0.22, 0.05), VIA2: (0.19, 0.22, 0.05), VIA3: (0.19, 0.22, 0.05),
        VIA4: (0.19, 0.22, 0.05), TOPVIA1: (0.42, 0.42, 0.42)}

# KIT DEVICES
# The kit's PCells run in KLayout's own Python, so each parameter set is generated once, by a
# separate process, into build/gds/pcells and read back here.
GENERATOR = """
import os, sys
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import pya, sg13g2_pycell_lib
name, out = sys.argv[1], sys.argv[2]
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name, "SG13_dev", dict(arg.split("=", 1) for arg in sys.argv[3:]))
if cell is None:
    sys.exit(f"no PCell {name}")
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
"""

_devices = {}


def device(library, name, **params):
    """The kit's PCell name with params (strings such as '16u'), as a cell of library."""
    tag = name + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    tag = re.sub(r"[^A-Za-z0-9_]", "p", tag)
    if tag in _devices:
        return _devices[tag]
    path = PCELLS / f"{tag}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        scratch = PCELLS / "tmp"
        scratch.mkdir(exist_ok=True)
        done = subprocess.run([python, "-c", GENERATOR, name, str(path), *(f"{k}={v}" for k, v in params.items())],
                              capture_output=True, text=True, env=os.environ | {"TMPDIR": str(scratch)})
        if done.returncode or not path.exists():
            sys.exit(f"layout: PCell {name} {params} failed: {done.stderr.strip()[-400:]}")
    source = gdstk.read_gds(str(path))
    cell = next(cell for cell in source.cells if not cell.name.startswith("$$$"))
    cell.name = tag
    library.add(cell)
    _devices[tag] = cell
    return cell


# WIRING
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """As many cuts of a via level as fit in the box, centred, with the metals' enclosure left around them."""
    size, space, enclosure = CUTS[layer]
    x0, x1 = min(x0, x1) + enclosure, max(x0, x1) - enclosure
    y0, y1 = min(y0, y1) + enclosure, max(y0, y1) - enclosure
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, low, high, x0, y0, x1, y1):
    """Metal from level low to level high (indices into METALS) over the box, with cuts between each pair."""
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cuts(cell, VIAS[level], x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def label_pins(cell, pins):
    for net, (layer, x0, y0, x1, y1) in pins.items():
        label(cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


# MIXER
def draw_mixer(library):
    """(cell, pins): the mixer, pins as {port: (metal layer, x0, y0, x1, y1)}."""
    raise NotImplementedError("mixer")


# NETLIST UNITS
PHASES = "abcd"


def polyphase_units():
    """{(kind, stage, phase): [(w, l), ...]} for every rsil segment and cmim unit of circuits/polyphase.sp."""
    lines = (ROOT / "circuits" / "polyphase.sp").read_text().splitlines()
    units = {}
    inside = False
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "polyphase"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        model = next((word for word in words if word in ("rsil", "cap_cmim")), None)
        match = re.fullmatch(r"x([rc])([123])([abcd])\d+", words[0].lower())
        if model is None or match is None or (match[1] == "r") != (model == "rsil"):
            sys.exit(f"layout: polyphase.sp line not drawn: {line.strip()}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        units.setdefault((match[1], int(match[2]), match[3]), []).append((params["w"], params["l"]))
    for kind in "rc":
        for stage in (1, 2, 3):
            for phase in PHASES:
                if (kind, stage, phase) not in units:
                    sys.exit(f"layout: polyphase.sp has no element {kind}{stage}{phase}")
    return units


def microns(value):
    return float(value.rstrip("u"))


def hline(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


# IF LOAD
def draw_if_load(library):
    cell = gdstk.Cell("if_load")
    library.add(cell)

    # rppd body along y, p on its lower head and n on its upper head
    rppd = device(library, "rppd", w="1u", l="77.6u")
    cell.add(gdstk.Reference(rppd))
    top = rppd.bounding_box()[1][1]
    pins = {"p": (METAL2, 0.02, -0.43, 0.98, -0.13), "n": (METAL2, 0.02, top - 0.48, 0.98, top - 0.18)}
    for name in "pn":
        via(cell, 0, 1, *pins[name][1:])

    nmos = device(library, "nmos", w="20u", l="0.13u", ng="4")
    tap = device(library, "ptap1", w="1u", l="1u")
    fingers = sorted({round(poly.bounding_box()[0][0], 3) for poly in nmos.polygons if (poly.layer, poly.datatype) == GATPOLY})
    strips = sorted({round(poly.bounding_box()[0][0], 3) for poly in nmos.polygons if (poly.layer, poly.datatype) == METAL1})
    x0 = 2.2
    gate_left, gate_right = x0 + fingers[0], x0 + fingers[-1] + 0.13
    rail = x0 + nmos.bounding_box()[1][0] + 0.8
    pins["vss"] = (METAL2, rail, 0.0, rail + 0.6, top - 0.6)

    # xmp beside the lower head, xmn its mirror image beside the upper head
    for name, y0, sign in (("p", 1.0, 1), ("n", top - 1.0, -1)):
        def y(offset):
            return y0 + sign * offset

        cell.add(gdstk.Reference(nmos, (x0, y0), x_reflection=sign < 0))

        # gate bar beyond the far end of the 5 um fingers
        rect(cell, GATPOLY, gate_left, y(5.18), gate_right, y(5.48))
        for x in (0.55, 0.95, 1.35, 1.75):
            rect(cell, CONT, x0 + x, y(5.25), x0 + x + 0.16, y(5.41))
        rect(cell, METAL1, gate_left, y(5.2), gate_right, y(5.46))

        # gate round the left of the device to its resistor head
        head = (pins[name][2] + pins[name][4]) / 2
        rect(cell, METAL1, 0.02, head - 0.13, x0 - 0.6, head + 0.13)
        rect(cell, METAL1, x0 - 0.9, head - 0.13 * sign, x0 - 0.6, y(5.46))
        rect(cell, METAL1, x0 - 0.9, y(5.2), gate_left + 0.1, y(5.46))

        # sources and drains strapped on the head side, to the vss line and a substrate tap
        for x in strips:
            rect(cell, METAL1, x0 + x, y(0), x0 + x + 0.16, y(-0.6))
        rect(cell, METAL1, x0 + strips[0], y(-0.3), rail + 0.6, y(-0.6))
        via(cell, 0, 1, rail, y(-0.3), rail + 0.6, y(-0.6))
        cell.add(gdstk.Reference(tap, (rail - 0.2, min(y(1.6), y(2.6)))))
        rect(cell, METAL1, rail - 0.12, y(-0.6), rail + 0.72, y(2.52))

    rect(cell, *pins["vss"])
    return cell, pins


# POLYPHASE
BUS_PITCH = 1.2        # four Metal3 lines of one node
BUS_WIDTH = 0.5
SEGMENT_PITCH = 0.86   # rsil EXTBlocks abut
TRACK_PITCH = 0.6      # Metal2 tracks above and below the resistor row
TRACK_WIDTH = 0.3
LINE_PITCH = 0.8       # Metal4 lines beside the capacitor rows
LINE_WIDTH = 0.4
UNIT_PITCH = 14.0      # cmim units, Metal5 plates 0.43 apart
STRAP = 1.64           # TopMetal1 minimum width
BOTTOM_TRACKS = "badc" # from the row outward; with the top order every phase crosses as many tracks
TOP_TRACKS = "abcd"


def bus_x(x0, phase):
    return x0 + BUS_PITCH / 2 + BUS_PITCH * PHASES.index(phase)


def bus_tap(cell, layer, x0, phase, y, width):
    """A horizontal wire on layer crossing the whole bus at x0, joined to the line of its phase."""
    level = METALS.index(layer)
    hline(cell, layer, x0, x0 + 4 * BUS_PITCH, y, width)
    x = bus_x(x0, phase)
    if level < 2:
        via(cell, level, 2, x - BUS_WIDTH / 2, y - width / 2, x + BUS_WIDTH / 2, y + width / 2)
    else:
        via(cell, 2, level, x - BUS_WIDTH / 2, y - width / 2, x + BUS_WIDTH / 2, y + width / 2)


def resistor_row(units, stage):
    """Segment order along the row: the phases interleaved A B C D, D C B A, ..., a dummy at each end."""
    counts = {phase: len(units["r", stage, phase]) for phase in PHASES}
    order = []
    for round_ in range(max(counts.values())):
        sequence = PHASES if round_ % 2 == 0 else PHASES[::-1]
        order += [phase for phase in sequence if counts[phase] > round_]
    return [None] + order + [None]


def draw_resistors(library, cell, units, stage, x_left, x_right, y0, left_bus, right_bus, rail_y):
    """One stage's four rsil chains, bodies from y0 up; returns the y of the top tracks' far edge."""
    row = resistor_row(units, stage)
    sizes = {phase: iter(units["r", stage, phase]) for phase in PHASES}
    dummy = units["r", stage, "a"][0]
    start = (x_left + x_right - len(row) * SEGMENT_PITCH) / 2
    centres, lengths = [], []
    for i, phase in enumerate(row):
        w, l = next(sizes[phase]) if phase else dummy
        segment = device(library, "rsil", w=w, l=l)
        x = start + i * SEGMENT_PITCH
        cell.add(gdstk.Reference(segment, (x, y0)))
        centres.append(x + microns(w) / 2)
        lengths.append(microns(l))
    y1 = y0 + max(lengths)
    track_y = {("bottom", phase): y0 - 0.8 - TRACK_PITCH * BOTTOM_TRACKS.index(phase) for phase in PHASES}
    track_y |= {("top", phase): y1 + 0.8 + TRACK_PITCH * TOP_TRACKS.index(phase) for phase in PHASES}

    def stub(i, end, phase):
        x = centres[i]
        y = track_y[end, phase]
        if end == "bottom":
            rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y0 - 0.2)
        else:
            rect(cell, METAL1, x - 0.15, y0 + lengths[i] + 0.2, x + 0.15, y + 0.15)
        via(cell, 0, 1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def piece(end, phase, xa, xb):
        hline(cell, METAL2, min(xa, xb) - 0.15, max(xa, xb) + 0.15, track_y[end, phase], TRACK_WIDTH)

    # series chains, entered at the bottom of each phase's leftmost segment
    chains = {phase: [i for i, p in enumerate(row) if p == phase] for phase in PHASES}
    firsts = max(centres[chain[0]] for chain in chains.values())
    lasts = min(centres[chain[-1]] for chain in chains.values())
    for phase, chain in chains.items():
        pieces = {"bottom": [], "top": []}
        for k, i in enumerate(chain):
            stub(i, "bottom", phase)
            stub(i, "top", phase)
            if k + 1 < len(chain):
                end = "top" if k % 2 == 0 else "bottom"
                pieces[end].append((centres[i], centres[chain[k + 1]]))
        exit_end = "top" if len(chain) % 2 else "bottom"

        # feeds reach as far into the row as the longest one, to keep the four phases' wiring alike
        inner = [a for a, b in pieces["bottom"]]
        reach = firsts if not inner or min(inner) > firsts + SEGMENT_PITCH else centres[chain[0]]
        piece("bottom", phase, left_bus, reach)
        bus_tap(cell, METAL2, left_bus, phase, track_y["bottom", phase], TRACK_WIDTH)
        inner = [b for a, b in pieces[exit_end]]
        reach = lasts if not inner or max(inner) < lasts - SEGMENT_PITCH else centres[chain[-1]]
        piece(exit_end, phase, reach, right_bus + 4 * BUS_PITCH)
        bus_tap(cell, METAL2, right_bus, phase, track_y[exit_end, phase], TRACK_WIDTH)
        for end, spans in pieces.items():
            for xa, xb in spans:
                piece(end, phase, xa, xb)

    # dummies: upper head straight up to the rail, lower head round the outside
    for i, side in ((0, -1), (len(row) - 1, 1)):
        x = centres[i]
        rect(cell, METAL1, x - 0.15, y0 + lengths[i] + 0.2, x + 0.15, rail_y + 0.3)
        outer = x + side * 0.75
        rect(cell, METAL1, x - side * 0.2, y0 - 0.33, outer + side * 0.15, y0 - 0.07)
        rect(cell, METAL1, outer - 0.15, y0 - 0.33, outer + 0.15, rail_y + 0.3)
    return track_y["top", TOP_TRACKS[-1]] + TRACK_WIDTH / 2


def draw_capacitors(library, cell, units, stage, x_left, y0, left_bus, right_bus):
    """One stage's cmim units, rows A B C D over D C B A in pairs; returns the top edge."""
    count = max(len(units["c", stage, phase]) for phase in PHASES)
    sizes = {phase: iter(units["c", stage, phase]) for phase in PHASES}
    y = y0
    for pair in range(0, count, 2):
        rows = [r for r in (pair + 1, pair) if r < count]   # lower row first
        lower_lines = y + 0.6
        y += 0.6 + 3 * LINE_PITCH + 0.6
        rows_y = {}
        for n, r in enumerate(rows):
            if n:
                y += 6.0
            rows_y[r] = y
            y += 13.57
        upper_lines = y + 0.6
        y += 0.6 + 3 * LINE_PITCH + 0.6
        middle = min(rows_y.values()) + 13.57 + 1.43

        middle_reach = {}
        for r, row_y in rows_y.items():
            sequence = PHASES if r % 2 == 0 else PHASES[::-1]
            upper = r == pair
            for column, phase in enumerate(sequence):
                if len(units["c", stage, phase]) <= r:
                    continue
                w, l = next(sizes[phase])
                unit = device(library, "cmim", w=w, l=l)
                ux, uy = x_left + 0.815 + UNIT_PITCH * column, row_y + 0.6
                cell.add(gdstk.Reference(unit, (ux, uy)))
                side = microns(w)
                out = PHASES[(PHASES.index(phase) + 1) % 4]

                # bottom plate out to its own line beside the pair, then right to the next node
                centre = ux + side / 2
                if upper:
                    line = upper_lines + LINE_PITCH * column
                    rect(cell, METAL5, centre - 0.3, uy + side + 0.5, centre + 0.3, line + LINE_WIDTH / 2)
                else:
                    line = lower_lines + LINE_PITCH * (3 - column)
                    rect(cell, METAL5, centre - 0.3, line - LINE_WIDTH / 2, centre + 0.3, uy - 0.5)
                via(cell, 3, 4, centre - 0.3, line - LINE_WIDTH / 2, centre + 0.3, line + LINE_WIDTH / 2)
                hline(cell, METAL4, centre - 0.3, right_bus, line, LINE_WIDTH)
                bus_tap(cell, METAL4, right_bus, out, line, LINE_WIDTH)

                # top plate into the channel between the rows, then left to the previous node
                line = middle + 1.0 * (3 - PHASES.index(phase))
                strap_x = ux + 0.8 if upper else ux + side - 0.8 - STRAP
                if upper:
                    rect(cell, TOPMETAL1, strap_x, line - STRAP / 2, strap_x + STRAP, uy + 1.0)
                else:
                    rect(cell, TOPMETAL1, strap_x, uy + side - 1.0, strap_x + STRAP, line + STRAP / 2)
                via(cell, 4, 5, strap_x, line - STRAP / 2, strap_x + STRAP, line + STRAP / 2)
                via(cell, 3, 4, strap_x, line - LINE_WIDTH / 2, strap_x + STRAP, line + LINE_WIDTH / 2)
                middle_reach[phase] = max(middle_reach.get(phase, 0), strap_x + STRAP)
        for phase, reach in middle_reach.items():
            line = middle + 1.0 * (3 - PHASES.index(phase))
            hline(cell, METAL4, left_bus + 4 * BUS_PITCH, reach, line, LINE_WIDTH)
            bus_tap(cell, METAL4, left_bus, phase, line, LINE_WIDTH)
    return y


def draw_polyphase(library):
    cell = gdstk.Cell("polyphase")
    library.add(cell)
    units = polyphase_units()

    # stage blocks between the four node buses, capacitors below the resistors
    block = 4 * UNIT_PITCH
    buses = [0.0]
    for stage in (1, 2, 3):
        buses.append(buses[-1] + 4 * BUS_PITCH + 1.0 + block + 1.0)
    capacitor_top = max(draw_capacitors(library, cell, units, stage, buses[stage - 1] + 4 * BUS_PITCH + 1.0, 0.0,
                                        buses[stage - 1], buses[stage]) for stage in (1, 2, 3))
    resistor_y = capacitor_top + 0.5 + 0.8 + 3 * TRACK_PITCH + TRACK_WIDTH / 2
    longest = max(microns(l) for key, sizes in units.items() if key[0] == "r" for w, l in sizes)
    rail_y = resistor_y + longest + 0.8 + 3 * TRACK_PITCH + TRACK_WIDTH / 2 + 0.6
    for stage in (1, 2, 3):
        x_left = buses[stage - 1] + 4 * BUS_PITCH + 1.0
        draw_resistors(library, cell, units, stage, x_left, x_left + block, resistor_y,
                       buses[stage - 1], buses[stage], rail_y)

    # vss rail with substrate taps along the top
    width = buses[3] + 4 * BUS_PITCH
    vss = (METAL2, 0.0, rail_y, width, rail_y + 1.2)
    via(cell, 0, 1, *vss[1:])
    tap = device(library, "ptap1", w="1u", l="1u")
    for x in range(2, int(width) - 2, 10):
        cell.add(gdstk.Reference(tap, (x, rail_y + 0.1)))

    pins = {"vss": vss}
    for node, names in ((0, PHASES), (3, ["o" + phase for phase in PHASES])):
        for phase, name in zip(PHASES, names):
            x = bus_x(buses[node], phase)
            pins[name] = (METAL3, x - BUS_WIDTH / 2, 0.0, x + BUS_WIDTH / 2, rail_y - 0.4)
    for node in (1, 2):
        for phase in PHASES:
            x = bus_x(buses[node], phase)
            rect(cell, METAL3, x - BUS_WIDTH / 2, 0.0, x + BUS_WIDTH / 2, rail_y - 0.4)
    for name, (layer, *box) in pins.items():
        rect(cell, layer, *box)
    return cell, pins


# CORE
def draw_core(library):
    raise NotImplementedError("core")


CELLS = {"core": draw_core, "mixer": draw_mixer, "polyphase": draw_polyphase, "if_load": draw_if_load}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/core.py")
    parser.add_argument("--cell", choices=CELLS, default="core", help="a sub-block alone, for its own DRC and LVS")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / "gds" / f"{args.cell}.gds"
    library = gdstk.Library(args.cell, unit=1e-6, precision=1e-9)
    cell, pins = CELLS[args.cell](library)
    label_pins(cell, pins)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
