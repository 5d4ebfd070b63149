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


# IF LOAD
def draw_if_load(library):
    raise NotImplementedError("if_load")


# POLYPHASE
def draw_polyphase(library):
    raise NotImplementedError("polyphase")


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
