import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402
from kit import ACTIV, METAL5, NWELL  # noqa: E402
from rules import PSD  # noqa: E402


def layout(tmp_path, shapes):
    """A one-cell GDS of (x0, y0, x1, y1, layer) rectangles."""
    cell = gdstk.Cell("case")
    for x0, y0, x1, y1, (layer, datatype) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def places(path, rule):
    return [line for line in rules.check(path) if f": {rule}:" in line]


# Mn.f
def plates(gap, side=13.57):
    return [(0, 0, side, side, METAL5), (side + gap, 0, 2 * side + gap, side, METAL5)]


def test_wide_plates_too_close_are_found(tmp_path):
    # each plate's edge within 0.6 um of the other's, seen from both plates
    found = places(layout(tmp_path, plates(0.43)), "M5.f")
    assert len(found) == 2
    assert "(13.40, 0.00) to (13.57, 13.57)" in found[0] and "(14.00, 0.00) to (14.17, 13.57)" in found[1]


def test_wide_plates_apart_pass(tmp_path):
    assert places(layout(tmp_path, plates(0.63)), "M5.f") == []


def test_narrow_lines_close_pass(tmp_path):
    # under 10 um wide, Mn.b's 0.21 um is the space that applies
    assert places(layout(tmp_path, plates(0.43, side=9.0)), "M5.f") == []


def test_short_run_beside_a_wide_line_passes(tmp_path):
    shapes = [(0, 0, 13.57, 13.57, METAL5), (14.0, 0, 14.5, 8.0, METAL5)]
    assert places(layout(tmp_path, shapes), "M5.f") == []


def test_long_run_of_a_narrow_line_beside_a_wide_one_is_found(tmp_path):
    shapes = [(0, 0, 13.57, 13.57, METAL5), (14.0, 0, 14.5, 12.0, METAL5)]
    assert len(places(layout(tmp_path, shapes), "M5.f")) == 1


# LU.b
def finger(ties):
    """A 100 um N+ finger with ptap strips 1.8 um off each end, and ptap columns at the given x."""
    shapes = [(0, 0, 10, 100, ACTIV)]
    for y in (-2.8, 101.8):
        shapes += [(-1, y, 11, y + 1, ACTIV), (-1.03, y - 0.03, 11.03, y + 1.03, PSD)]
    for x in ties:
        shapes += [(x, 0, x + 0.5, 100, ACTIV), (x - 0.03, -0.03, x + 0.53, 100.03, PSD)]
    return shapes


def test_middle_of_a_long_finger_is_found(tmp_path):
    found = places(layout(tmp_path, finger([])), "LU.b")
    assert len(found) == 1 and "(0.00, 18.20) to (10.00, 81.80)" in found[0]


def test_finger_beside_a_tie_column_passes(tmp_path):
    assert places(layout(tmp_path, finger([10.3])), "LU.b") == []


def test_finger_in_a_well_is_not_an_n_active_in_the_substrate(tmp_path):
    shapes = finger([]) + [(-0.5, 5, 10.5, 95, NWELL)]
    assert places(layout(tmp_path, shapes), "LU.b") == []

