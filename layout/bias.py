"""Draws the bias block into build/gds/bias.gds.

python3 layout/bias.py [--out build/gds/bias.gds]
"""

import sys

import gdstk

from kit import (
    HALF, ISLAND, Island, LINE, Lines, METAL1, METAL2, METAL4, METAL5, NWELL, PITCH, ROOT, TOPMETAL1,
    VIA3, VIA4, WIRE, boxes, cuts, device, landing, matched_row, microns, mim, mos, read_subckt, rect,
    single, size, strip_tie, via, write
)

NETLIST = ROOT / "circuits" / "bias.sp"
GAP = 1.0         # between islands of a row
CLEAR = 1.2       # from a band's outer line to the rows beside it
BUS = 1.0         # Metal4 bus pitch, right of the rows
TIE = 2.0         # a row's top tie and its gap
OUTPUT_ORDER = ["xmp_diode", "xmp_mirror", "xmp_lna", "xmp_mix", "xmp_lo", "xmp_replica"]
PORTS = ["vdd", "vss", "pd", "ib_lna", "ib_mix", "ib_bleed", "ib_lo"]


def stop(message):
    sys.exit(f"layout/bias.py: {message}")


def transistor(parts, name):
    """The instance's sizes, stopping on a finger that the kit's PCell cannot contact."""
    device_ = mos(parts[name])
    if device_.finger < 0.3 or abs(device_.finger * 100 - round(device_.finger * 100)) > 1e-6:
        stop(f"{name}: the kit's PCell draws no plain contact on a {device_.finger} um finger "
             "(under 0.3 um or off the 10 nm grid)")
    return device_


def same_size(devices, what):
    if len({(device.finger, device.length) for device in devices}) != 1:
        stop(f"{what} must share one finger width and length")


class Row:
    """Islands and resistors side by side, gate bars below. Supply strips and gates drop to the band
    under the row, every other strip rises to the band over it."""

    def __init__(self, kind, supply):
        self.kind, self.supply = kind, supply
        self.islands, self.resistors, self.well = [], [], []

    def groups(self):
        return [(self.islands, self.supply), (self.well, "vdd")]

    def down(self):
        nets = set()
        for islands, supply in self.groups():
            nets |= {supply} if islands else set()
            for island in islands:
                nets |= {gate for gate in island.gates if gate != supply}
        for chain in self.resistors:
            nets |= set(chain.terminals())
        return nets | {self.supply}

    def up(self):
        nets = set()
        for islands, supply in self.groups():
            for island in islands:
                nets |= {net for net in island.strips if net != supply and net not in island.gates}
        return nets


class Chain:
    """Resistor segments in series, turned at alternate heads, with shorted dummies at both ends."""

    def __init__(self, library, parts, names, dummies=True):
        self.names, self.parts = names, parts
        sizes = {(parts[name].model, parts[name].params["w"], parts[name].params["l"]) for name in names}
        if len(sizes) != 1:
            stop(f"the segments of {names[0]} must be equal")
        model, width, length = sizes.pop()
        self.part = device(library, model, w=size(microns(width)), l=size(microns(length)))
        heads = boxes(self.part, METAL1)
        self.low, self.high = heads[0], heads[-1]
        self.body = (self.low[0], self.high[2])
        self.pitch = self.body[1] - self.body[0] + 1.2
        self.dummies = dummies
        nodes = [parts[name].nodes[:2] for name in names]
        for (_, end), (start, _) in zip(nodes, nodes[1:]):
            if end != start:
                stop(f"{names[0]} is not one chain")
        self.ends = (nodes[0][0], nodes[-1][1])

    def terminals(self):
        return list(self.ends) + (["vss"] if self.dummies else [])

    @property
    def width(self):
        return (len(self.names) + 2 * self.dummies) * self.pitch

    def place(self, cell, lines, x, y, band):
        """Bottom heads at y; every end and dummy drops to the band's lines."""
        slots = [None] * self.dummies + self.names + [None] * self.dummies
        for i, name in enumerate(slots):
            left = x + i * self.pitch
            origin = (left - self.low[0], y - self.low[1])
            cell.add(gdstk.Reference(self.part, origin))
            low = (origin[0] + self.low[0], origin[1] + self.low[1], origin[0] + self.low[2], origin[1] + self.low[3])
            high = (origin[0] + self.high[0], origin[1] + self.high[1], origin[0] + self.high[2], origin[1] + self.high[3])
            if name is None:
                via(cell, 0, 1, *low)
                via(cell, 0, 1, *high)
                middle = (low[0] + low[2]) / 2
                rect(cell, METAL2, middle - HALF, low[1], middle + HALF, high[3])
                lines.land(cell, ("vss", band, "down"), middle, low[1])
                continue
            k = self.names.index(name)
            # series turns: odd joints at the top heads, even ones at the bottom
            if k + 1 < len(self.names):
                y0, y1 = (high[1], high[3]) if k % 2 == 0 else (low[1], low[3])
                rect(cell, METAL1, low[0], y0, low[2] + self.pitch, y1)
            if k == 0:
                self.drop(cell, lines, low, band, self.ends[0])
            if k == len(self.names) - 1:
                if len(self.names) % 2 == 0:
                    self.drop(cell, lines, low, band, self.ends[1])
                else:
                    self.drop_high(cell, lines, high, low, band, self.ends[1])

    def drop(self, cell, lines, head, band, net):
        x = head[0] + HALF + 0.02
        via(cell, 0, 1, x - HALF, head[1], x + HALF, head[3])
        lines.land(cell, (net, band, "down"), x, head[1])

    def drop_high(self, cell, lines, head, low, band, net):
        """An upper head drops past its own body, on the other side from the lower head's via."""
        if head[2] - head[0] < 4 * HALF + 0.25:
            stop(f"{self.names[-1]} is too narrow to drop both heads beside each other")
        x = head[2] - HALF - 0.02
        via(cell, 0, 1, x - HALF, head[1], x + HALF, head[3])
        rect(cell, METAL2, x - HALF, low[1], x + HALF, head[3])
        lines.land(cell, (net, band, "down"), x, low[1])


def one_resistor(library, parts, name):
    return Chain(library, parts, [name], dummies=False)


def draw_bias(library):
    parts = read_subckt(NETLIST, "bias")
    cell = library.new_cell("bias")
    lines = Lines()
    vss, vdd = "vss", "vdd"
    for name, instance in parts.items():
        if instance.model.startswith("sg13_lv_nmos") and instance.nodes[3] != vss:
            stop(f"{name} must have its bulk on vss")
        if instance.model.startswith("sg13_lv_pmos") and instance.nodes[3] != vdd:
            stop(f"{name} must have its bulk on vdd")

    # SMALL NMOS AND RESISTORS
    small_n = Row("nmos", vss)
    for name in ("xmlo_unit", "xmlo_sense", "xmsense", "xmstart", "xmsense_off", "xmoff_gate_n", "xmoff_lna",
                 "xmoff_mix", "xmoff_lo", "xmoff_mirror_n", "xmpd_inv_n"):
        device_ = transistor(parts, name)
        small_n.islands.append(single(library, "nmos", device_, device_.source, device_.drain))
    reference = [name for name in parts if name.startswith("xr_ref_sil")]
    replica = [name for name in parts if name.startswith("xrlo_replica")]
    small_n.resistors = [one_resistor(library, parts, "xr_ref"), Chain(library, parts, sorted(reference)),
                         Chain(library, parts, sorted(replica)), one_resistor(library, parts, "xr_cascode")]

    # BETA MULTIPLIER
    # The diode sits between two halves of the units, a shorted dummy island at each end.
    beta = Row("nmos", vss)
    diode = transistor(parts, "xmn_diode")
    units = [transistor(parts, f"xmn_unit{i}") for i in range(1, 5)]
    same_size([diode] + units, "the beta multiplier's diode and units")
    if len({(unit.drain, unit.gate, unit.source) for unit in units}) != 1:
        stop("the beta multiplier's units must be parallel")
    half = sum(unit.count for unit in units) // 2
    if half % 2:
        stop("each half of the units needs an even finger count")
    unit = units[0]
    halves = [Island(library, "nmos", unit.finger, unit.length, [unit.gate] * half,
                     [unit.source if i % 2 == 0 else unit.drain for i in range(half + 1)]) for _ in range(2)]
    dummy = [Island(library, "nmos", unit.finger, unit.length, [vss] * 2, [vss] * 3) for _ in range(2)]
    beta.islands = [dummy[0], halves[0], single(library, "nmos", diode, diode.source, diode.drain), halves[1], dummy[1]]

    # BLEED SINK
    # The cascodes stand at the end of the beta multiplier's row.
    bleed = Row("nmos", vss)
    sinks = [transistor(parts, name) for name in ("xmn_bleed", "xmn_replica")]
    if sinks[0][3:] != sinks[1][3:] or sinks[0].count % 2 or sinks[0].source != vss or sinks[1].source != vss:
        stop("the bleed sink and its replica need equal sizes, an even finger count and their sources on vss")
    bleed.islands.append(matched_row(library, "nmos", sinks, vss))
    cascodes = [transistor(parts, name) for name in ("xmn_replica_cascode", "xmn_bleed_cascode")]
    same_size(cascodes, "the bleed cascodes")
    for cascode in cascodes:
        beta.islands.append(single(library, "nmos", cascode, cascode.source, cascode.drain))

    # PMOS OUTPUTS
    # Two equal rows of drain-sharing finger pairs in the order ABCDEF FEDCBA, so that every copy has
    # its centroid at the middle of each row. A shorted dummy finger ends each row.
    outputs = [transistor(parts, name) for name in OUTPUT_ORDER]
    same_size(outputs, "the PMOS outputs")
    if len({device_.count for device_ in outputs}) != 1 or outputs[0].count % 8:
        stop("the PMOS outputs need equal finger counts that are a multiple of eight")
    if any(device_.source != vdd or device_.gate != outputs[0].gate for device_ in outputs):
        stop("the PMOS outputs must share their gate and have their sources on vdd")
    blocks = outputs[0].count // 8
    output_rows = []
    for _ in range(2):
        gates, strips = [vdd], [vdd, vdd]
        for device_ in (outputs + outputs[::-1]) * blocks:
            gates += [device_.gate] * 2
            strips += [device_.drain, vdd]
        gates.append(vdd)
        strips.append(vdd)
        row = Row("pmos", vdd)
        row.islands.append(Island(library, "pmos", outputs[0].finger, outputs[0].length, gates, strips))
        output_rows.append(row)

    # SMALL PMOS
    # The LO loop's pair ends the lower output row. The start-up and power-down devices stand in a
    # well of their own after the resistors, where the small NMOS row has room to spare, because the
    # 20 um pull-up would otherwise make the upper output row the widest.
    loop_names = ("xmlo_diode", "xmlo_replica")
    loop = [transistor(parts, name) for name in loop_names]
    same_size(loop, "the LO loop's PMOS pair")
    for name in loop_names:
        device_ = transistor(parts, name)
        output_rows[0].islands.append(single(library, "pmos", device_, device_.source, device_.drain))
    for name in ("xmpullup", "xmpd_inv_p", "xmoff_gate_p", "xmoff_bleed"):
        device_ = transistor(parts, name)
        small_n.well.append(single(library, "pmos", device_, device_.source, device_.drain))

    rows = [small_n, beta, bleed] + output_rows

    # BANDS
    # Band k lies under row k: the nets rising from row k - 1 take its lower lines and the nets
    # dropping from row k its upper lines, so no riser from below meets one from above.
    y = 0.0
    row_y = []
    for k in range(len(rows) + 1):
        rising = sorted(rows[k - 1].up()) if k else []
        dropping = sorted(rows[k].down()) if k < len(rows) else []
        y += CLEAR if k else 0.6
        for key in [(net, k, "up") for net in rising] + [(net, k, "down") for net in dropping]:
            lines.add(key, y + LINE / 2)
            y += PITCH
        y += CLEAR - PITCH + LINE
        if k < len(rows):
            row_y.append(y + 0.53)
            top = max([island.height + TIE for island in rows[k].islands + rows[k].well] +
                      [chain.high[3] - chain.low[1] for chain in rows[k].resistors])
            y = row_y[-1] + top

    # ROWS
    right = 0.0
    for k, row in enumerate(rows):
        y = row_y[k]
        tie = "ptap1" if row.kind == "nmos" else "ntap1"
        x = 0.5
        for island in row.islands:
            island.place(cell, x, y).bars(cell, -1)
            wire(cell, lines, island, row.supply, k)
            x = island.x1 + GAP

        # The tie runs along the top of the row, so that no diffusion is over 20 um from it.
        tie_y = y + max(island.height for island in row.islands) + TIE - 1.0
        metal = strip_tie(cell, library, tie, 0.5, row.islands[-1].x1, tie_y)
        tie_down(cell, row.islands[0], row.supply, metal)
        if row.kind == "pmos":
            rect(cell, NWELL, 0.5 - 0.31, y - 0.31, row.islands[-1].x1 + 0.31, tie_y + 1.0 + 0.31)
        for chain in row.resistors:
            x += 0.5
            chain.place(cell, lines, x, y - 0.53 + 0.3, k)
            x += chain.width
        if row.well:
            x = place_well(cell, library, lines, row.well, x + GAP + 0.5, y, k)
        right = max(right, x)

    # LOOP CAPACITOR
    # Over the NMOS rows on Metal5 and TopMetal1, its bottom plate to the vss bus on Metal5 and its top
    # plate to the ib_lo bus through a landing on the bus.
    capacitor = parts["xclo_loop"]
    top_net, bottom_net = capacitor.nodes[:2]
    cap = mim(cell, library, capacitor, 3.0, row_y[0])

    # The Metal4 bus stands over the right end of the rows, which use no Metal4, and clear of the
    # capacitor's plate.
    nets = sorted({key[0] for key in lines.lines}, key=lambda net: (net not in PORTS, net))
    left = max(right - len(nets) * BUS, cap[2] + 1.0 + ISLAND + 0.6)
    bus = {net: left + i * BUS for i, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    plate_y = cap[1] + 0.4
    rect(cell, METAL5, cap[2], plate_y, bus[bottom_net] + WIRE / 2, plate_y + 2.0)
    cuts(cell, VIA4, bus[bottom_net] - WIRE / 2, plate_y, bus[bottom_net] + WIRE / 2, plate_y + 2.0)
    reach[bottom_net] += [plate_y, plate_y + 2.0]
    landing_x, landing_y = bus[top_net], (cap[1] + cap[3]) / 2
    rect(cell, TOPMETAL1, (cap[0] + cap[2]) / 2, landing_y - ISLAND, landing_x, landing_y + ISLAND)
    landing(cell, landing_x, landing_y)
    reach[top_net] += [landing_y - 0.4, landing_y + 0.4]

    # BUS
    # Every line reaches its net's Metal4 column.
    for key, (line_y, _, _) in lines.lines.items():
        net = key[0]
        x = bus[net]
        lines.reach(key, x - WIRE / 2, x + WIRE / 2)
        cuts(cell, VIA3, x - WIRE / 2, line_y - LINE / 2, x + WIRE / 2, line_y + LINE / 2)
        reach[net] += [line_y - LINE / 2, line_y + LINE / 2]
    top = max(y for values in reach.values() for y in values)
    pins = {}
    for net, x in bus.items():
        high = top if net in PORTS else max(reach[net])
        rect(cell, METAL4, x - WIRE / 2, min(reach[net]), x + WIRE / 2, high)
        if net in PORTS:
            pins[net] = (METAL4, x - WIRE / 2, top - 1.0, x + WIRE / 2, top)
    lines.draw(cell)
    return cell, pins


def place_well(cell, library, lines, islands, left, y, k):
    """PMOS islands in their own n-well inside an NMOS row, with an n-tap strip along their top.
    Returns the well's right edge."""
    x = left
    for island in islands:
        island.place(cell, x, y).bars(cell, -1)
        wire(cell, lines, island, "vdd", k)
        x = island.x1 + GAP
    tie_y = y + max(island.height for island in islands) + TIE - 1.0
    metal = strip_tie(cell, library, "ntap1", left, islands[-1].x1, tie_y)
    tie_down(cell, islands[0], "vdd", metal)
    rect(cell, NWELL, left - 0.31, y - 0.31, islands[-1].x1 + 0.31, tie_y + 1.0 + 0.31)
    return islands[-1].x1 + 0.31


def tie_down(cell, island, supply, metal):
    """Joins a top tie to the first strip of the island below it on Metal1, so that the tie takes the
    supply from the band under the row and the band over it needs no supply line."""
    if island.strips[0] != supply:
        stop(f"a row's first strip must be on {supply} to carry its tie")
    column = island.columns[0]
    rect(cell, METAL1, column - 0.16, island.y1 - 0.3, column + 0.16, metal[0] + 0.3)


def wire(cell, lines, island, supply, k):
    """Supply strips drop to band k, diode strips join their bar, the rest rise to band k + 1, and each
    gate run drops from every column that is clearly its own and not on the supply."""
    for column, net in zip(island.columns, island.strips):
        if net == supply:
            lines.land(cell, (net, k, "down"), column, island.leave(cell, column, -1))
        elif net not in island.gates:
            lines.land(cell, (net, k + 1, "up"), column, island.leave(cell, column, +1))
        else:
            continue
        if island.height < 0.35:
            rect(cell, METAL1, column - 0.16, island.y0, column + 0.16, island.y1)  # Metal1 area
    spans = [tuple(run) for run in island.runs]
    owner = {}
    for i, column in enumerate(island.columns):
        distance = sorted((max(x0 - column, column - x1, 0.0), r) for r, (_, x0, x1) in enumerate(spans))
        if len(distance) == 1 or distance[0][0] == 0.0 or distance[1][0] - distance[0][0] > 0.05:
            owner[i] = distance[0][1]
    for i, r in owner.items():
        gate, net = spans[r][0], island.strips[i]
        if net == gate:
            island.tie(cell, i)
        if gate != supply and net != supply:
            column = island.columns[i]
            lines.land(cell, (gate, k, "down"), column, island.gate_tap(cell, column))


if __name__ == "__main__":
    sys.exit(write({"bias": draw_bias}, "python3 layout/bias.py", "bias"))
