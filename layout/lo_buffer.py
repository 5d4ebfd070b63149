"""Draws one LO buffer into build/gds/lo_buffer.gds.

python3 layout/lo_buffer.py [--out build/gds/lo_buffer.gds]
"""

import math
import sys

import gdstk

from kit import (
    HALF, ISLAND, Island, LINE, Lines, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PITCH, RAIL, ROOT,
    TOPMETAL1, VIA1, VIA3, VIA4, WIRE, cuts, decap_rows, landing, matched_row, microns, mim, mos, rail,
    read_subckt, rect, resistor, shielded, single, strip_tie, via, write
)

NETLIST = ROOT / "circuits" / "lo_buffer.sp"
SPINE = (0.5, 2.5)        # vss on Metal4 up the left edge
DECAP_ROWS = 2
TAIL_LEFT = 4.0           # tail row, with the pairs and loads over its right end
CAP_LEFT = 4.0            # input coupling caps, over the decoupling
OUT_WIDTH = 1.0           # output lines, between shields at OUT_PITCH
OUT_PITCH = 1.3


def tail_row(library, first, second, vss):
    """Both tails in one row of the reference's unit, drains at the ends and spread about the middle.

    Strips alternate drain and vss from an end drain, so each inner drain strip serves two fingers of
    one tail and an odd count takes one end. A shorted dummy finger stands outside each end."""
    if first[3:5] != second[3:5] or first.gate != second.gate or first.source != vss:
        sys.exit("layout: both tails must be the same unit on one gate line")
    inner = (first.count + second.count) // 2 - 1
    share = (first.count - 1) // 2
    if first.count % 2 == 0 or second.count % 2 == 0 or share > inner // 2:
        sys.exit("layout: the tails need odd unit counts, the first the smaller")

    # the first tail's inner drains, placed symmetrically about the row's middle
    half = [round((k + 1) * (inner + 1) / (share + 1) / 2) for k in range(share // 2)]
    picks = set(half) | {inner + 1 - k for k in half}
    if share % 2:
        picks.add(inner // 2)
    if len(picks) != share:
        sys.exit("layout: the first tail's drains do not spread over the row")
    drains = [first.drain] + [first.drain if k in picks else second.drain for k in range(1, inner + 1)] + [second.drain]
    strips = [first.drain]
    for i, drain in enumerate(drains):
        strips += [drain] if i == 0 else [vss, drain]
    strips.append(second.drain)
    gates = [first.drain] + [first.gate] * (first.count + second.count) + [second.drain]
    return Island(library, "nmos", first.finger, first.length, gates, strips)


def place_resistor(cell, library, instance, x, y):
    """An upright rppd with its body's lower left corner at (x, y); returns its lower and upper head boxes."""
    part, body, low, high = resistor(library, instance)
    origin = (x - body[0], y - body[1])
    cell.add(gdstk.Reference(part, origin))
    return [(origin[0] + b[0], origin[1] + b[1], origin[0] + b[2], origin[1] + b[3]) for b in (low, high)]


def lying_resistor(cell, library, instance, x, y):
    """An rppd turned to lie along x with its body's lower left corner at (x, y); returns its left and
    right head boxes."""
    part, body, low, high = resistor(library, instance)
    turned = [(-box[3], box[0], -box[1], box[2]) for box in (body, high, low)]
    origin = (x - turned[0][0], y - turned[0][1])
    cell.add(gdstk.Reference(part, origin, rotation=math.pi / 2))
    return [(origin[0] + b[0], origin[1] + b[1], origin[0] + b[2], origin[1] + b[3]) for b in turned[1:]]


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def pair_row(library, parts, names, tail):
    pair = [mos(parts[name]) for name in names]
    if pair[0][3:] != pair[1][3:] or pair[0].count % 2 or pair[0].source != tail:
        sys.exit(f"layout: {names} need equal sizes, an even finger count and the tail as source")
    return matched_row(library, "nmos", pair, tail), pair


def draw_lo_buffer(library):
    parts = read_subckt(NETLIST, "lo_buffer")
    cell = library.new_cell("lo_buffer")
    lines = Lines()
    pins = {}

    # NETS AND SIZES
    header = mos(parts["xmheader"])
    vdd, rail_net, pd = header.source, header.drain, header.gate
    tails = [mos(parts[name]) for name in ("xmtail1", "xmtail2")]
    vss, ib = tails[0].source, tails[0].gate
    tail1, tail2 = tails[0].drain, tails[1].drain
    first, first_pair = pair_row(library, parts, ("xm1p", "xm1n"), tail1)
    second, second_pair = pair_row(library, parts, ("xm2p", "xm2n"), tail2)
    gate_p, gate_n = first_pair[0].gate, first_pair[1].gate
    mid_p, mid_n = second_pair[0].gate, second_pair[1].gate
    out_n, out_p = second_pair[0].drain, second_pair[1].drain
    in_p, in_n = parts["xccouple_p"].nodes[0], parts["xccouple_n"].nodes[0]
    mid_cm = parts["xrcm_p"].nodes[1]
    if parts["xccouple_p"].nodes[1] != gate_p or parts["xccouple_n"].nodes[1] != gate_n:
        sys.exit("layout: the coupling caps must feed the first pair's gates")

    # LEVELS
    # Tail drains land on the lower tail lines and the pairs' sources on the upper ones, so that no
    # riser from below meets one from above. The outputs run between vss shields.
    lines.add(ib, RAIL + 0.75)
    row = tail_row(library, tails[0], tails[1], vss)
    row_y = lines.top(ib) + 1.3
    ys = iter(row_y + row.height + 1.0 + i * PITCH for i in range(8))
    for key in ("tail1_lo", "tail2_lo", gate_n, gate_p, mid_p, mid_n, "tail1_up", "tail2_up"):
        lines.add(key, next(ys))
    pair_y = lines.top("tail2_up") + 3.0
    output_keys = shielded([out_p, out_n], "out")
    for i, key in enumerate(("mid_p_up", "mid_n_up")):
        lines.add(key, pair_y + second.height + 1.0 + i * PITCH)
    for i, key in enumerate(output_keys):
        lines.add(key, lines.y("mid_n_up") + PITCH + i * OUT_PITCH)
    upper_y = lines.top(output_keys[-1])   # devices over the lines start above this

    # TAIL ROW
    row.place(cell, TAIL_LEFT, row_y).bars(cell, -1)
    row.tie(cell, 0)
    row.tie(cell, len(row.strips) - 1)
    keys = {tail1: "tail1_lo", tail2: "tail2_lo"}
    for column, net in zip(row.columns, row.strips):
        if net == vss:
            rect(cell, METAL2, column - HALF, RAIL - 0.1, column + HALF, row.leave(cell, column, -1))
        else:
            lines.land(cell, keys[net], column, row.leave(cell, column, +1))
    for gate, x0, x1 in row.runs:
        if gate == ib:
            for column, net in zip(row.columns, row.strips):
                if net != vss and x0 < column < x1:
                    lines.land(cell, ib, column, row.gate_tap(cell, column))
    strip_tie(cell, library, "ptap1", row.x0, row.x1, RAIL / 2 - 0.5)
    right = row.x1 + 1.0

    # PAIRS
    # Both pairs and their loads stand at the right end, beside the cm resistors and the output
    # pins, so that the mid and output lines stay short.
    second_x = row.x1 - 11.0 - second.width / 2
    first_x = second_x - 22.0
    for island, x, tail in ((first, first_x, "tail1_up"), (second, second_x, "tail2_up")):
        island.place(cell, x, pair_y).bars(cell, -1)
        island.tie(cell, 0)
        island.tie(cell, len(island.strips) - 1)
        source = island.strips[0]
        for column, net in zip(island.columns, island.strips):
            if net == source:
                lines.land(cell, tail, column, island.leave(cell, column, -1))
            else:
                key = net + "_up" if island is first else net
                lines.land(cell, key, column, island.leave(cell, column, +1))
        for gate, x0, x1 in island.runs:
            if gate == source:
                continue
            column = next(c for c, net in zip(island.columns, island.strips) if net != source and x0 < c < x1)
            lines.land(cell, gate, column, island.gate_tap(cell, column))

    # Substrate ties under the pairs, which stand too far from the rail's, reach the lower output
    # shield on Metal4 at one side.
    for island, x in ((first, first.x0 - 2.0), (second, second.x1 + 2.0)):
        y = lines.top("tail2_up") + 0.6
        metal = strip_tie(cell, library, "ptap1", min(island.x0, x - 0.5), max(island.x1, x + 0.5), y)
        via(cell, 0, 3, x - 0.4, metal[0], x + 0.4, metal[1])
        rect(cell, METAL4, x - WIRE / 2, metal[0], x + WIRE / 2, lines.top(output_keys[0]))
        cuts(cell, VIA3, x - WIRE / 2, lines.bottom(output_keys[0]), x + WIRE / 2, lines.top(output_keys[0]))
        lines.reach(output_keys[0], x - WIRE / 2, x + WIRE / 2)

    # tail lines joined on Metal4 beside the rows, mid lines between the pairs
    for key, x in (("tail1", first_x - 5.0), ("tail2", first_x - 3.5)):
        lines.jumper(cell, key + "_lo", key + "_up", x)
    for net, x in ((mid_p, second_x - 3.0), (mid_n, second_x - 1.5)):
        lines.jumper(cell, net, net + "_up", x)

    # LOADS
    # Each pair's loads stand over it between two dummies, outputs dropping on Metal4 and the rail
    # heads rising on Metal1 to the rail strip.
    load_y = upper_y + 1.2
    tops = []
    for names, centre in ((("xrload1_p", "xrload1_n"), first_x + first.width / 2),
                          (("xrload2_p", "xrload2_n"), second_x + second.width / 2)):
        width = microns(parts[names[0]].params["w"])
        pitch = width + 1.4
        x = centre - 2 * pitch + 0.7
        for i, name in enumerate((None, *names, None)):
            low, high = place_resistor(cell, library, parts[name or names[0]], x + i * pitch, load_y + 0.43)
            tops.append(high)
            if name is None:
                via(cell, 0, 1, *low)
                via(cell, 0, 1, *high)
                rect(cell, METAL2, middle(low)[0] - HALF, low[1], middle(low)[0] + HALF, high[3])
                continue
            output = next(net for net in parts[name].nodes[:2] if net != rail_net)
            via(cell, 0, 3, *low)
            key = output + "_up" if output in (mid_p, mid_n) else output
            lines.land(cell, key, middle(low)[0], low[1], METAL4)

    # FIRST-STAGE CAPACITORS
    # Over the lines left of the first pair's loads, top plates dropping onto the mid lines, bottom
    # plates on the upper shield.
    cap_x = first_x - 30.0
    for name, net in (("xcmid_p", mid_p), ("xcmid_n", mid_n)):
        box = mim(cell, library, parts[name], cap_x, upper_y + 3.0)
        x, y = box[0] - 0.6 - 0.7 - ISLAND, (box[1] + box[3]) / 2
        rect(cell, TOPMETAL1, x, y - ISLAND, middle(box)[0], y + ISLAND)
        landing(cell, x, y)
        lines.land(cell, net + "_up", x, y, METAL4)
        tab = (box[0] + 1.0, box[2] - 1.0)
        rect(cell, METAL5, tab[0], lines.bottom(output_keys[-1]), tab[1], box[1])
        rect(cell, METAL4, tab[0], lines.bottom(output_keys[-1]), tab[1], lines.top(output_keys[-1]))
        for layer in (VIA3, VIA4):
            cuts(cell, layer, tab[0], lines.bottom(output_keys[-1]), tab[1], lines.top(output_keys[-1]))
        lines.reach(output_keys[-1], tab[0], tab[1])
        cap_x = box[2] + 5.0
    cap_top = box[3]

    # HEADER
    # Drains rise to the rail strip over the well tie, sources drop to the vdd line, pd reaches the
    # gate bar from below.
    switch = single(library, "pmos", header, vdd, rail_net)
    lines.add(pd, upper_y + 0.3 + LINE / 2)
    lines.add(vdd, lines.top(pd) + 0.3 + LINE / 2)
    header_y = lines.top(vdd) + 1.3
    header_x = first_x - 45.0
    switch.place(cell, header_x, header_y).bars(cell, -1)
    tie_y = switch.y1 + 0.9
    well = (switch.x0 - 0.31, switch.y0 - 0.31, switch.x1 + 0.31, tie_y + 1.0 + 0.24)
    rect(cell, NWELL, *well)
    tie = strip_tie(cell, library, "ntap1", well[0] + 0.3, well[2] - 0.3, tie_y)
    rail_y = max(tie[1], max(box[3] for box in tops), cap_top) + 1.2
    for column, net in zip(switch.columns, switch.strips):
        if net == vdd:
            lines.land(cell, vdd, column, switch.leave(cell, column, -1))
            rect(cell, METAL2, column - HALF, switch.leave(cell, column, +1), column + HALF, tie[1])
            rect(cell, METAL1, column - HALF, tie[0], column + HALF, tie[1])
            cuts(cell, VIA1, column - HALF, tie[0], column + HALF, tie[1])
        else:
            rect(cell, METAL2, column - HALF, switch.leave(cell, column, +1), column + HALF, rail_y + 0.1)
            lines.land(cell, pd, column, switch.gate_tap(cell, column))
    right = max(right, well[2] + 1.0)

    # RAIL STRIP
    for box in tops:
        rect(cell, METAL1, box[0], box[1], box[2], rail_y + 0.1)

    # CM AND BIAS RESISTORS
    # Lying in two rows in the band left of the first-stage caps, rbias then rcm in each, the n row
    # set 1.5 um left so that each row's mid head drops on Metal4 to its upper mid line past the
    # other. The mid_cm heads are joined on Metal1 between the rows, and the gate heads drop on
    # Metal2, clear of the terminations' vss straps on Metal4.
    start = TAIL_LEFT + 4.0
    lying_y = lines.top("mid_n_up") + 0.8
    heads = {}
    for offset, bias, common in ((0.0, "xrbias_p", "xrcm_p"), (-1.5, "xrbias_n", "xrcm_n")):
        x = start + offset
        heads[bias] = lying_resistor(cell, library, parts[bias], x, lying_y)
        x = heads[bias][1][2] + 1.9
        heads[common] = lying_resistor(cell, library, parts[common], x, lying_y)
        rect(cell, METAL1, heads[bias][1][0], lying_y, heads[common][0][2], lying_y + 1.0)
        lying_y += 2.6
    joint = (max(heads[name][1][0] for name in ("xrbias_p", "xrbias_n")),
             min(heads[name][0][2] for name in ("xrcm_p", "xrcm_n")))
    if joint[1] - joint[0] < 0.2:
        sys.exit("layout: the cm resistors' mid_cm heads do not line up")
    rect(cell, METAL1, joint[0], heads["xrbias_p"][1][1], joint[1], heads["xrcm_n"][0][3])
    for name in ("xrcm_p", "xrcm_n"):
        head = heads[name][1]
        net = next(net for net in parts[name].nodes[:2] if net != mid_cm)
        via(cell, 0, 3, *head)
        lines.land(cell, net + "_up", middle(head)[0], head[1], METAL4)
    for name in ("xrbias_p", "xrbias_n"):
        head = heads[name][0]
        net = next(net for net in parts[name].nodes[:2] if net != mid_cm)
        via(cell, 0, 1, *head)
        lines.land(cell, net, middle(head)[0], head[1])

    # INPUT CAPACITORS
    # Both coupling caps stand over the decoupling at its left end, n then p, with the terminations
    # under them in the band over the tail lines. Each bottom plate drops on Metal5 to its gate line
    # at the inner edge, so the two gate lines stay close in length. Each termination's lower head
    # takes vss from the spine on Metal4, and the upper one rises to its cap's top plate on TopMetal1.
    decap_y = rail_y + RAIL + 1.2
    low_cap = mim(cell, library, parts["xccouple_n"], CAP_LEFT, decap_y + 2.0)
    high_cap = mim(cell, library, parts["xccouple_p"], low_cap[2] + 3.0, decap_y + 2.0)
    term_y = lines.top("tail2_up") + 1.5
    terms = {}
    for name, cap in (("xrterm_n", low_cap), ("xrterm_p", high_cap)):
        terms[name] = place_resistor(cell, library, parts[name], middle(cap)[0] - 5.0, term_y)

    for name, cap in (("xrterm_n", low_cap), ("xrterm_p", high_cap)):
        low, high = terms[name]
        via(cell, 0, 3, *low)
        rect(cell, METAL4, SPINE[0], low[1], low[2], low[3])
        x, y = middle(high)[0], middle(high)[1] + 2.0
        rect(cell, METAL1, high[0], high[1], high[2], y + ISLAND)
        via(cell, 0, 3, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        landing(cell, x, y)
        rect(cell, TOPMETAL1, x - ISLAND, y, x + ISLAND, middle(cap)[1])

    # bottom plates onto the gate lines
    for net, strap in ((gate_n, (low_cap[2] - 2.0, low_cap[2] - 1.0)), (gate_p, (high_cap[0] + 1.0, high_cap[0] + 2.0))):
        rect(cell, METAL5, strap[0], lines.bottom(net), strap[1], low_cap[1] + 1.0)
        pad = (strap[0], lines.bottom(net), strap[1], lines.top(net))
        rect(cell, METAL4, *pad)
        for layer in (VIA3, VIA4):
            cuts(cell, layer, *pad)
        lines.reach(net, strap[0])
    for net, cap in ((in_p, high_cap), (in_n, low_cap)):
        pins[net] = (TOPMETAL1, cap[0] + 2.0, cap[1] + 2.0, cap[2] - 2.0, cap[3] - 2.0)

    # RAILS
    decap = library.new_cell("lo_buffer_decoupling")
    decap_right, rails, bars = decap_rows(decap, library, parts["xcdecouple"], DECAP_ROWS, 3.0)
    decap_x = SPINE[0] - 0.5
    right = max(right, decap_x + decap_right + 2.5) + 3.0
    rail(cell, 0.0, rail_y, right, rail_y + RAIL)
    rail(cell, 0.0, 0.0, right, RAIL)

    # DECOUPLING
    # Its own cell over the rail strip, its gate column dropped into the strip and its vss on its
    # own Metal4 column down to the lower rail, which is also the left spine.
    cell.add(gdstk.Reference(decap, (decap_x, decap_y)))
    column = decap_x + decap_right
    rect(cell, METAL3, column + 1.0, rail_y + 0.3, column + 1.8, decap_y + bars[0][1])
    rect(cell, METAL4, decap_x + 0.5, 0.0, decap_x + 2.5, decap_y + 1.0)
    cuts(cell, VIA3, decap_x + 0.5, RAIL / 2 - 0.45, decap_x + 2.5, RAIL / 2 + 0.45)

    # VSS SPINES AND SHIELDS
    # The decoupling's column holds the terminations, the right spine the output shields.
    spine = (right - 2.5, right - 0.5)
    rect(cell, METAL4, spine[0], 0.0, spine[1], lines.top(output_keys[-1]))
    cuts(cell, VIA3, spine[0], RAIL / 2 - 0.45, spine[1], RAIL / 2 + 0.45)
    for key in output_keys[::2]:
        lines.reach(key, first_x - 2.0, right)
        cuts(cell, VIA3, spine[0], lines.bottom(key), spine[1], lines.top(key))

    # PINS
    for net in (out_p, out_n):
        lines.reach(net, right)
        x0, _, x1, _ = lines.box(net)
        y = lines.y(net)
        rect(cell, METAL3, x0, y - OUT_WIDTH / 2, x1, y + OUT_WIDTH / 2)
        pins[net] = (METAL3, x1 - 1.0, y - OUT_WIDTH / 2, x1, y + OUT_WIDTH / 2)
    lines.reach(ib, right)
    x0, y0, x1, y1 = lines.box(ib)
    pins[ib] = (METAL3, x1 - 1.0, y0, x1, y1)
    for net in (pd, vdd):
        lines.reach(net, TAIL_LEFT + 1.0)
        x0, y0, x1, y1 = lines.box(net)
        pins[net] = (METAL3, x0, y0, x0 + 1.0, y1)
    pins[vss] = (METAL3, 0.0, 0.0, right, RAIL)

    lines.draw(cell)
    return cell, pins


CELLS = {"lo_buffer": draw_lo_buffer}

if __name__ == "__main__":
    sys.exit(write(CELLS, "python3 layout/lo_buffer.py", "lo_buffer"))
