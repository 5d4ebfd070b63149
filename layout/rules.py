import sys

import gdstk

from kit import ACTIV, METAL2, METAL3, METAL4, METAL5, NWELL

# KIT LAYERS
PSD, NSD_BLOCK, PWELL_BLOCK = (14, 0), (7, 21), (46, 21)
METALS = {"M2": METAL2, "M3": METAL3, "M4": METAL4, "M5": METAL5}

# RULES
# Two of the kit's rules as its design rules word them, which signoff's drc (the kit's KLayout deck)
# does not report. LU.b: every part of an N+ active outside NWell lies within 20 um of a substrate
# tie. Mn.f: on Metal2 to Metal5, a line wider than 10 um keeps 0.6 um from the metal beside it
# wherever the two run side by side for more than 10 um.
TIE_REACH = 20.0
WIDE = 10.0          # width of a wide line, and the run beside it
WIDE_SPACE = 0.6
SLIVER = 1e-4        # um2 of boolean round-off, not a place


def layer(polygons, key):
    return gdstk.boolean([p for p in polygons if (p.layer, p.datatype) == key], [], "or")


def minus(a, b):
    return gdstk.boolean(a, b, "not") if b else a


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def latch_up(polygons):
    """LU.b: (x0, y0, x1, y1) of each part of an N+ active out of reach of every substrate tie."""
    activ = layer(polygons, ACTIV)
    outside = layer(polygons, NWELL) + layer(polygons, PWELL_BLOCK)
    n_active = minus(minus(activ, layer(polygons, PSD) + layer(polygons, NSD_BLOCK)), outside)
    ties = minus(gdstk.boolean(activ, layer(polygons, PSD), "and"), outside)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.01) if ties else []
    return [box(p) for p in minus(n_active, reach) if p.area() > SLIVER]


def wide_space(polygons):
    """Mn.f: (name, x0, y0, x1, y1) of each strip under 0.6 um between a wide line and other metal
    that runs beside it for more than 10 um."""
    found = []
    for name, key in METALS.items():
        metal = layer(polygons, key)
        for index, line in enumerate(metal):
            # the parts of the line at least 10 um wide, grown by just under the space they need
            wide = gdstk.offset(gdstk.offset(line, -WIDE / 2, join="miter"), WIDE / 2, join="miter")
            if not wide:
                continue
            halo = gdstk.offset(wide, WIDE_SPACE - 0.001, join="miter")
            others = metal[:index] + metal[index + 1:]
            for strip in gdstk.boolean(halo, others, "and"):
                x0, y0, x1, y1 = box(strip)
                if strip.area() > SLIVER and max(x1 - x0, y1 - y0) > WIDE:
                    found.append((name, x0, y0, x1, y1))
    return found


def check(path):
    """Every place of either rule in each top cell of the GDS at path, as printable lines."""
    lines = []
    for top in gdstk.read_gds(str(path)).top_level():
        polygons = top.get_polygons()
        for x0, y0, x1, y1 in latch_up(polygons):
            lines.append(f"{path}: {top.name}: LU.b: N+ active over {TIE_REACH:g} um from a substrate tie "
                         f"in ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
        for name, x0, y0, x1, y1 in wide_space(polygons):
            lines.append(f"{path}: {top.name}: {name}.f: under {WIDE_SPACE:g} um beside a line over {WIDE:g} um wide, "
                         f"({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    return lines


def main(argv=None):
    paths = argv if argv is not None else sys.argv[1:]
    if not paths:
        print("usage: python3 layout/rules.py GDS ...", file=sys.stderr)
        return 2
    lines = [line for path in paths for line in check(path)]
    for line in lines:
        print(line)
    print(f"rules: {len(lines)} places in {len(paths)} layouts")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
