"""Draws the core (the mixer, both polyphase filters, their dummy loads and the mixer's supply
decoupling) into build/gds/core.gds.

python3 layout/core.py [--cell core|mixer|polyphase|if_load|decoupling] [--out build/gds/CELL.gds]
"""

import math
import re
import sys

import gdstk

from kit import (
    CONT, GATPOLY, HALF, ISLAND, Island, LINE, Lines, METAL1, METAL2, METAL3, METAL4, METAL5,
    METALS, NWELL, PITCH, RAIL, ROOT, TOPMETAL1, VIA1, VIA2, VIA3, VIA4, WIRE,
    boxes, cuts, device, hline, landing, matched_row, microns, mim, mos, moved, place, rail,
    read_subckt, rect, resistor, decap_rows, shielded, single, size, strip_tie, tie_and_tap, via, vline,
    write
)

# MIXER
MIXER_NETLIST = ROOT / "circuits" / "mixer.sp"
SWITCH_ORDER = ["xsa_ip", "xsb_qn", "xsa_in", "xsb_qp", "xsa_qp", "xsb_in", "xsa_qn", "xsb_ip"]
RISER_ORDER = ["xsa_ip", "xsa_qp", "xsa_in", "xsa_qn"]  # left to right in the LO channel
LOAD_ORDER = ["xrl_ip", "xrl_qp", "xrl_qn", "xrl_in"]
QUAD_ORDER = [["xcl_ip", "xcl_qp"], ["xcl_qn", "xcl_in"]]  # rows bottom to top, columns left to right

GATE_PITCH = 2.2  # gate resistor rows
LEAD = 0.3        # Metal3 from each gate resistor to its riser, and the grounded lines between
SHIFT = 12.5      # LO jog to the left, channel to coupling group
STUB = 4.5        # Metal5 from each gate riser to its capacitor's tab
DELTA = 0.8       # the outer risers stop this far under the group's axis, the inner ones this far over it
EDGE = 2.0        # upper plates over the axis, room for the TopMetal1 shield and its spacing

def draw_mixer(library):
    """(cell, pins): the mixer, pins as {port: (metal layer, x0, y0, x1, y1)}."""
    parts = read_subckt(MIXER_NETLIST, "mixer")
    cell = library.new_cell("mixer")
    lines = Lines()
    pins = {}

    # NETS AND SIZES
    pair = [mos(parts[name]) for name in ("xmgm_p", "xmgm_n")]
    bleed = [mos(parts[name]) for name in ("xmbleed_a", "xmbleed_b")]
    for devices in (pair, bleed):
        if devices[0][3:] != devices[1][3:] or devices[0].count % 2:
            sys.exit("layout: a matched pair needs equal sizes and an even finger count")
    reference, bleed_reference = mos(parts["xmref"]), mos(parts["xmbref"])
    vss, vdd = parts["xmgm_p"].nodes[3], parts["xmbleed_a"].nodes[3]
    ib, ibleed, rf = reference.drain, bleed_reference.drain, parts["xcin"].nodes[0]
    drains = [device.drain for device in pair]
    outputs = [parts[name].nodes[1] for name in ("xrl_ip", "xrl_qp", "xrl_qn", "xrl_in")]
    phases = [parts[name].nodes[1] for name in ("xsa_ip", "xsa_qp", "xsa_qn", "xsa_in")]
    channel_phases = [parts[name].nodes[1] for name in RISER_ORDER]

    # ISLANDS
    gm_row = matched_row(library, "nmos", pair, vss)
    gm_diode = single(library, "nmos", reference, reference.source, ib)
    bleed_row = matched_row(library, "pmos", bleed, vdd)
    bleed_diode = single(library, "pmos", bleed_reference, bleed_reference.source, ibleed)
    switches = []
    for name in SWITCH_ORDER:
        switch = mos(parts[name])
        switches.append(single(library, "nmos", switch, switch.source, switch.drain))
    dummies = [Island(library, "nmos", switch.finger, switch.length, [vss] * switch.count, [vss] * (switch.count + 1))
               for _ in range(2)]
    switches = [dummies[0], *switches, dummies[1]]

    # LEVELS
    # Every output and LO line runs between two grounded shields, and the I and Q lines sit at the
    # same mean height, so that the four phases see the same wiring and do not couple into each other.
    # The two drains keep wide spaces between their lines, because coupling between them shunts the
    # differential RF current.
    for i, net in enumerate((ib, pair[1].gate, pair[0].gate)):
        lines.add(net, RAIL + 0.55 + i * PITCH)
    gm_y = lines.top(pair[0].gate) + 0.75
    for i, net in enumerate(drains):
        lines.add("gm_" + net, gm_y + gm_row.height + 0.7 + i * 2 * PITCH)
        lines.add(net, gm_y + gm_row.height + 0.7 + (i + 2) * 2 * PITCH)
    row_y = lines.top(drains[1]) + 0.6
    phase_keys, output_keys = shielded(phases, "lo"), shielded(outputs, "output")
    for i, key in enumerate(phase_keys):
        lines.add(key, row_y + switches[0].height + 0.53 + 0.35 + LINE / 2 + i * PITCH)
    for i, key in enumerate(output_keys):
        lines.add(key, lines.top(phase_keys[-1]) + 0.3 + LINE / 2 + i * PITCH)
    well_tie_y = row_y + bleed_row.height + 0.53 + 0.6
    lines.add(ibleed, well_tie_y + 1.0 + 0.6 + LINE / 2)

    # BIAS RESISTORS
    # Both run along the bottom, turned a quarter clockwise, with ib at their left ends.
    band_x, band_ys = 1.0, (lines.y(ib) + 0.4, lines.y(pair[0].gate) + 0.8)
    ends = {}
    for name, y in zip(("xrbias_n", "xrbias_p"), band_ys):
        part, body, low, high = resistor(library, parts[name])
        origin = (band_x - body[1], y + (body[0] + body[2]) / 2)
        cell.add(gdstk.Reference(part, origin, rotation=-math.pi / 2))
        ends[name] = [(origin[0] + box[1], origin[1] - box[2], origin[0] + box[3], origin[1] - box[0])
                      for box in (low, high)]
    band_right = max(far[2] for _, far in ends.values())

    near = [ends[name][0] for name in ("xrbias_n", "xrbias_p")]
    for box in near:
        via(cell, 0, 1, *box)
    rect(cell, METAL2, near[0][0], lines.bottom(ib), near[0][2], near[1][3])
    lines.tap(cell, ib, (near[0][0] + near[0][2]) / 2)
    lines.reach(ib, 0.0)
    for name, (_, far) in ends.items():
        via(cell, 0, 1, *far)
        lines.land(cell, parts[name].nodes[1], (far[0] + far[2]) / 2, (far[1] + far[3]) / 2)

    # INPUT AND IDLE-GATE CAPACITORS
    cap_y = band_ys[1] + 0.8 + 2.6
    idle = mim(cell, library, parts["xcac"], band_x + 0.2, cap_y)
    entry = mim(cell, library, parts["xcin"], idle[2] + 2.6, cap_y)

    # idle gate: bottom plate to the rail, top plate down to its line
    tab = (idle[0] + 2.0, idle[0] + 4.0)
    rect(cell, METAL5, tab[0], 0.3, tab[1], idle[1])
    via(cell, 2, 3, tab[0], 0.3, tab[1], RAIL - 0.3)
    cuts(cell, VIA4, tab[0], 0.3, tab[1], RAIL - 0.3)
    x, y = idle[2] - 4.0, idle[1] - 0.6 - 0.7 - ISLAND
    rect(cell, TOPMETAL1, x - ISLAND, idle[1] + 2.0, x + ISLAND, y)
    landing(cell, x, y)
    lines.land(cell, parts["xcac"].nodes[0], x, y, METAL4)

    # input: bottom plate straight down onto its line
    gate = parts["xcin"].nodes[1]
    tab = (entry[2] - 4.0, entry[2] - 2.0)
    rect(cell, METAL5, tab[0], lines.bottom(gate), tab[1], entry[1])
    rect(cell, METAL4, tab[0], lines.bottom(gate), tab[1], lines.top(gate))
    for layer in (VIA3, VIA4):
        cuts(cell, layer, tab[0], lines.bottom(gate), tab[1], lines.top(gate))
    lines.reach(gate, tab[0], tab[1])

    # COLUMNS
    # The bleed decoupling capacitor sits over the bleed row with its top plate landing on its left,
    # and the transconductor is centred under the bleed pair.
    left = max(band_right, entry[2] + 0.6) + 2.0
    hold = mim(cell, library, parts["xcvbp"], left + WIRE + 0.6 + 2 * ISLAND + 0.7 + 0.6, lines.top(ibleed) + 1.2)
    centre = max(hold[2] + 0.6 - 0.31 - bleed_row.width / 2,
                 left + 0.81 + bleed_diode.width + 1.2 + bleed_row.width / 2,
                 left + 0.5 + gm_diode.width + 1.0 + gm_row.width / 2)
    bleed_row.place(cell, centre - bleed_row.width / 2, row_y).bars(cell, +1)
    bleed_diode.place(cell, bleed_row.x0 - 1.2 - bleed_diode.width, row_y).bars(cell, +1)
    gm_row.place(cell, centre - gm_row.width / 2, gm_y).bars(cell, -1)
    gm_diode.place(cell, gm_row.x0 - 1.0 - gm_diode.width, gm_y).bars(cell, -1)
    x = max(bleed_row.x1 + 0.31, hold[2] + 0.6, gm_row.x1) + 2.0
    for island in switches:
        island.place(cell, x, row_y).bars(cell, +1)
        x = island.x1 + 0.6
    switch_left, switch_right = switches[0].x0, switches[-1].x1

    # TRANSCONDUCTOR
    # The drains reach the switch lines through collectors and Metal4, so that no Metal2 of the
    # transconductor meets the bleed's and the switches' between the two drain lines.
    for island in (gm_diode, gm_row):
        for column, net in zip(island.columns, island.strips):
            if net == vss:
                rect(cell, METAL2, column - HALF, RAIL - 0.1, column + HALF, island.leave(cell, column, -1))
            elif island is gm_row:
                lines.land(cell, "gm_" + net, column, island.leave(cell, column, +1))
            else:
                lines.land(cell, net, column, island.leave(cell, column, -1))
    tie_and_tap(cell, lines, gm_diode, gm_row, ib, vss)
    for net in drains:
        _, x0, x1 = lines.lines["gm_" + net]
        for x in (x0 + WIRE / 2 + 0.2, x1 - WIRE / 2 - 0.2):
            lines.jumper(cell, "gm_" + net, net, x)

    # BLEED
    # The sources rise straight to the rail under the decoupling capacitor, picking up the well tie.
    sources = []
    for island in (bleed_diode, bleed_row):
        for column, net in zip(island.columns, island.strips):
            if net == vdd:
                sources.append((column, island.leave(cell, column, +1)))
            elif island is bleed_row:
                lines.land(cell, net, column, island.leave(cell, column, -1))
            else:
                lines.land(cell, net, column, island.leave(cell, column, +1))
    tie_and_tap(cell, lines, bleed_diode, bleed_row, ibleed, vdd)

    well = (bleed_diode.x0 - 0.31, row_y - 0.31, bleed_row.x1 + 0.31, well_tie_y + 1.0 + 0.24)
    rect(cell, NWELL, *well)
    metal = strip_tie(cell, library, "ntap1", well[0] + 0.3, well[2] - 0.3, well_tie_y)
    for column, _ in sources:
        box = (column - HALF, metal[0], column + HALF, metal[1])
        rect(cell, METAL1, *box)
        cuts(cell, VIA1, *box)

    # SWITCHES
    # Tails drop onto the drain lines, outputs and gates rise. The dummies' columns carry vss down to
    # a substrate tie under the row and up to every shield.
    metal = strip_tie(cell, library, "ptap1", switch_left, switch_right, lines.bottom(drains[0]) - 1.6)
    for island in switches:
        for column, net in zip(island.columns, island.strips):
            if net == vss:
                rect(cell, METAL2, column - HALF, RAIL - 0.1, column + HALF, island.leave(cell, column, -1))
                rect(cell, METAL1, column - HALF, metal[0], column + HALF, metal[1])
                cuts(cell, VIA1, column - HALF, metal[0], column + HALF, metal[1])
            elif net in drains:
                lines.land(cell, net, column, island.leave(cell, column, -1))
            else:
                lines.land(cell, net, column, island.leave(cell, column, +1))
        if island in dummies:
            island.tie(cell, 0 if island is dummies[0] else len(island.strips) - 1)
            for column in island.columns[1:-1]:
                rect(cell, METAL2, column - HALF, island.gate_tap(cell, column), column + HALF, lines.top(output_keys[-1]))
                for key in phase_keys[::2] + output_keys[::2]:
                    lines.tap(cell, key, column)
        else:
            # the gate rises beside one output only
            column = max(column for column, net in zip(island.columns, island.strips) if net in drains)
            lines.land(cell, island.gates[0], column, island.gate_tap(cell, column))

    # LOAD RESISTORS
    # They stand over the switch row, a shorted dummy at each end, and drop to the lines on Metal4.
    part, body, low, high = resistor(library, parts[LOAD_ORDER[0]])
    pitch = body[2] - body[0] + 1.2
    names = [None, *LOAD_ORDER, None]
    load_x = max(switch_left, (switch_left + switch_right - len(names) * pitch) / 2) + 0.6
    load_y = lines.top(output_keys[-1]) + 1.0 - low[1]
    straps = []
    for i, name in enumerate(names):
        x = load_x + i * pitch - body[0]
        cell.add(gdstk.Reference(part, (x, load_y)))
        bottom = (x + low[0], load_y + low[1], x + low[2], load_y + low[3])
        top = (x + high[0], load_y + high[1], x + high[2], load_y + high[3])
        middle = (bottom[0] + bottom[2]) / 2
        via(cell, 0, 3, *bottom)
        if name is None:
            via(cell, 0, 1, *top)
            rect(cell, METAL2, middle - HALF, bottom[1], middle + HALF, top[3])
            lines.land(cell, output_keys[-1], middle, bottom[1], METAL4)
        else:
            output = next(net for net in parts[name].nodes[:2] if net != vdd)
            lines.land(cell, output, middle, bottom[1], METAL4)
            straps.append(top)

    # LO CHANNEL
    # Each switch-gate riser climbs between two grounded risers to the coupling capacitors over the rail.
    channel_x = max(switch_right, load_x + len(names) * pitch) + 1.0
    channel = [key for i, phase in enumerate(channel_phases) for key in (f"riser_shield_{i}", phase)]
    channel.append(f"riser_shield_{len(phases)}")
    risers = {key: channel_x + WIRE / 2 + i * 1.0 for i, key in enumerate(channel)}
    for key in phase_keys:
        lines.reach(key, switch_left, max(risers.values()) + WIRE / 2)

    # LOAD CAPACITORS
    # The quad straddles the output lines on one shared bottom plate. Each top plate lands beside it
    # and drops on Metal4, the lower row's from below and the upper row's from above.
    unit = [microns(parts[QUAD_ORDER[0][0]].params[key]) for key in ("w", "l")]
    quad_x = channel_x + len(channel) * 1.0 + 0.6 + 2 * ISLAND + 0.7 + 0.6
    quad_y = (lines.bottom(output_keys[0]) + lines.top(output_keys[-1])) / 2 - unit[1] - 1.0
    plate = (quad_x - 0.6, quad_y - 0.6, quad_x + 2 * unit[0] + 2.6, quad_y + 2 * unit[1] + 2.6)
    rect(cell, METAL5, *plate)
    middle = (plate[0] + plate[2]) / 2
    rect(cell, METAL5, middle - 1.0, 0.3, middle + 1.0, plate[1])
    via(cell, 2, 3, middle - 1.0, 0.3, middle + 1.0, RAIL - 0.3)
    cuts(cell, VIA4, middle - 1.0, 0.3, middle + 1.0, RAIL - 0.3)
    right_edge = plate[2] + 0.7 + 2 * ISLAND + 0.6
    quad_top = plate[3]
    for row, names in enumerate(QUAD_ORDER):
        for column, name in enumerate(names):
            box = mim(cell, library, parts[name], quad_x + column * (unit[0] + 2.0), quad_y + row * (unit[1] + 2.0))
            x = plate[0] - 0.7 - ISLAND if column == 0 else plate[2] + 0.7 + ISLAND
            y = (box[1] + box[3]) / 2
            rect(cell, TOPMETAL1, x, y - ISLAND, (box[0] + box[2]) / 2, y + ISLAND)
            landing(cell, x, y)
            lines.land(cell, parts[name].nodes[0], x, y, METAL4)
    for key in output_keys:
        lines.reach(key, switch_left, right_edge)

    # BLEED DECOUPLING
    top_y = max(entry[3], hold[3], straps[0][3], quad_top) + 1.2
    rect(cell, METAL5, hold[0] + 2.0, hold[3], hold[0] + 4.0, top_y + RAIL - 0.3)
    rect(cell, METAL4, hold[0] + 2.0, top_y + 0.3, hold[0] + 4.0, top_y + RAIL - 0.3)
    for layer in (VIA3, VIA4):
        cuts(cell, layer, hold[0] + 2.0, top_y + 0.3, hold[0] + 4.0, top_y + RAIL - 0.3)
    x, y = hold[0] - 0.6 - 0.7 - ISLAND, hold[1] + 1.0 + ISLAND
    rect(cell, TOPMETAL1, x, y - ISLAND, (hold[0] + hold[2]) / 2, y + ISLAND)
    landing(cell, x, y)
    lines.land(cell, ibleed, x, y, METAL4)

    # RAILS
    rail(cell, 0.0, 0.0, right_edge, RAIL)
    rail(cell, 0.0, top_y, right_edge, top_y + RAIL)
    strip_tie(cell, library, "ptap1", bleed_diode.x0 - 1.0, right_edge - 1.0, RAIL / 2 - 0.5)
    for column, y in sources:
        rect(cell, METAL2, column - HALF, y, column + HALF, top_y + 0.1)
    for box in straps:
        rect(cell, METAL1, box[0], box[1], box[2], top_y + 0.1)

    # RISERS
    # Every riser stops at its own line of the jog above the rail.
    top_edge = top_y + RAIL
    jog_y = top_edge + 3.6 + 6 * GATE_PITCH
    jog = {key: jog_y + i * PITCH for i, key in enumerate(channel)}
    for key, x in risers.items():
        low = lines.bottom(key) if key in phases else lines.bottom(phase_keys[0])
        rect(cell, METAL4, x - WIRE / 2, low, x + WIRE / 2, jog[key] + LINE / 2)
        if key in phases:
            cuts(cell, VIA3, x - WIRE / 2, lines.bottom(key), x + WIRE / 2, lines.top(key))
        else:
            for shield in phase_keys[::2] + output_keys[::2]:
                cuts(cell, VIA3, x - WIRE / 2, lines.bottom(shield), x + WIRE / 2, lines.top(shield))
    draw_lo_band(cell, library, parts, lines, risers, jog, top_y, left - 1.0, pins)

    x = left + WIRE / 2
    rect(cell, METAL4, x - WIRE / 2, lines.bottom(ibleed), x + WIRE / 2, top_edge)
    cuts(cell, VIA3, x - WIRE / 2, lines.bottom(ibleed), x + WIRE / 2, lines.top(ibleed))
    lines.reach(ibleed, x - WIRE / 2)
    pins[ibleed] = (METAL4, x - WIRE / 2, top_edge - 1.0, x + WIRE / 2, top_edge)
    x = (entry[0] + entry[2]) / 2
    rect(cell, TOPMETAL1, x - 1.5, entry[3] - 2.0, x + 1.5, top_edge)
    pins[rf] = (TOPMETAL1, x - 1.5, top_edge - 2 * ISLAND, x + 1.5, top_edge)
    for net in outputs:
        x0, y0, x1, y1 = lines.box(net)
        pins[net] = (METAL3, x1 - 1.0, y0, x1, y1)
    x0, y0, x1, y1 = lines.box(ib)
    pins[ib] = (METAL3, x0, y0, x0 + 1.0, y1)
    pins[vss] = (METAL3, 0.0, 0.0, right_edge, RAIL)
    pins[vdd] = (METAL3, 0.0, top_y, right_edge, top_edge)

    lines.draw(cell)
    return cell, pins


def draw_lo_band(cell, library, parts, lines, risers, jog, top_y, x_ib, pins):
    """LO coupling, gate resistors and the gate-bias source over the mixer's upper rail."""
    vss, vdd = parts["xmgm_p"].nodes[3], parts["xmbleed_a"].nodes[3]
    bias = mos(parts["xmgb"])
    sw_bias, ib = bias.drain, bias.gate
    channel = list(risers)
    phases = channel[1::2]
    couplers = {parts[name].nodes[1]: name for name in parts if parts[name].model == "cap_cmim" and parts[name].nodes[1] in phases}
    gate_resistors = {net: name for name in parts if parts[name].model == "rppd" and sw_bias in parts[name].nodes[:2]
                      for net in parts[name].nodes[:2] if net in phases}
    y0 = top_y + RAIL

    # VSS AND IB UNDER THE BAND
    vss_y, ib_y = y0 + 0.9, y0 + 1.8
    rect(cell, METAL3, 0.0, vss_y - LINE / 2, risers[channel[0]] + WIRE / 2, vss_y + LINE / 2)
    cuts(cell, VIA3, risers[channel[0]] - WIRE / 2, vss_y - LINE / 2, risers[channel[0]] + WIRE / 2, vss_y + LINE / 2)
    rect(cell, METAL4, x_ib - WIRE / 2, lines.bottom(ib), x_ib + WIRE / 2, ib_y + WIRE / 2)
    cuts(cell, VIA3, x_ib - WIRE / 2, lines.bottom(ib), x_ib + WIRE / 2, lines.top(ib))
    lines.reach(ib, x_ib - WIRE / 2, x_ib + WIRE / 2)

    # GATE RESISTORS
    # One row of equal rppd turned a quarter, a dummy at each end, I and Q rows on the same mean
    # height. Each far head leads on Metal3 under every gate riser to the channel's far side, between
    # grounded lines, and drops onto its own riser, so that every lead has the same length and
    # crosses each other gate net once.
    order = [None] + [channel[i] for i in (1, 3, 5, 7)] + [None]
    part, body, low, high = resistor(library, parts[gate_resistors[phases[0]]])
    row_x = risers[channel[0]] - 1.5 + body[1] - high[3]
    row_ys = [y0 + 2.6 + i * GATE_PITCH for i in range(len(order))]
    end = risers[channel[-1]] + WIRE / 2
    strap = None
    for i, (phase, y) in enumerate(zip(order, row_ys)):
        name = gate_resistors[phase] if phase else None
        part, body, low, high = resistor(library, parts[name] if name else parts[gate_resistors[phases[0]]])
        origin = (row_x - body[1], y + (body[0] + body[2]) / 2)
        cell.add(gdstk.Reference(part, origin, rotation=-math.pi / 2))
        near, far = [(origin[0] + box[1], origin[1] - box[2], origin[0] + box[3], origin[1] - box[0]) for box in (low, high)]
        via(cell, 0, 1, *near)
        strap = strap or near
        if phase is None:
            via(cell, 0, 1, *far)
            rect(cell, METAL2, near[0], y - 0.15, far[2], y + 0.15)
            continue
        via(cell, 0, 2, *far)
        rect(cell, METAL3, far[0], y - LEAD / 2, end, y + LEAD / 2)
        cuts(cell, VIA3, risers[phase] - WIRE / 2, y - LEAD / 2, risers[phase] + WIRE / 2, y + LEAD / 2)
    for j in range(len(phases) + 1):
        y = row_ys[1] + (j - 0.5) * GATE_PITCH
        rect(cell, METAL3, far[0], y - LEAD / 2, end, y + LEAD / 2)
        for key in channel[::2]:
            cuts(cell, VIA3, risers[key] - WIRE / 2, y - LEAD / 2, risers[key] + WIRE / 2, y + LEAD / 2)
    bias_y = row_ys[-1] + 1.6
    rect(cell, METAL2, strap[0], row_ys[0] - 0.5, strap[2], bias_y + LINE / 2)
    cuts(cell, VIA2, strap[0], bias_y - LINE / 2, strap[2], bias_y + LINE / 2)
    rect(cell, METAL3, 1.0, bias_y - LINE / 2, strap[2], bias_y + LINE / 2)

    # JOG
    # Each line turns left at its own height and up again at the same height, so every riser keeps
    # its length and none crosses another.
    for key in channel:
        x, y = risers[key], jog[key]
        rect(cell, METAL3, x - SHIFT - WIRE / 2, y - LINE / 2, x + WIRE / 2, y + LINE / 2)
        for column in (x, x - SHIFT):
            cuts(cell, VIA3, column - WIRE / 2, y - LINE / 2, column + WIRE / 2, y + LINE / 2)

    # COUPLING CAPACITORS
    # Two by two about the risers, I on one diagonal and Q on the other. The outer risers stop under
    # the axis and feed the lower row, the inner ones over it and feed the upper row, each through a
    # Metal5 stub of the same length. The lower row sits 2 DELTA lower, so that every gate net has
    # the same length of riser and tab.
    axis_x = risers[channel[4]] - SHIFT
    side = microns(parts[couplers[phases[0]]].params["w"])
    gap = 4.75
    lower_top = jog[channel[-1]] + LINE / 2 + 1.8 + side
    axis_y = lower_top + 0.6 + EDGE + 2 * DELTA
    plates = {}
    for key in channel:
        x = risers[key] - SHIFT
        offset = round(x - axis_x)
        if key not in phases:
            rect(cell, METAL4, x - WIRE / 2, jog[key] - LINE / 2, x + WIRE / 2, axis_y + DELTA + WIRE / 2)
            cuts(cell, VIA4, x - WIRE / 2, axis_y - WIRE / 2, x + WIRE / 2, axis_y + WIRE / 2)
            continue
        upper = abs(offset) == 1
        sign = 1 if offset > 0 else -1
        stub_y = axis_y + DELTA if upper else axis_y - DELTA
        tab_x = axis_x + sign * (abs(offset) + STUB)
        rect(cell, METAL4, x - WIRE / 2, jog[key] - LINE / 2, x + WIRE / 2, stub_y + WIRE / 2)
        cuts(cell, VIA4, x - WIRE / 2, stub_y - WIRE / 2, x + WIRE / 2, stub_y + WIRE / 2)
        rect(cell, METAL5, x - sign * WIRE / 2, stub_y - WIRE / 2, tab_x, stub_y + WIRE / 2)
        mim_x = axis_x + gap + 0.6 if sign > 0 else axis_x - gap - 0.6 - side
        if upper:
            plate_edge = axis_y + EDGE
            box = mim(cell, library, parts[couplers[key]], mim_x, plate_edge + 0.6)
            rect(cell, METAL5, tab_x - WIRE / 2, stub_y - WIRE / 2, tab_x + WIRE / 2, plate_edge + 0.3)
        else:
            plate_edge = axis_y - EDGE - 2 * DELTA
            box = mim(cell, library, parts[couplers[key]], mim_x, plate_edge - 0.6 - side)
            rect(cell, METAL5, tab_x - WIRE / 2, plate_edge - 0.3, tab_x + WIRE / 2, stub_y + WIRE / 2)
        plates[key] = box

        # top plate out to its LO pin, the same length on every capacitor
        lo = parts[couplers[key]].nodes[0]
        y = (box[1] + box[3]) / 2
        inner, outer = (box[0] + 2.0, box[2] + 4.0) if sign > 0 else (box[2] - 2.0, box[0] - 4.0)
        rect(cell, TOPMETAL1, inner, y - ISLAND, outer, y + ISLAND)
        pins[lo] = (TOPMETAL1, min(outer, outer - sign * 2 * ISLAND), y - ISLAND, max(outer, outer - sign * 2 * ISLAND), y + ISLAND)

    # SHIELDS
    # Unshielded, the rows' facing plates and the stubs coupled every I net to one Q net only, by
    # 1.2 to 2.1 fF, which cost 1.2% of Q amplitude at the gates. A vss line runs on Metal5 between
    # the stub levels and on TopMetal1 between the top plates, joined at both ends, with one more on
    # Metal5 down the axis between the inner stubs. The inner risers pass the lower plates, whose
    # top plates then reached them by 0.06 to 0.08 fF, so Metal5 covers every riser along the lower
    # row and all four keep the same load.
    left, right = min(box[0] for box in plates.values()) - 0.6, max(box[2] for box in plates.values()) + 0.6
    rect(cell, METAL5, left, axis_y - WIRE / 2, right, axis_y + WIRE / 2)
    rect(cell, TOPMETAL1, left, axis_y - ISLAND, right, axis_y + ISLAND)
    for x0, x1 in ((left, left + 4.0), (right - 4.0, right)):
        via(cell, 4, 5, x0, axis_y - ISLAND, x1, axis_y + ISLAND)
    rect(cell, METAL5, axis_x - WIRE / 2, lower_top - side, axis_x + WIRE / 2, axis_y + EDGE + 0.6 + side)
    rect(cell, METAL5, axis_x - 3.5, lower_top - side, axis_x + 3.5, lower_top + 0.6)

    # GATE BIAS SOURCE
    # The resistor stands at the left end, its lower head on the rail. The capacitor's bottom plate
    # drops onto the vss line, and the copy of ib sits beside the gate resistors' bias heads.
    part, body, low, high = resistor(library, parts["xrgb"])
    x = 0.6 - body[0]
    cell.add(gdstk.Reference(part, (x, y0 + 2.6 - body[1])))
    low = (x + low[0], y0 + 2.6 - body[1] + low[1], x + low[2], y0 + 2.6 - body[1] + low[3])
    high = (x + high[0], y0 + 2.6 - body[1] + high[1], x + high[2], y0 + 2.6 - body[1] + high[3])
    supply, level = (low, high) if parts["xrgb"].nodes[0] == vdd else (high, low)
    rect(cell, METAL1, supply[0], top_y + 0.5, supply[2], supply[3])
    rect(cell, METAL1, level[0], level[1], 2.5, level[3])
    via(cell, 0, 1, 2.0, level[1], 2.5, level[3])
    rect(cell, METAL2, 2.0, bias_y - LINE / 2, 2.5, level[3])
    cuts(cell, VIA2, 2.0, bias_y - LINE / 2, 2.5, bias_y + LINE / 2)
    top = high[3]

    hold = mim(cell, library, parts["xcgb"], 4.6, bias_y + 2.0)
    tab = (hold[0] + 2.0, hold[0] + 4.0)
    rect(cell, METAL5, tab[0], vss_y - LINE / 2, tab[1], hold[1])
    via(cell, 2, 3, tab[0], vss_y - LINE / 2, tab[1], vss_y + LINE / 2)
    cuts(cell, VIA4, tab[0], vss_y - LINE / 2, tab[1], vss_y + LINE / 2)
    x, y = hold[2] + 0.6 + 0.7 + ISLAND, hold[1] + ISLAND + 1.0
    rect(cell, TOPMETAL1, (hold[0] + hold[2]) / 2, y - ISLAND, x, y + ISLAND)
    landing(cell, x, y)
    rect(cell, METAL4, x - WIRE / 2, bias_y - LINE / 2, x + WIRE / 2, y)
    cuts(cell, VIA3, x - WIRE / 2, bias_y - LINE / 2, x + WIRE / 2, bias_y + LINE / 2)
    top = max(top, hold[3] + 0.6)

    source = single(library, "nmos", bias, bias.source, bias.drain)
    source.place(cell, strap[0] - 6.0, ib_y + WIRE / 2 + 0.9).bars(cell, -1)
    column = source.columns[0] - 0.8
    y = source.gate_tap(cell, column)
    rect(cell, METAL2, column - HALF, ib_y - WIRE / 2, column + HALF, y)
    via(cell, 1, 3, column - WIRE / 2, ib_y - WIRE / 2, column + WIRE / 2, ib_y + WIRE / 2)
    rect(cell, METAL4, column - WIRE / 2, ib_y - WIRE / 2, x_ib + WIRE / 2, ib_y + WIRE / 2)
    for column, net in zip(source.columns, source.strips):
        if net == vss:
            rect(cell, METAL2, column - HALF, vss_y - LINE / 2, column + HALF, source.leave(cell, column, -1) + 0.9)
            cuts(cell, VIA2, column - HALF, vss_y - LINE / 2, column + HALF, vss_y + LINE / 2)
        else:
            rect(cell, METAL2, column - HALF, source.leave(cell, column, +1) - 0.9, column + HALF, bias_y + LINE / 2)
            cuts(cell, VIA2, column - HALF, bias_y - LINE / 2, column + HALF, bias_y + LINE / 2)
    metal = strip_tie(cell, library, "ptap1", source.x1 + 1.0, source.x1 + 3.0, source.y0)
    rect(cell, METAL1, source.x1 + 1.5, vss_y - LINE / 2, source.x1 + 2.5, metal[1])
    via(cell, 0, 2, source.x1 + 1.5, vss_y - LINE / 2, source.x1 + 2.5, vss_y + LINE / 2)
    return max(top, max(box[3] for box in plates.values()) + 0.6)


# POLYPHASE UNITS
PHASES = "abcd"


def polyphase_units():
    """{(kind, stage, phase): [(w, l), ...]} for every rsil segment and cmim unit of circuits/polyphase.sp."""
    units = {}
    for name, instance in read_subckt(ROOT / "circuits" / "polyphase.sp", "polyphase").items():
        match = re.fullmatch(r"x([rc])([123])([abcd])\d+", name)
        if match is None or instance.model != {"r": "rsil", "c": "cap_cmim"}[match[1]]:
            sys.exit(f"layout: polyphase.sp instance not drawn: {name} {instance.model}")
        units.setdefault((match[1], int(match[2]), match[3]), []).append((instance.params["w"], instance.params["l"]))
    for kind in "rc":
        for stage in (1, 2, 3):
            for phase in PHASES:
                if (kind, stage, phase) not in units:
                    sys.exit(f"layout: polyphase.sp has no element {kind}{stage}{phase}")
    return units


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
# Every wire of a phase node runs between vss shields: on the Metal3 buses, in the Metal4 channels
# beside the capacitor rows and on the Metal2 tracks beside the resistor rows. Unshielded, the
# neighbouring phases coupled by up to 27 fF in a pattern with no fourfold symmetry, which
# limited the filter alone to 44 dB of sequence rejection.
BUS = ("vss", "a", "vss", "b", "vss", "c", "vss", "d", "vss")   # Metal3 lines of one node
BUS_SLOT = 1.0
BUS_WIDTH = 0.3
SEGMENT_PITCH = 0.86   # rsil EXTBlocks abut
TRACK_SLOT = 0.55      # Metal2 tracks and shields beside the resistor row
TRACK_WIDTH = 0.2
SHIELD_WIDTH = 0.2
LINE_SLOT = 0.8        # Metal4 lines and shields beside the capacitor rows
LINE_WIDTH = 0.2
UNIT_PITCH = 14.2      # cmim units, Metal5 plates 0.63 apart, over the 0.6 um of M5.f beside plates over 10 um
STRAP = 1.64           # TopMetal1 minimum width
BOTTOM_TRACKS = "badc" # from the row outward; with the top order every phase crosses as many tracks
TOP_TRACKS = "abcd"


def bus_x(x0, net):
    """Centre of the bus line of a phase, or of every vss line."""
    slots = [i for i, name in enumerate(BUS) if name == net]
    centres = [x0 + BUS_SLOT / 2 + BUS_SLOT * i for i in slots]
    return centres if net == "vss" else centres[0]


def bus_tap(cell, layer, x0, net, y, width):
    """A horizontal wire on layer crossing the whole bus at x0, joined to the line or lines of its net."""
    level = METALS.index(layer)
    hline(cell, layer, x0, x0 + len(BUS) * BUS_SLOT, y, width)
    for x in bus_x(x0, net) if net == "vss" else [bus_x(x0, net)]:
        box = (x - BUS_WIDTH / 2, y - width / 2, x + BUS_WIDTH / 2, y + width / 2)
        via(cell, min(level, 2), max(level, 2), *box)


def shield(cell, layer, x0, x1, y):
    """A vss wire from the bus at x0 to the far side of the bus at x1."""
    bus_tap(cell, layer, x0, "vss", y, SHIELD_WIDTH)
    bus_tap(cell, layer, x1, "vss", y, SHIELD_WIDTH)
    hline(cell, layer, x0, x1, y, SHIELD_WIDTH)


def resistor_row(units, stage):
    """Segment order along the row: the phases interleaved A B C D, D C B A, ..., a dummy at each end."""
    counts = {phase: len(units["r", stage, phase]) for phase in PHASES}
    order = []
    for round_ in range(max(counts.values())):
        sequence = PHASES if round_ % 2 == 0 else PHASES[::-1]
        order += [phase for phase in sequence if counts[phase] > round_]
    return [None] + order + [None]


def draw_resistors(library, cell, units, stage, x_left, x_right, y0, y1, left_bus, right_bus):
    """One stage's four rsil chains, bodies from y0 up to at most y1; returns the top edge of its tracks."""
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

    # slot 0 of each side is a shield, then track, shield, track ...
    def slot(end, i):
        return y0 - 0.75 - TRACK_SLOT * i if end == "bottom" else y1 + 0.75 + TRACK_SLOT * i
    track_y = {("bottom", phase): slot("bottom", 2 * BOTTOM_TRACKS.index(phase) + 1) for phase in PHASES}
    track_y |= {("top", phase): slot("top", 2 * TOP_TRACKS.index(phase) + 1) for phase in PHASES}
    for end in ("bottom", "top"):
        for i in range(0, 9, 2):
            shield(cell, METAL2, left_bus, right_bus, slot(end, i))

    def stub(i, end, y):
        x = centres[i]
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
            stub(i, "bottom", track_y["bottom", phase])
            stub(i, "top", track_y["top", phase])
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
        piece(exit_end, phase, reach, right_bus + len(BUS) * BUS_SLOT)
        bus_tap(cell, METAL2, right_bus, phase, track_y[exit_end, phase], TRACK_WIDTH)
        for end, spans in pieces.items():
            for xa, xb in spans:
                piece(end, phase, xa, xb)

    # dummies: both heads onto the nearest shields
    for i in (0, len(row) - 1):
        stub(i, "bottom", slot("bottom", 0))
        stub(i, "top", slot("top", 0))
    return slot("top", 8) + SHIELD_WIDTH / 2


def draw_capacitors(library, cell, units, stage, x_left, y0, left_bus, right_bus):
    """One stage's cmim units, rows A B C D over D C B A in pairs; returns the top edge.

    Rows and channels sit at the same heights in every stage, so that the wires of neighbouring
    stages meet on the buses at their own heights.
    """
    capacitors = [sizes for (kind, _, _), sizes in units.items() if kind == "c"]
    count = max(len(sizes) for sizes in capacitors)
    plate = max(microns(w) for sizes in capacitors for w, l in sizes) + 1.2   # Metal5 plate
    sizes = {phase: iter(units["c", stage, phase]) for phase in PHASES}
    y = y0
    for pair in range(0, count, 2):
        # channel slots from the row outward: shield, line, shield, line ...
        lower_slots = [y + 0.5 + LINE_SLOT * (8 - i) for i in range(9)]
        lower_y = lower_slots[0] + 0.5
        # TopMetal1 straps land on the middle lines 1.64 um clear of the other row's top plates
        middle_slots = [lower_y + plate + 1.4 + LINE_SLOT * (i - 1) for i in range(9)]
        upper_y = lower_y + plate + 2.8 + 6 * LINE_SLOT
        upper_slots = [upper_y + plate + 0.5 + LINE_SLOT * i for i in range(9)]
        y = upper_slots[-1] + 0.5
        for slots in (lower_slots, middle_slots, upper_slots):
            for i in range(0, 9, 2):
                shield(cell, METAL4, left_bus, right_bus, slots[i])

        middle_reach = {}
        for r, row_y in ((pair, upper_y), (pair + 1, lower_y)):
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
                    line = upper_slots[2 * column + 1]
                    rect(cell, METAL5, centre - 0.3, uy + side + 0.5, centre + 0.3, line + LINE_WIDTH / 2)
                else:
                    line = lower_slots[2 * column + 1]
                    rect(cell, METAL5, centre - 0.3, line - LINE_WIDTH / 2, centre + 0.3, uy - 0.5)
                via(cell, 3, 4, centre - 0.3, line - LINE_WIDTH / 2, centre + 0.3, line + LINE_WIDTH / 2)
                hline(cell, METAL4, centre - 0.3, right_bus, line, LINE_WIDTH)
                bus_tap(cell, METAL4, right_bus, out, line, LINE_WIDTH)

                # top plate into the channel between the rows, then left to the previous node
                source = phase
                line = middle_slots[2 * (3 - PHASES.index(source)) + 1]
                strap_x = ux + 0.8 if upper else ux + side - 0.8 - STRAP
                if upper:
                    rect(cell, TOPMETAL1, strap_x, line - STRAP / 2, strap_x + STRAP, uy + 1.0)
                else:
                    rect(cell, TOPMETAL1, strap_x, uy + side - 1.0, strap_x + STRAP, line + STRAP / 2)
                via(cell, 4, 5, strap_x, line - STRAP / 2, strap_x + STRAP, line + STRAP / 2)
                via(cell, 3, 4, strap_x, line - LINE_WIDTH / 2, strap_x + STRAP, line + LINE_WIDTH / 2)
                middle_reach[source] = max(middle_reach.get(source, 0), strap_x + STRAP)
        for source, reach in middle_reach.items():
            line = middle_slots[2 * (3 - PHASES.index(source)) + 1]
            hline(cell, METAL4, left_bus + len(BUS) * BUS_SLOT, reach, line, LINE_WIDTH)
            bus_tap(cell, METAL4, left_bus, source, line, LINE_WIDTH)
    return y


def draw_polyphase(library):
    cell = gdstk.Cell("polyphase")
    library.add(cell)
    units = polyphase_units()

    # stage blocks between the four node buses, capacitors below the resistors
    bus_width = len(BUS) * BUS_SLOT
    block = 4 * UNIT_PITCH
    buses = [0.0]
    for stage in (1, 2, 3):
        buses.append(buses[-1] + bus_width + 1.0 + block + 1.0)
    capacitor_top = max(draw_capacitors(library, cell, units, stage, buses[stage - 1] + bus_width + 1.0, 0.0,
                                        buses[stage - 1], buses[stage]) for stage in (1, 2, 3))
    resistor_y = capacitor_top + 0.75 + 8 * TRACK_SLOT + 0.5
    longest = max(microns(l) for (kind, _, _), sizes in units.items() if kind == "r" for w, l in sizes)
    track_top = max(draw_resistors(library, cell, units, stage, buses[stage - 1] + bus_width + 1.0,
                                   buses[stage - 1] + bus_width + 1.0 + block, resistor_y, resistor_y + longest,
                                   buses[stage - 1], buses[stage])
                    for stage in (1, 2, 3))

    # vss rail with substrate taps along the top
    rail_y = track_top + 0.6
    width = buses[3] + bus_width
    vss = (METAL2, 0.0, rail_y, width, rail_y + 1.2)
    via(cell, 0, 1, *vss[1:])
    tap = device(library, "ptap1", w="1u", l="1u")
    for x in range(2, int(width) - 2, 10):
        cell.add(gdstk.Reference(tap, (x, rail_y + 0.1)))

    # node buses, the vss lines up into the rail
    pins = {"vss": vss}
    for node, bus in enumerate(buses):
        for x in bus_x(bus, "vss"):
            via(cell, 1, 2, x - BUS_WIDTH / 2, rail_y + 0.1, x + BUS_WIDTH / 2, rail_y + 1.1)
            rect(cell, METAL3, x - BUS_WIDTH / 2, 0.2, x + BUS_WIDTH / 2, rail_y + 1.1)
        for phase in PHASES:
            x = bus_x(bus, phase)
            box = (METAL3, x - BUS_WIDTH / 2, 0.0, x + BUS_WIDTH / 2, rail_y - 0.4)
            rect(cell, *box)
            if node in (0, 3):
                pins[phase if node == 0 else "o" + phase] = box
    return cell, pins


# DECOUPLING
CORE_NETLIST = ROOT / "circuits" / "core.sp"
DECAP_ROWS = 2


def draw_decoupling(library):
    """(cell, pins): the mixer's supply decoupling, pins as {net: (metal layer, x0, y0, x1, y1)}."""
    parts = read_subckt(CORE_NETLIST, "core")
    cell = gdstk.Cell("decoupling")
    library.add(cell)
    unit, damp, direct = parts["xmdamp"], parts["xrdamp"], parts["xmdec"]
    vss, gate = unit.nodes[0], unit.nodes[1]
    vdd = next(net for net in damp.nodes[:2] if net != gate)
    left = 3.0
    right, rails, bars = decap_rows(cell, library, unit, DECAP_ROWS, left)

    # DIRECT CAPACITORS
    # cmim units over the MOS rows, bottom plates on one Metal5 plane tied down to the rails at the
    # left end, top plates joined on TopMetal1.
    side = microns(direct.params["w"])
    units = int(direct.params.get("m", "1"))
    columns = 2
    step = side + 1.8
    grid_y = (rails[-1] + 1.0 - (units // columns) * step) / 2 + 0.9
    top_plates = []
    for i in range(units):
        column, row = i % columns, i // columns
        top_plates.append(mim(cell, library, direct, left - 2.4 + 0.6 + column * step, grid_y + row * step))
    plane = (0.0, 0.0, max(box[2] for box in top_plates) + 0.6, rails[-1] + 1.0)
    rect(cell, METAL5, *plane)
    spine = (plane[2] - 3.6, top_plates[0][1], plane[2] - 0.65, top_plates[-1][3])
    rect(cell, TOPMETAL1, *spine)
    for box in top_plates[::columns]:
        middle = (box[1] + box[3]) / 2
        rect(cell, TOPMETAL1, box[2] - 2.0, middle - 3.0, box[2] + 4.0, middle + 3.0)

    # DAMPING RESISTOR
    # Beside the gate column, its lower head on the gates and its upper head on the TopMetal1 spine.
    resistor_part = device(library, "rsil", w=size(microns(damp.params["w"])), l=size(microns(damp.params["l"])))
    heads = boxes(resistor_part, METAL1)
    low, high = heads[0], heads[-1]
    x = right + 3.0
    y = spine[3] - 3.0 - high[3]
    cell.add(gdstk.Reference(resistor_part, (x, y)))
    pad = (x + low[0], y + low[1] - 0.6, x + low[2], y + low[3])
    rect(cell, METAL1, *pad)
    via(cell, 0, 2, pad[0], pad[1], pad[0] + 2.0, pad[3])
    rect(cell, METAL3, right + 1.0, pad[1], pad[0] + 2.0, pad[3])
    supply = (x + high[0], y + high[1], x + high[2], y + high[1] + 0.9)
    via(cell, 0, 3, *supply)
    for middle in (supply[0] + 2.0, (supply[0] + supply[2]) / 2, supply[2] - 2.0):
        landing(cell, middle, (supply[1] + supply[3]) / 2)
    middle = (supply[1] + supply[3]) / 2
    rect(cell, TOPMETAL1, spine[0], middle - ISLAND, supply[2], middle + ISLAND)
    return cell, {vdd: (TOPMETAL1, *spine), vss: (METAL5, *plane)}


# CORE
FILTER_INPUTS = {"l1": ("i_p", "q_p", "i_n", "q_n"), "l2": ("i_p", "q_n", "i_n", "q_p")}   # onto a, b, c, d
FILTER_PORTS = {"l1": ("if1_p", "if1_n"), "l2": ("if2_p", "if2_n")}                        # oa, oc
CORE_NAMES = {"ib": "ib_mix", "ibleed": "ib_bleed"}
JOG = 0.5         # each filter's feed sits this far to its own side of the bus line, so L1 and L2 feeds pass
PORT_REACH = 9.0  # port line past the vss spine


def draw_core(library):
    cell = gdstk.Cell("core")
    library.add(cell)
    mixer, mixer_pins = draw_mixer(library)
    polyphase, filter_pins = draw_polyphase(library)
    if_load, load_pins = draw_if_load(library)

    # mixer with its right edge at x = 0 and the axis of its four outputs at y = 0
    outputs = ("i_p", "i_n", "q_p", "q_n")
    axis = sum(mixer_pins[net][2] + mixer_pins[net][4] for net in outputs) / 8
    to_core = place(cell, mixer, -mixer.bounding_box()[1][0], -axis)
    pins = {CORE_NAMES.get(net, net): (layer, *moved(to_core, box))
            for net, (layer, *box) in mixer_pins.items() if net not in outputs}
    lines = {net: moved(to_core, mixer_pins[net][1:]) for net in outputs}
    mixer_left = -mixer.bounding_box()[1][0]

    # filters above and below the axis, L2 the mirror image of L1
    reach = max(max(abs(box[1]), abs(box[3])) for box in lines.values())
    filter_x, filter_y = 3.0, reach + 2.5
    (left, bottom), (right, top) = polyphase.bounding_box()
    filters = {"l1": place(cell, polyphase, filter_x, filter_y),
               "l2": place(cell, polyphase, filter_x, -filter_y, mirror=True)}

    # CROSSING BLOCK
    # Every output runs to the far side of the block, and each filter's feed drops from its bus line to the
    # output's line, so every phase crosses each other phase twice and all wires have the same length.
    far = filter_x + max(filter_pins[phase][3] for phase in PHASES) + JOG + 0.5
    for net, (x0, y0, x1, y1) in lines.items():
        layer = METALS.index(mixer_pins[net][0])
        y = (y0 + y1) / 2
        rect(cell, METALS[layer], x1 - 0.2, y - 0.2, x1 + 0.6, y + 0.2)
        via(cell, min(layer, 1), max(layer, 1), x1 + 0.2, y - 0.2, x1 + 0.6, y + 0.2)
        hline(cell, METAL2, x1 + 0.2, far, y, 0.4)
    for name, side in (("l1", -1), ("l2", 1)):
        to_filter = filters[name]
        for phase, net in zip(PHASES, FILTER_INPUTS[name]):
            _, x0, y0, x1, y1 = filter_pins[phase]
            bus_x0, bus_end = to_filter((x0 + x1) / 2, y0)
            x = bus_x0 + side * JOG
            y = (lines[net][1] + lines[net][3]) / 2
            knee = bus_end - 1.0 if bus_end > 0 else bus_end + 1.0
            vline(cell, METAL3, bus_x0, knee, bus_end, x1 - x0)
            hline(cell, METAL3, min(x, bus_x0) - 0.15, max(x, bus_x0) + 0.15, knee, 0.3)
            vline(cell, METAL3, x, y, knee, 0.3)
            via(cell, 1, 2, x - 0.15, y - 0.2, x + 0.15, y + 0.2)

    # OUTPUTS AND DUMMY LOADS
    # Drawn once in the filter's own coordinates and copied to both filters. The filter's own wires
    # cross the output bus at every height inside it, so the outputs leave from the bus ends: a and b
    # below the filter, c and d above it, between shields. b and d rise to the if_load's pins. The
    # ports a and c run on past the vss spine to the core's edge, a length that gives them the
    # wiring capacitance that the if_load's own wiring adds to b and d.
    outputs_cell = gdstk.Cell("outputs")
    load_x = right + 3.0
    spine = load_x + if_load.bounding_box()[1][0] + 1.5
    edge = spine + 1.2 + PORT_REACH
    load_y = (bottom + top) / 2 - sum(if_load.bounding_box()[i][1] for i in (0, 1)) / 2
    output_lines = {"b": bottom - 2 * LINE_SLOT, "a": bottom - 4 * LINE_SLOT,
                    "d": top + 2 * LINE_SLOT, "c": top + 4 * LINE_SLOT}
    shields = [bottom - LINE_SLOT, bottom - 3 * LINE_SLOT, bottom - 5 * LINE_SLOT,
               top + LINE_SLOT, top + 3 * LINE_SLOT, top + 5 * LINE_SLOT]
    end = load_x + 1.5
    bus = filter_pins["oa"][1] + BUS_WIDTH / 2 - BUS_SLOT / 2 - BUS_SLOT * BUS.index("a")
    for x in [bus_x(bus, phase) for phase in PHASES] + bus_x(bus, "vss"):
        rect(outputs_cell, METAL3, x - BUS_WIDTH / 2, min(shields) - 0.3, x + BUS_WIDTH / 2, max(shields) + 0.3)
    for phase, y in output_lines.items():
        bus_tap(outputs_cell, METAL4, bus, phase, y, LINE_WIDTH)
        hline(outputs_cell, METAL4, bus, end if phase in "bd" else edge, y, LINE_WIDTH)
    for y in shields:
        bus_tap(outputs_cell, METAL4, bus, "vss", y, SHIELD_WIDTH)
        hline(outputs_cell, METAL4, bus, edge, y, SHIELD_WIDTH)
    for phase, pin in (("b", "p"), ("d", "n")):
        _, x0, y0, x1, y1 = load_pins[pin]
        x = load_x + (x0 + x1) / 2
        y = load_y + (y0 + y1) / 2
        line = output_lines[phase]
        vline(outputs_cell, METAL3, x, min(y, line) - 0.15, max(y, line) + 0.15, 0.3)
        via(outputs_cell, 2, 3, x - 0.15, line - 0.15, x + 0.15, line + 0.15)
        via(outputs_cell, 1, 2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # vss: the filter rail and the load's vss line out to a spine that joins both filters
    _, _, rail_bottom, rail_right, rail_top = filter_pins["vss"]
    rect(outputs_cell, METAL2, rail_right - 0.5, rail_bottom, spine + 1.2, rail_top)
    _, vss_x0, vss_y0, vss_x1, vss_y1 = load_pins["vss"]
    middle = load_y + (vss_y0 + vss_y1) / 2
    rect(outputs_cell, METAL2, load_x + vss_x0, middle - 0.6, spine + 1.2, middle + 0.6)

    for name, to_filter in filters.items():
        mirror = name == "l2"
        place(cell, if_load, *to_filter(load_x, load_y), mirror=mirror)
        for polygon in outputs_cell.polygons:
            polygon = polygon.copy()
            if mirror:
                polygon.mirror((0, 0), (1, 0))
            polygon.translate(filter_x, to_filter(0, 0)[1])
            cell.add(polygon)
        for phase, port in zip("ac", FILTER_PORTS[name]):
            y = output_lines[phase]
            pins[port] = (METAL4, *moved(to_filter, (edge - 2.0, y - LINE_WIDTH / 2, edge, y + LINE_WIDTH / 2)))
    pins["vss"] = (METAL2, *moved(filters["l1"], filter_pins["vss"][1:]))

    # the mixer's vss rail down the gap beside the L2 filter to that filter's rail
    layer = METALS.index(mixer_pins["vss"][0])
    _, mixer_y0, mixer_x1, mixer_y1 = moved(to_core, mixer_pins["vss"][1:])
    rail_x0, rail_y0, _, rail_y1 = moved(filters["l2"], filter_pins["vss"][1:])
    rect(cell, METALS[layer], mixer_x1 - 0.5, mixer_y0, 1.6, mixer_y1)
    vline(cell, METALS[layer], 1.1, rail_y0, mixer_y1, 1.0)
    via(cell, min(layer, 1), max(layer, 1), 0.6, rail_y0, 1.6, rail_y1)
    rect(cell, METAL2, 0.6, rail_y0, rail_x0 + 0.5, rail_y1)
    rect(cell, METAL2, filter_x + spine, rail_y0, filter_x + spine + 1.2, pins["vss"][4])

    # DECOUPLING
    # Left of the mixer, joined to the mixer's rails at their left ends: vdd on TopMetal1, vss on Metal5.
    decoupling, supply_pins = draw_decoupling(library)
    (block_left, block_bottom), (block_right, _) = decoupling.bounding_box()
    to_block = place(cell, decoupling, mixer_left - 6.0 - block_right, -filter_y - top - block_bottom)
    _, vdd_x0, vdd_y0, _, vdd_y1 = pins["vdd"]
    x, y = vdd_x0 + 1.0, (vdd_y0 + vdd_y1) / 2
    landing(cell, x, y)
    cuts(cell, VIA3, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    spine = moved(to_block, supply_pins["vdd"][1:])
    rect(cell, TOPMETAL1, spine[0], y - ISLAND, x, y + ISLAND)
    vss_x0, vss_y0, _, vss_y1 = moved(to_core, mixer_pins["vss"][1:])
    plane = moved(to_block, supply_pins["vss"][1:])
    via(cell, 2, 4, vss_x0 + 0.2, vss_y0 + 0.3, vss_x0 + 1.8, vss_y1 - 0.3)
    rect(cell, METAL5, plane[2] - 1.0, vss_y0 + 0.3, vss_x0 + 1.8, vss_y1 - 0.3)

    for net, (layer, *box) in pins.items():
        rect(cell, layer, *box)
    return cell, pins


CELLS = {"core": draw_core, "mixer": draw_mixer, "polyphase": draw_polyphase, "if_load": draw_if_load,
         "decoupling": draw_decoupling}


if __name__ == "__main__":
    sys.exit(write(CELLS, "python3 layout/core.py", "core"))
