"""Draws the LNA (input and cascode rows, bias diode and shunts, DC block, gate feed, pd devices and the
damped decoupling) into build/gds/lna.gds.

python3 layout/lna.py [--out build/gds/lna.gds]
"""

import sys

import gdstk

from kit import (
    CONT, GATPOLY, HALF, METAL1, METAL2, METAL3, METAL4, METAL5, METALS, NWELL, ROOT, TOPMETAL1, VIA1, VIA2, VIA3, VIAS,
    biggest, boxes, cuts, decap_rows, device, microns, mim, mos, rail, read_subckt, rect, single, size,
    strip_tie, write
)

NETLIST = ROOT / "circuits" / "lna.sp"
SHUNT_SEGMENTS = [f"xrshunt_bot{i}" for i in range(1, 7)]

BAR = 1.2          # Metal1 over each gate bar, wide because it carries the gate along the row
STACK = 2.0        # via stack at each end of a bar
BASE = 8.0         # lower end of every resistor body
TOP = 121.0        # the decoupling arrays stand above this, clear of the divider's upper heads
RESISTOR_PITCH = 2.5


def stack(cell, low, high, x0, y0, x1, y1):
    """A via stack whose cut arrays stay within three rows or three columns (V2.b1 to V4.b1 widen the
    spacing of larger arrays), with the metals over the whole box."""
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    if min(x1 - x0, y1 - y0) > 1.1:
        if x1 - x0 < y1 - y0:
            x0, x1 = (x0 + x1) / 2 - 0.55, (x0 + x1) / 2 + 0.55
        else:
            y0, y1 = (y0 + y1) / 2 - 0.55, (y0 + y1) / 2 + 0.55
    for level in range(low, high):
        cuts(cell, VIAS[level], x0, y0, x1, y1)


def fail(text):
    sys.exit(f"layout/lna.py: {text}")


def bars(cell, island, left, right):
    """Poly bars above and below a row, contacted on every finger, under Metal1 from left to right.
    Returns the lower and the upper Metal1 box."""
    found = []
    for side in (-1, 1):
        edge = island.y1 if side > 0 else island.y0
        rect(cell, GATPOLY, island.fingers[0][0] - 0.085, edge + side * 0.14, island.fingers[-1][1] + 0.085, edge + side * 0.53)
        for x0, x1 in island.fingers:
            middle = (x0 + x1) / 2
            rect(cell, CONT, middle - 0.08, edge + side * 0.295, middle + 0.08, edge + side * 0.455)
        box = (left, min(edge + side * 0.22, edge + side * (0.22 + BAR)), right, max(edge + side * 0.22, edge + side * (0.22 + BAR)))
        rect(cell, METAL1, *box)
        found.append(box)
    return found


def bar_below(cell, island, pad_left, pad_right):
    """One poly bar under a small device, its Metal1 stretched from pad_left to pad_right; returns the Metal1 box."""
    edge = island.y0
    rect(cell, GATPOLY, island.fingers[0][0] - 0.085, edge - 0.53, island.fingers[-1][1] + 0.085, edge - 0.14)
    for x0, x1 in island.fingers:
        middle = (x0 + x1) / 2
        rect(cell, CONT, middle - 0.08, edge - 0.455, middle + 0.08, edge - 0.295)
    box = (min(pad_left, island.fingers[0][0] - 0.085), edge - 0.53, max(pad_right, island.fingers[-1][1] + 0.085), edge - 0.22)
    rect(cell, METAL1, *box)
    return box


def gate_ends(cell, bar_boxes, left, right):
    """Via stacks at both ends of both bars of a row, joined on Metal3; returns the two Metal3 columns."""
    low, high = bar_boxes
    columns = []
    for x0 in (left, right - STACK):
        for box in bar_boxes:
            stack(cell, 0, 2, x0, box[1], x0 + STACK, box[3])
        column = (x0, low[1], x0 + STACK, high[3])
        rect(cell, METAL3, *column)
        columns.append(column)
    return columns


def strip_ends(cell, island, down, strap_low, strap_high):
    """Each strip of a row leaves on Metal2: the nets in down to y = strap_low, the others up to strap_high."""
    for column, net in zip(island.columns, island.strips):
        if net in down:
            rect(cell, METAL2, column - HALF, strap_low, column + HALF, island.leave(cell, column, -1))
        else:
            rect(cell, METAL2, column - HALF, island.leave(cell, column, 1), column + HALF, strap_high)


def resistor_at(cell, library, kind, instance, x, y):
    """A resistor PCell with its body's lower left corner at (x, y); returns its lower and upper heads."""
    part = device(library, kind, w=size(microns(instance.params["w"])), l=size(microns(instance.params["l"])))
    body = biggest(part, (128, 0))
    heads = boxes(part, METAL1)
    dx, dy = x - body[0], y - body[1]
    cell.add(gdstk.Reference(part, (dx, dy)))
    low, high = heads[0], heads[-1]
    return ((dx + low[0], dy + low[1], dx + low[2], dy + low[3]),
            (dx + high[0], dy + high[1], dx + high[2], dy + high[3]))


def pad(cell, head, side, layer=1):
    """Metal1 over a resistor head stretched 0.3 um away from the body, with a via stack up to layer."""
    box = (head[0], head[1] - 0.3, head[2], head[3]) if side < 0 else (head[0], head[1], head[2], head[3] + 0.3)
    stack(cell, 0, layer, *box)
    return box


def draw_lna(library):
    parts = read_subckt(NETLIST, "lna")
    cell = library.new_cell("lna")

    # NETS AND SIZES
    for name in ("xmin", "xmcas", "xmbias", "xmshunt", "xmcas_up", "xmcas_down", "xcblock1", "xcblock2", "xrbias", "xrtrack",
                 "xrshunt_top", "xrdeq", "xrdamp", "xmdec", "xmdamp", "xmcas_dec", *SHUNT_SEGMENTS):
        if name not in parts:
            fail(f"no {name} in {NETLIST.name}; the drawing needs every device of the LNA as it stands")
    first, cascode, diode, shunt = (mos(parts[name]) for name in ("xmin", "xmcas", "xmbias", "xmshunt"))
    pull_up, pull_down = mos(parts["xmcas_up"]), mos(parts["xmcas_down"])
    for name, device_ in (("xmin", first), ("xmcas", cascode), ("xmcas_up", pull_up)):
        if device_.finger < 0.3 or abs(device_.finger * 100 - round(device_.finger * 100)) > 1e-6:
            fail(f"{name} has {device_.finger} um fingers; the PCell draws them only from 0.3 um in steps of 10 nm")
    if diode.count != 1 or shunt.count != 1 or pull_down.count != 1:
        fail("xmbias, xmshunt and xmcas_down are drawn as one-finger devices")
    vss, vdd = parts["xmin"].nodes[3], parts["xmcas_up"].nodes[3]
    gate, src, mid = first.gate, first.source, first.drain
    casc, out = cascode.gate, cascode.drain
    ib, pd = diode.drain, pull_up.gate
    pad_net = parts["xcblock1"].nodes[0]
    tank = next(net for net in parts["xrdeq"].nodes[:2] if net != out)
    if diode.gate != ib or diode.source != vss or mid != cascode.source or parts["xcblock1"].nodes[:2] != parts["xcblock2"].nodes[:2] or parts["xcblock1"].nodes[1] != gate:
        fail("the drawing expects the bias diode on ib, the cascode on mid and the DC block into the gate")
    pins = {}

    # DC BLOCK AND GATE FEED
    # The bottom plate is the gate. The feed resistor stands beside it, its lower head on the gate line.
    # Two units one over the other, bottom plates joined on Metal5 and top plates on TopMetal1.
    block = mim(cell, library, parts["xcblock1"], 4.0, 6.0)
    upper = mim(cell, library, parts["xcblock2"], 4.0, block[3] + 2.0)
    plate = (block[0] - 0.6, block[1] - 0.6, block[2] + 0.6, upper[3] + 0.6)
    rect(cell, METAL5, *plate)
    middle = (block[0] + block[2]) / 2
    rect(cell, TOPMETAL1, middle - 5.0, block[3] - 2.0, middle + 5.0, upper[1] + 2.0)
    pins[pad_net] = (TOPMETAL1, block[0] + 1.0, block[1] + 1.0, block[2] - 1.0, block[3] - 1.0)
    feed_x = plate[2] + 2.5
    feed_low, feed_high = resistor_at(cell, library, "rppd", parts["xrbias"], feed_x, BASE)

    # INPUT AND CASCODE ROWS
    # The source strips of the input row drop onto the src strap, its drains and the cascode's sources
    # meet on the mid strap between the rows, and the cascode's drains rise onto the out strap. Each
    # row's fingers are fed from a bar at both ends, and each bar from via stacks at both its ends.
    x0 = feed_x + 0.5 + 3.5 + STACK
    y0 = 12.0
    input_row = single(library, "nmos", first, src, mid).place(cell, x0, y0)
    cascode_row = single(library, "nmos", cascode, mid, out)
    cascode_y = y0 + input_row.height + 0.22 + BAR + 0.6 + 2.0 + 0.6 + 0.22 + BAR
    cascode_x = x0 + (input_row.width - cascode_row.width) / 2
    cascode_row.place(cell, cascode_x, cascode_y)

    input_bars = bars(cell, input_row, x0 - 1.0 - STACK, input_row.x1 + 1.0 + STACK)
    gate_columns = gate_ends(cell, input_bars, x0 - 1.0 - STACK, input_row.x1 + 1.0 + STACK)
    cascode_bars = bars(cell, cascode_row, cascode_x - 1.0 - STACK, cascode_row.x1 + 1.0 + STACK)
    casc_columns = gate_ends(cell, cascode_bars, cascode_x - 1.0 - STACK, cascode_row.x1 + 1.0 + STACK)

    src_strap = (x0, input_bars[0][1] - 0.6 - 3.0, input_row.x1, input_bars[0][1] - 0.6)
    mid_strap = (x0, input_bars[1][3] + 0.6, input_row.x1, input_bars[1][3] + 2.6)
    out_strap = (cascode_x, cascode_bars[1][3] + 0.6, cascode_row.x1, cascode_bars[1][3] + 3.6)
    stack(cell, 1, 2, *src_strap)
    rect(cell, METAL2, *mid_strap)
    strip_tie(cell, library, "ptap1", x0, input_row.x1, mid_strap[1])
    stack(cell, 1, 2, *out_strap)
    strip_ends(cell, input_row, {src}, src_strap[3], mid_strap[1])
    strip_ends(cell, cascode_row, {mid}, mid_strap[3], out_strap[1])
    pins[src] = (METAL3, *src_strap)
    pins[out] = (METAL3, *out_strap)

    # gate line: the left column runs down to the feed resistor and over to the DC block on Metal5
    left = gate_columns[0]
    rect(cell, METAL3, left[0], feed_low[1] - 0.3, left[2], left[3])
    rect(cell, METAL1, feed_low[0], feed_low[1] - 0.3, left[2], feed_low[3])
    stack(cell, 0, 2, left[0], feed_low[1] - 0.3, left[2], feed_low[3])
    tab = (left[0], y0 + 2.0, left[2], y0 + input_row.height - 2.0)
    stack(cell, 2, 4, *tab)
    rect(cell, METAL5, plate[2] - 1.0, tab[1], tab[2], tab[3])

    # LOAD RESISTOR
    deq_x = cascode_x + (cascode_row.width - microns(parts["xrdeq"].params["w"])) / 2
    deq_low, deq_high = resistor_at(cell, library, "rppd", parts["xrdeq"], deq_x, out_strap[3] + 1.0)
    stack(cell, 0, 1, *deq_low)
    rect(cell, METAL2, deq_low[0], out_strap[3] - 0.5, deq_low[2], deq_low[3])
    stack(cell, 0, 2, *deq_high)
    pins[tank] = (METAL3, *deq_high)

    # BIAS DIODE, SHUNT AND TRACKING RESISTOR
    # The diode stands in the input row, in its orientation, right of the row's gate stack.
    right = gate_columns[1]
    ib_x = right[2] + 1.0
    diode_x = ib_x + 2.0
    diode_island = single(library, "nmos", diode, vss, ib).place(cell, diode_x, y0)
    shunt_island = single(library, "nmos", shunt, vss, ib).place(cell, diode_island.x1 + 2.5, y0)
    track_x = shunt_island.x1 + 4.0
    track_low, track_high = resistor_at(cell, library, "rhigh", parts["xrtrack"], track_x, BASE)
    ib_line = (ib_x, track_high[1], track_high[2], track_high[3] + 0.3)
    rect(cell, METAL3, *ib_line)
    pins[ib] = (METAL3, *ib_line)
    stack(cell, 0, 2, track_high[0], track_high[1], track_high[2], track_high[3] + 0.3)
    rect(cell, METAL2, track_low[0], 2.0, track_low[2], track_low[3])
    pad(cell, track_low, -1)

    bar = bar_below(cell, diode_island, diode_island.x0, diode_island.x1)
    column_vss, column_ib = diode_island.columns
    rect(cell, METAL1, column_ib - HALF, bar[1], column_ib + HALF, diode_island.y0)
    for island in (diode_island, shunt_island):
        column_vss, column_ib = island.columns
        rect(cell, METAL2, column_vss - HALF, 2.0, column_vss + HALF, island.leave(cell, column_vss, -1))
        rect(cell, METAL2, column_ib - HALF, island.leave(cell, column_ib, 1), column_ib + HALF, ib_line[3])
        cuts(cell, VIA2, column_ib - HALF, ib_line[1], column_ib + HALF, ib_line[3])

    shunt_bar = bar_below(cell, shunt_island, shunt_island.x0, shunt_island.x1)
    stub_x = (shunt_island.columns[0] + shunt_island.columns[1]) / 2
    rect(cell, METAL1, stub_x - 0.3, 6.0, stub_x + 0.3, shunt_bar[3])
    stack(cell, 0, 2, stub_x - 0.3, 6.0, stub_x + 0.3, 6.6)

    # ib from the feed resistor's upper head on Metal5, down onto the ib line
    pad(cell, feed_high, 1, 4)
    rect(cell, METAL5, feed_high[0], feed_high[3], ib_x + 0.8, feed_high[3] + 1.1)
    rect(cell, METAL5, ib_x, ib_line[1], ib_x + 0.8, feed_high[3] + 1.1)
    stack(cell, 2, 4, ib_x, ib_line[1], ib_x + 0.8, ib_line[3])

    # SHUNT DIVIDER
    # Upper leg in rhigh from casc, lower leg in six rppd segments joined head to head.
    divider_x = track_x + 9.0
    top_low, top_high = resistor_at(cell, library, "rhigh", parts["xrshunt_top"], divider_x, BASE)
    heads = []
    for i, name in enumerate(SHUNT_SEGMENTS):
        heads.append(resistor_at(cell, library, "rppd", parts[name], divider_x + (i + 1) * RESISTOR_PITCH, BASE))
    rect(cell, METAL1, top_low[0], top_low[1] - 0.3, heads[0][0][2], heads[0][0][3])
    rect(cell, METAL1, top_low[2], top_low[1] - 0.3, top_low[2] + 0.6, top_low[3])
    rect(cell, METAL1, top_low[2] + 0.1, 6.0, top_low[2] + 0.7, top_low[1])
    stack(cell, 0, 2, top_low[2] + 0.1, 6.0, top_low[2] + 0.7, 6.6)
    rect(cell, METAL3, stub_x - 0.3, 6.0, top_low[2] + 0.7, 6.6)
    for i in range(len(heads) - 1):
        which = 1 if i % 2 == 0 else 0
        a, b = heads[i][which], heads[i + 1][which]
        rect(cell, METAL1, a[0], a[1], b[2], a[3])
    last_low = heads[-1][0]
    pad(cell, last_low, -1)
    rect(cell, METAL2, last_low[0], 2.0, last_low[2], last_low[3])

    # PD DEVICES
    # The pull-up stands over the bias diodes in its own well, sources up to the well tie, drains down
    # to the casc line, with the pull-down beside it.
    casc_line = (ib_x - 0.5, ib_line[3] + 1.4, divider_x - 0.8, ib_line[3] + 2.0)
    rect(cell, METAL3, *casc_line)
    up_y = casc_line[3] + 4.5
    up_island = single(library, "pmos", pull_up, pull_up.source, casc).place(cell, diode_x, up_y)
    down_island = single(library, "nmos", pull_down, vss, casc).place(cell, track_x + 3.5, up_y)
    up_bar = bar_below(cell, up_island, up_island.x0, up_island.x1 + 1.5)
    for column, net in zip(up_island.columns, up_island.strips):
        if net == casc:
            rect(cell, METAL2, column - HALF, casc_line[1], column + HALF, up_island.leave(cell, column, -1))
            cuts(cell, VIA2, column - HALF, casc_line[1], column + HALF, casc_line[3])
    down_bar = bar_below(cell, down_island, down_island.x0 - 1.2, down_island.x1)
    column_vss, column_casc = down_island.columns
    rect(cell, METAL2, column_vss - HALF, 2.0, column_vss + HALF, down_island.leave(cell, column_vss, -1))
    rect(cell, METAL2, column_casc - HALF, casc_line[1], column_casc + HALF, down_island.leave(cell, column_casc, -1))
    cuts(cell, VIA2, column_casc - HALF, casc_line[1], column_casc + HALF, casc_line[3])
    pd_left = (up_island.x1 + 0.6, up_bar[1] - 0.3, up_island.x1 + 1.5, up_bar[3])
    pd_right = (down_bar[0], down_bar[1] - 0.3, down_bar[0] + 0.9, down_bar[3])
    rect(cell, METAL1, *pd_left)
    rect(cell, METAL1, *pd_right)
    stack(cell, 0, 1, *pd_left)
    stack(cell, 0, 1, *pd_right)
    pd_box = (pd_left[0], pd_left[1], pd_right[2], pd_left[3])
    rect(cell, METAL2, *pd_box)
    pins[pd] = (METAL2, *pd_box)

    # well ties above and below, so that no part of the 25 um fingers is over 20 um from one (LU.a)
    tie_y = up_island.y1 + 1.0
    well = (up_island.x0 - 0.31, up_y - 2.6 - 0.24, up_island.x1 + 0.31, tie_y + 1.0 + 0.24)
    rect(cell, NWELL, *well)
    strip_tie(cell, library, "ntap1", up_island.x0, up_island.x1, up_y - 2.6)
    strip_tie(cell, library, "ptap1", down_island.x0 - 0.5, down_island.x1 + 0.5, up_y - 2.6)
    tie = strip_tie(cell, library, "ntap1", up_island.x0, up_island.x1, tie_y)
    rect(cell, METAL1, up_island.x0 - 0.1, tie[0], up_island.x1 + 0.1, tie[1])
    for column, net in zip(up_island.columns, up_island.strips):
        if net == vdd:
            rect(cell, METAL2, column - HALF, up_island.leave(cell, column, 1), column + HALF, tie[1])
            cuts(cell, VIA1, column - HALF, tie[0], column + HALF, tie[1])
    vdd_strap = (up_island.x0, tie[0], up_island.x1, tie[1])
    rect(cell, METAL2, *vdd_strap)

    # casc: the cascode's bar columns over to the casc line on Metal4
    column = casc_columns[1]
    rect(cell, METAL3, column[0], casc_line[1], column[2], column[3])
    bridge = (column[0], casc_line[1], casc_line[0] + 1.0, casc_line[3])
    rect(cell, METAL4, *bridge)
    cuts(cell, VIA3, column[0], casc_line[1], column[2], casc_line[3])
    cuts(cell, VIA3, casc_line[0], casc_line[1], casc_line[0] + 1.0, casc_line[3])

    # casc riser on Metal4 beside the pull-up, to the divider's top and the cascode's decoupling
    riser_x = up_island.x1 + 1.2
    if riser_x + 1.0 > down_island.x0 - 1.3:
        riser_x = (up_island.x1 + down_island.x0) / 2 - 0.5
    cuts(cell, VIA3, riser_x, casc_line[1], riser_x + 1.0, casc_line[3])
    top_pad = pad(cell, top_high, 1, 3)
    rect(cell, METAL4, riser_x, top_pad[1], top_pad[2], top_pad[3])

    # DAMPING RESISTOR
    # It stands over the cascode row, above the ib line on Metal5, so that the arrays clear the divider.
    damp_part = parts["xrdamp"]
    damp_x = cascode_x + (cascode_row.width - microns(damp_part.params["w"])) / 2
    damp_y = feed_high[3] + 6.0
    damp_low, damp_high = resistor_at(cell, library, "rsil", damp_part, damp_x, damp_y)
    supply_box = pad(cell, damp_low, -1, 4)
    damp_box = pad(cell, (damp_high[0], damp_high[1], damp_high[0] + 3.0, damp_high[3]), 1, 4)

    # DECOUPLING ARRAYS
    # The damped array on the left, the cascode's under the direct one on the right. Each array's
    # vss rails are joined on Metal2 at its foot, and the left array reaches the rail on Metal4.
    arrays = {}
    for name, rows in (("xmdamp", 2), ("xmcas_dec", 1), ("xmdec", 1)):
        unit = parts[name]
        if unit.nodes[0] != vss or unit.nodes[2] != vss:
            fail(f"{name} must be a decoupling unit with its drain and source on {vss}")
        sub = library.new_cell(f"lna_{name[1:]}")
        arrays[name] = (sub, *decap_rows(sub, library, unit, rows, 3.0))
    damp_cell, damp_right, damp_rails, damp_bars = arrays["xmdamp"]
    casc_cell, casc_right, casc_rails, casc_bars = arrays["xmcas_dec"]
    supply_cell, supply_right, supply_rails, supply_bars = arrays["xmdec"]
    second_x = damp_right + 1.8 + 3.0
    cell.add(gdstk.Reference(damp_cell, (0.0, TOP)))
    cell.add(gdstk.Reference(casc_cell, (second_x, TOP)))
    cell.add(gdstk.Reference(supply_cell, (second_x, TOP + casc_rails[-1])))
    rect(cell, METAL2, damp_right, TOP, second_x + 0.5, TOP + 1.0)
    stack(cell, 2, 3, 0.5, 0.5, 2.5, 2.5)
    rect(cell, METAL4, 0.5, 0.5, 2.5, TOP + damp_rails[-1] + 1.0)

    # gate columns: damp from the resistor on Metal5, casc on Metal4 from the riser, vdd on Metal5
    damp_column = (damp_right + 1.0, TOP + damp_bars[0][0], damp_right + 1.8)
    rect(cell, METAL5, damp_column[0], damp_box[1], damp_box[2], damp_box[3])
    stack(cell, 2, 4, damp_column[0], TOP + 10.0, damp_column[2], TOP + 11.0)
    rect(cell, METAL5, damp_column[0], damp_box[1], damp_column[2], TOP + 11.0)
    rect(cell, METAL3, damp_column[0], damp_column[1], damp_column[2], TOP + damp_bars[-1][1])

    casc_column = second_x + casc_right + 1.0
    rect(cell, METAL4, riser_x, casc_line[1], riser_x + 1.0, TOP + 6.0)
    rect(cell, METAL4, riser_x, TOP + 5.0, casc_column + 0.8, TOP + 6.0)
    cuts(cell, VIA3, casc_column, TOP + 5.0, casc_column + 0.8, TOP + 6.0)

    # vdd rises on Metal5 over the arrays' gate columns rather than beside them
    supply_column = casc_column
    vdd_x = supply_column - 0.7
    supply_y = TOP + casc_rails[-1] + 10.0
    rect(cell, METAL3, supply_column, supply_y, vdd_x + 1.5, supply_y + 1.0)
    stack(cell, 2, 4, vdd_x, supply_y, vdd_x + 1.5, supply_y + 1.0)
    rect(cell, METAL5, vdd_x, vdd_strap[1], vdd_x + 1.5, supply_y + 1.0)
    stack(cell, 1, 4, vdd_strap[2] - 1.2, vdd_strap[1], vdd_strap[2], vdd_strap[3])
    rect(cell, METAL5, vdd_strap[2] - 1.2, vdd_strap[1], vdd_x + 1.5, vdd_strap[3])
    rect(cell, METAL5, supply_box[2] - 1.0, supply_box[1], vdd_x + 1.5, supply_box[3])
    pins[vdd] = (METAL5, vdd_x, vdd_strap[3] + 2.0, vdd_x + 1.5, vdd_strap[3] + 6.0)

    # RAIL
    # vss along the foot of the cell over a substrate tie, under every drop to vss
    width = cell.bounding_box()[1][0]
    rail(cell, 0.5, 0.5, width, 2.5)
    strip_tie(cell, library, "ptap1", 1.0, width - 0.5, 1.0)
    pins[vss] = (METAL3, 0.5, 0.5, width, 2.5)
    return cell, pins


if __name__ == "__main__":
    sys.exit(write({"lna": draw_lna}, "python3 layout/lna.py", "lna"))
