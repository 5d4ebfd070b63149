"""What more than one drawn block needs: the kit's PCells generated one at a time through KLayout's
Python, cuts and via stacks, labels, multi-finger rows with their gate bars, Metal3 lines with
shields, and the reading of sizes from a circuit file.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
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
        # Blocks are drawn side by side (make -j layout) and may want the same PCell, so each
        # process generates into its own file and scratch folder and moves the result into place.
        PCELLS.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        scratch = PCELLS / f"tmp{os.getpid()}"
        scratch.mkdir(exist_ok=True)
        own = PCELLS / f"{tag}.{os.getpid()}.gds"
        done = subprocess.run([python, "-c", GENERATOR, name, str(own), *(f"{k}={v}" for k, v in params.items())],
                              capture_output=True, text=True, env=os.environ | {"TMPDIR": str(scratch)})
        if done.returncode or not own.exists():
            sys.exit(f"layout: PCell {name} {params} failed: {done.stderr.strip()[-400:]}")
        os.replace(own, path)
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


# SHARED GEOMETRY
HALF = 0.145     # half a Metal1 or Metal2 strap that holds one column of cuts
LINE = 0.5       # Metal3 line
PITCH = 0.8      # Metal3 line pitch
WIRE = 0.5       # Metal4 riser
RAIL = 2.0
ISLAND = 0.82    # half a TopMetal1 landing, the minimum TopMetal1 width
UNITS = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

Instance = namedtuple("Instance", "nodes model params")
Mos = namedtuple("Mos", "drain gate source finger length count")


def microns(text):
    match = re.fullmatch(r"([-+.\deE]+?)(meg|[tgkmunpf])?", text.lower())
    return round(float(match[1]) * UNITS.get(match[2], 1.0) * 1e6, 4)


def size(value):
    return f"{round(value, 4):g}u"


def read_subckt(path, name):
    """{instance name: Instance} of one subcircuit of a SPICE file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    instances, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0].lower()] = Instance(plain[:-1], plain[-1], params)
    if not instances:
        sys.exit(f"layout: no subcircuit {name} in {path}")
    return instances


def mos(instance):
    drain, gate, source, _ = instance.nodes
    count = int(instance.params.get("ng", "1"))
    return Mos(drain, gate, source, microns(instance.params["w"]) / count, microns(instance.params["l"]), count)


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


def biggest(cell, layer):
    return max(boxes(cell, layer), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


class Island:
    """One multi-finger PCell, its fingers each with a gate net and its diffusion strips each with a net."""

    def __init__(self, library, kind, finger, length, gates, strips):
        assert len(strips) == len(gates) + 1
        self.finger, self.length, self.gates, self.strips = finger, length, gates, strips
        self.part = device(library, kind, w=size(finger * len(gates)), l=size(length), ng=str(len(gates)))
        self.active = biggest(self.part, ACTIV)
        self.width = self.active[2] - self.active[0]
        self.height = self.active[3] - self.active[1]

    def place(self, cell, x, y):
        """Puts the active's lower left corner at (x, y)."""
        dx, dy = x - self.active[0], y - self.active[1]
        cell.add(gdstk.Reference(self.part, (dx, dy)))
        self.x0, self.y0, self.x1, self.y1 = x, y, x + self.width, y + self.height
        self.fingers = sorted({(dx + box[0], dx + box[2]) for box in boxes(self.part, GATPOLY)})
        self.columns = sorted({round(dx + (box[0] + box[2]) / 2, 4) for box in boxes(self.part, METAL1)})
        assert len(self.fingers) == len(self.gates) and len(self.columns) == len(self.strips)
        return self

    def leave(self, cell, column, side):
        """Via1 at the upper (+1) or lower (-1) end of a strip; returns the y where its Metal2 leaves."""
        # Only the end is strapped. Metal2 over the whole strip would double the sidewall coupling
        # between neighbouring strips, which loads the transconductor drains.
        reach = min(0.9, self.height)
        if side > 0:
            via(cell, 0, 1, column - HALF, self.y1 - reach, column + HALF, self.y1)
            return self.y1
        via(cell, 0, 1, column - HALF, self.y0, column + HALF, self.y0 + reach)
        return self.y0

    def bars(self, cell, side):
        """Poly bar, contacts and Metal1 over each run of fingers on one gate net, above (+1) or below (-1)."""
        # The bar clears the active by Gat.d, its contacts by Cnt.e, and its Metal1 holds a Via1.
        edge = self.y1 if side > 0 else self.y0
        self.side, self.runs = side, []
        first = 0
        for last in range(len(self.gates)):
            if last + 1 < len(self.gates) and self.gates[last + 1] == self.gates[first]:
                continue
            x0, x1 = self.fingers[first][0] - 0.085, self.fingers[last][1] + 0.085
            rect(cell, GATPOLY, x0, edge + side * 0.14, x1, edge + side * 0.53)
            for left, right in self.fingers[first:last + 1]:
                middle = (left + right) / 2
                rect(cell, CONT, middle - 0.08, edge + side * 0.295, middle + 0.08, edge + side * 0.455)
            rect(cell, METAL1, x0, edge + side * 0.22, x1, edge + side * 0.53)
            self.runs.append([self.gates[first], x0, x1])
            first = last + 1
        self.bar = sorted((edge + side * 0.22, edge + side * 0.53))
        return self

    def stretch(self, cell, column):
        """Widens the Metal1 of the nearest bar over a column."""
        run = min(self.runs, key=lambda run: max(run[1] - column, column - run[2], 0.0))
        run[1], run[2] = min(run[1], column - HALF), max(run[2], column + HALF)
        rect(cell, METAL1, run[1], self.bar[0], run[2], self.bar[1])

    def tie(self, cell, strip):
        """Joins a strip to the bar of the finger beside it (diodes and dummies)."""
        column = self.columns[strip]
        self.stretch(cell, column)
        edge = self.y1 if self.side > 0 else self.y0
        rect(cell, METAL1, column - HALF, edge, column + HALF, self.bar[1] if self.side > 0 else self.bar[0])

    def gate_tap(self, cell, column):
        """Via1 from a bar up to Metal2 over a column, returning the y at which the Metal2 starts."""
        self.stretch(cell, column)
        rect(cell, METAL2, column - HALF, self.bar[0], column + HALF, self.bar[1])
        cuts(cell, VIA1, column - HALF, self.bar[0], column + HALF, self.bar[1])
        return self.bar[1] if self.side > 0 else self.bar[0]


class Lines:
    """Horizontal Metal3 lines, each drawn at the end over the span of what lands on it."""

    def __init__(self):
        self.lines = {}

    def add(self, key, y, *span):
        self.lines[key] = [y, min(span, default=math.inf), max(span, default=-math.inf)]
        return y

    def y(self, key):
        return self.lines[key][0]

    def top(self, key):
        return self.lines[key][0] + LINE / 2

    def bottom(self, key):
        return self.lines[key][0] - LINE / 2

    def reach(self, key, *xs):
        line = self.lines[key]
        line[1], line[2] = min(line[1], *xs), max(line[2], *xs)

    def land(self, cell, key, x, start, riser=METAL2):
        """A Metal2 (or Metal4) riser from y = start to the line, with its cut."""
        y = self.lines[key][0]
        half = HALF if riser == METAL2 else WIRE / 2
        far = y + LINE / 2 if y > start else y - LINE / 2
        rect(cell, riser, x - half, start, x + half, far)
        cuts(cell, VIA2 if riser == METAL2 else VIA3, x - half, y - LINE / 2, x + half, y + LINE / 2)
        self.reach(key, x - half, x + half)

    def tap(self, cell, key, x):
        """A Via2 where a Metal2 column of the line's net crosses it."""
        y = self.lines[key][0]
        cuts(cell, VIA2, x - HALF, y - LINE / 2, x + HALF, y + LINE / 2)
        self.reach(key, x - HALF, x + HALF)

    def jumper(self, cell, low, high, x):
        """Metal4 from one line to another at x."""
        ys = [self.lines[key][0] for key in (low, high)]
        rect(cell, METAL4, x - WIRE / 2, min(ys) - LINE / 2, x + WIRE / 2, max(ys) + LINE / 2)
        for key, y in zip((low, high), ys):
            cuts(cell, VIA3, x - WIRE / 2, y - LINE / 2, x + WIRE / 2, y + LINE / 2)
            self.reach(key, x - WIRE / 2, x + WIRE / 2)

    def box(self, key):
        y, x0, x1 = self.lines[key]
        return x0, y - LINE / 2, x1, y + LINE / 2

    def draw(self, cell):
        for key in self.lines:
            rect(cell, METAL3, *self.box(key))


def rail(cell, x0, y0, x1, y1):
    for layer in (METAL1, METAL2, METAL3):
        rect(cell, layer, x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    for layer in (VIA1, VIA2):
        cuts(cell, layer, x0, middle - 0.45, x1, middle + 0.45)  # two rows keep clear of the wide-array spacing


def landing(cell, x, y):
    """TopMetal1 down to Metal4 on a square centred at (x, y)."""
    via(cell, 4, 5, x - ISLAND, y - ISLAND, x + ISLAND, y + ISLAND)
    rect(cell, METAL4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    cuts(cell, VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def mim(cell, library, instance, x, y):
    """A cmim with its MIM's lower left corner at (x, y); returns the MIM box."""
    part = device(library, "cmim", w=size(microns(instance.params["w"])), l=size(microns(instance.params["l"])))
    mim_box = biggest(part, (36, 0))
    cell.add(gdstk.Reference(part, (x - mim_box[0], y - mim_box[1])))
    return x, y, x + mim_box[2] - mim_box[0], y + mim_box[3] - mim_box[1]


def resistor(library, instance):
    """The rppd PCell of an instance, with its body and head boxes in its own frame."""
    part = device(library, "rppd", w=size(microns(instance.params["w"])), l=size(microns(instance.params["l"])))
    heads = boxes(part, METAL1)
    return part, biggest(part, (128, 0)), heads[0], heads[-1]


def matched_row(library, kind, devices, dummy):
    """Two devices in finger pairs that share a drain, A B B A, with a shorted dummy finger at each end."""
    gates, strips = [dummy], [dummy, dummy]
    for letter in ("ABBA" * devices[0].count)[:devices[0].count]:
        device = devices["AB".index(letter)]
        gates += [device.gate, device.gate]
        strips += [device.drain, device.source]
    gates.append(dummy)
    strips.append(dummy)
    return Island(library, kind, devices[0].finger, devices[0].length, gates, strips)


def single(library, kind, device, outer, inner):
    """One device whose strips alternate between two nets, outer at both ends."""
    strips = [outer if i % 2 == 0 else inner for i in range(device.count + 1)]
    return Island(library, kind, device.finger, device.length, [device.gate] * device.count, strips)


def strip_tie(cell, library, name, x0, x1, y):
    """A 1 um ptap1 or ntap1 strip from x0 to x1, its active's bottom at y; returns its Metal1's y span."""
    part = device(library, name, w=size(round(x1 - x0, 2)), l="1u")
    active, metal = biggest(part, ACTIV), biggest(part, METAL1)
    cell.add(gdstk.Reference(part, (x0 - active[0], y - active[1])))
    return y + metal[1] - active[1], y + metal[3] - active[1]


def shielded(nets, name):
    """Line keys with a shield below, between and above the nets."""
    keys = [key for i, net in enumerate(nets) for key in (f"{name}_shield_{i}", net)]
    return keys + [f"{name}_shield_{len(nets)}"]


def tie_and_tap(cell, lines, diode, row, reference, supply):
    """Ties a pair's reference diode and its row's end dummies, and taps every gate run of the row."""
    diode.tie(cell, diode.strips.index(reference))
    row.tie(cell, 0)
    row.tie(cell, len(row.strips) - 1)
    for gate, x0, x1 in row.runs:
        for column, net in zip(row.columns, row.strips):
            if gate != supply and net != supply and x0 < column < x1:
                lines.land(cell, gate, column, row.gate_tap(cell, column))



# STRAIGHT WIRES AND PLACEMENT
def hline(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def place(cell, child, x, y, mirror=False):
    """child at (x, y), mirrored about its own x axis when asked; returns a map of child points to cell points."""
    cell.add(gdstk.Reference(child, (x, y), x_reflection=mirror))
    sign = -1 if mirror else 1
    return lambda px, py: (x + px, y + sign * py)


def moved(to, box):
    (x0, y0), (x1, y1) = to(box[0], box[1]), to(box[2], box[3])
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


THICK_OXIDE = (44, 0)
TIE_REACH = 20.0   # LU.b: no part of an N+ active more than 20 um from a substrate tie
TIE_MARGIN = 1.0   # kept below that reach, for the deck's stepwise sizing of the ties
TIE_COLUMN = 0.5   # ptap1 column at each end of the row and between groups of fingers, one contact wide
TIE_GAP = 0.3      # active to active, over Act.b's 0.21 um; the column's pSD then clears the N+ by pSD.d's 0.18


# THICK-OXIDE DECOUPLING
def decap_rows(cell, library, unit, rows, left):
    """Rows of one-finger sg13_hv_nmos decoupling units (unit is the instance, written with m), drawn as
    multi-finger PCells from x = left over substrate-tie rails at y = 0, pitch, ... Gates are on the
    instance's gate net through a Metal1 bar at both ends of every finger, joined on a Metal3 column
    at x = right + 1.0 .. right + 1.8; the strips and the rails are vss, reached on Metal4 at x = 0.5 .. 2.5.
    Fingers too long for the rails to tie their middles are split into groups along the row, with a
    substrate-tie column at each end of the row and between the groups.
    Returns (right, rails, bars): the right edge of the row's active, each rail's lower y, and each bar's y span.
    """
    count = int(unit.params["m"])
    if int(unit.params.get("ng", "1")) != 1 or count % rows:
        sys.exit("layout: the decoupling units must be one-finger and split evenly over the rows")
    finger, length = microns(unit.params["w"]), microns(unit.params["l"])
    per_row = count // rows

    def part(fingers):
        return device(library, "nmosHV", w=size(finger * fingers), l=size(length), ng=str(fingers))

    def span(piece):
        active = biggest(piece, ACTIV)
        return active[2] - active[0]

    def placed(piece, x0, y0):
        """The origin that puts the lower left corner of piece's active at (x0, y0)."""
        active = biggest(piece, ACTIV)
        return x0 - active[0], y0 - active[1]

    # The rails' ties stand 1.8 um off each end of the fingers, so they alone reach 1.8 + finger / 2.
    # Past that, the row takes as many groups as keep a group's middle within reach of a column.
    groups = [per_row]
    if 1.8 + finger / 2 > TIE_REACH - TIE_MARGIN:
        widest = 2 * (TIE_REACH - TIE_MARGIN - TIE_GAP)
        count_groups = math.ceil(span(part(per_row)) / widest)
        groups = [per_row // count_groups + (i < per_row % count_groups) for i in range(count_groups)]
    columns = len(groups) > 1
    tie = device(library, "ptap1", w=size(TIE_COLUMN), l=size(finger)) if columns else None

    # Along the row: a tie column, a group, a tie column, ... Positions are from x = left.
    pieces, ties, x = [], [], left
    for fingers in groups:
        if columns:
            ties.append(x)
            x += TIE_COLUMN + TIE_GAP
        piece = part(fingers)
        pieces.append((piece, x))
        x += span(piece) + (TIE_GAP if columns else 0.0)
    if columns:
        ties.append(x)
        x += TIE_COLUMN
    right = x
    polys, strips = [], [x0 + TIE_COLUMN / 2 for x0 in ties]
    for piece, x0 in pieces:
        dx, _ = placed(piece, x0, 0.0)
        polys += [(dx + box[0], dx + box[2]) for box in boxes(piece, GATPOLY)]
        strips += [dx + (box[0] + box[2]) / 2 for box in boxes(piece, METAL1)]
    polys, strips = sorted(set(polys)), sorted({round(x, 4) for x in strips})

    # Every row has a gate bar at both ends, so that each finger's poly is fed from both sides. The
    # strips carry vss on Metal2 across the bars into the substrate-tie rails between the rows.
    pitch = finger + 4.6
    rails = [i * pitch for i in range(rows + 1)]
    bars = []
    for y_rail in rails:
        rect(cell, METAL2, 0.5, y_rail, right + 0.3, y_rail + 1.0)
        metal = strip_tie(cell, library, "ptap1", left - 1.0, right, y_rail)
        cuts(cell, VIA1, left - 0.5, metal[0], right - 0.5, metal[1])
        via(cell, 1, 4, 0.5, y_rail, 2.5, y_rail + 1.0)
    for y_rail in rails[:-1]:
        y = y_rail + 2.8
        for piece, x0 in pieces + [(tie, x0) for x0 in ties]:
            cell.add(gdstk.Reference(piece, placed(piece, x0, y)))
        rect(cell, THICK_OXIDE, left - 0.27, y - 0.8, right + 0.27, y + finger + 0.8)
        for edge, side in ((y, -1), (y + finger, 1)):
            rect(cell, GATPOLY, polys[0][0], edge + side * 0.14, polys[-1][1], edge + side * 0.53)
            for x0, x1 in polys:
                for middle in ((x0 + x1) / 2 - 0.6, (x0 + x1) / 2, (x0 + x1) / 2 + 0.6):
                    rect(cell, CONT, middle - 0.08, edge + side * 0.295, middle + 0.08, edge + side * 0.455)
            bar = sorted((edge + side * 0.22, edge + side * 0.53))
            rect(cell, METAL1, polys[0][0], bar[0], right + 1.8, bar[1])
            via(cell, 0, 2, right + 1.0, bar[0], right + 1.8, bar[1])
            bars.append(bar)
        for x in strips:
            rect(cell, METAL1, x - 0.15, y + 0.2, x + 0.15, y + finger - 0.2)
            rect(cell, METAL2, x - 0.15, y_rail, x + 0.15, y_rail + pitch + 1.0)
            for step in range(int((finger - 1.0) // 2.0) + 1):
                cuts(cell, VIA1, x - 0.15, y + 0.5 + 2.0 * step, x + 0.15, y + 0.8 + 2.0 * step)
    rect(cell, METAL3, right + 1.0, bars[0][0], right + 1.8, bars[-1][1])
    return right, rails, bars


def write(cells, prog, default, argv=None):
    """Draws one cell of cells ({name: draw(library) -> (cell, pins)}) into build/gds/CELL.gds, pins labelled."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--cell", choices=cells, default=default, help="a sub-block alone, for its own DRC and LVS")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / "gds" / f"{args.cell}.gds"
    library = gdstk.Library(args.cell, unit=1e-6, precision=1e-9)
    cell, pins = cells[args.cell](library)
    label_pins(cell, pins)
    # The block and what it places, without a PCell that was generated only to be measured.
    placed = {cell.name} | {child.name for child in cell.dependencies(True)}
    library.remove(*[other for other in library.cells if other.name not in placed])
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return 0
