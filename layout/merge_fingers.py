"""Folds the fingers of Magic's flat extraction back into one instance a device, as the schematic writes them.

Magic writes one MOS device a finger and one a decoupling unit, and ngspice's time grows with the
device count. Fingers of one transistor (the same model and length, the same gate and bulk, and the
same pair of source and drain nets either way round) become one instance of summed width with ng
set to the finger count, so that the device keeps one mismatch draw for its whole area, as in the
schematic. Thick-oxide capacitor units with all four terminals alike become one instance with m.
Resistors and MIM capacitors keep one instance a unit, because each unit has its own draw and its
own contact heads. Wiring capacitors between the same two nets are summed, and every other
resistor (such as the ties that hold a floating resistor body) is kept.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duoband import network  # noqa: E402

FOLDED = {"sg13_lv_nmos", "sg13_lv_pmos"}
UNITS = {"sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def number(value):
    return f"{value:.6g}"


def params_of(words, where):
    params = {}
    for word in words:
        if "=" not in word:
            raise network.NetlistError(f"{where}: '{word}' is not a parameter")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    return params


def fold_transistors(devices):
    """One instance line per group of fingers, in the order of each group's first finger."""
    groups = {}
    for where, nodes, model, params in devices:
        drain, gate, source, bulk = nodes
        key = (model, network.value(params["l"], where), gate, bulk, frozenset((drain, source)))
        groups.setdefault(key, []).append((where, nodes, params))
    lines = []
    for (model, length, gate, bulk, _), fingers in groups.items():
        drain, _, source, _ = fingers[0][1]
        width = sum(network.value(params["w"], where) for where, _, params in fingers)
        # each finger's source and drain areas belong to its nets, whichever way round it was written
        totals = dict.fromkeys(AREAS, 0.0)
        for where, nodes, params in fingers:
            for key in AREAS:
                target = key if nodes[0] == drain else SWAPPED[key]
                totals[target] += network.value(params.get(key, "0"), where)
        # A folded instance of several fingers takes the model's own pre_layout, as the schematic does.
        # The model's gate capacitance depends on ng at a fixed width: the LNA's 80-finger input device
        # reads 1.12 pF as Magic's fingers, 0.73 pF folded with pre_layout=0 and 1.06 pF folded with the
        # default (ac at tt, V_GS 0.45 V).
        dropped = ("w", "l", "ng", "m") + AREAS + (("pre_layout",) if len(fingers) > 1 else ())
        extra = {key: text for key, text in fingers[0][2].items() if key not in dropped}
        words = [f"w={number(width)}", f"l={number(length)}", f"ng={len(fingers)}"]
        words += [f"{key}={number(totals[key])}" for key in AREAS]
        words += [f"{key}={text}" for key, text in extra.items()]
        lines.append((drain, gate, source, bulk, model, words))
    return lines


def fold_units(devices):
    groups = {}
    for where, nodes, model, params in devices:
        key = (model, nodes, tuple(sorted(params.items())))
        groups.setdefault(key, []).append(where)
    return [(*nodes, model, [f"{key}={text}" for key, text in params] + [f"m={len(found)}"])
            for (model, nodes, params), found in groups.items()]


def merge(text, source="netlist"):
    """The merged netlist of every subcircuit in text."""
    out = []
    cell = None
    transistors, units, capacitors, others = [], [], defaultdict(float), []
    for where, line in network.logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell:
                raise network.NetlistError(f"{where}: .subckt inside .subckt {cell}")
            cell = words[1]
            out.append(line)
            continue
        if keyword == ".ends":
            if not cell:
                raise network.NetlistError(f"{where}: .ends without .subckt")
            count = 0
            for drain, gate, source_net, bulk, model, params in fold_transistors(transistors) + fold_units(units):
                out.append(f"XM{count} {drain} {gate} {source_net} {bulk} {model} {' '.join(params)}")
                count += 1
            out += others
            for k, ((a, b), farads) in enumerate(capacitors.items()):
                out.append(f"Cw{k} {a} {b} {farads:.6g}")
            out.append(line)
            cell = None
            transistors, units, capacitors, others = [], [], defaultdict(float), []
            continue
        if not cell:
            out.append(line)
            continue
        kind = keyword[0]
        if kind == "c":
            if len(words) != 4:
                raise network.NetlistError(f"{where}: a wiring capacitor takes two nets and a value")
            pair = tuple(sorted((words[1], words[2])))
            capacitors[pair] += network.value(words[3], where)
        elif kind == "x":
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            nodes, model = tuple(words[1:split - 1]), words[split - 1].lower() if split > 1 else ""
            params = params_of(words[split:], where)
            if model in FOLDED:
                if len(nodes) != 4 or "w" not in params or "l" not in params:
                    raise network.NetlistError(f"{where}: {words[0]} is a transistor without four nets, w and l")
                transistors.append((where, nodes, model, params))
            elif model in UNITS:
                if len(nodes) != 4:
                    raise network.NetlistError(f"{where}: {words[0]} is a transistor without four nets")
                units.append((where, nodes, model, params))
            else:
                others.append(line)
        elif kind == "r":
            others.append(line)
        else:
            raise network.NetlistError(f"{where}: '{words[0]}' is not an element that an extraction writes")
    if cell:
        raise network.NetlistError(f"{source}: .subckt {cell} has no .ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/merge_fingers.py")
    parser.add_argument("extracted", type=Path, help="Magic's flat netlist, from signoff extract")
    parser.add_argument("merged", type=Path, help="the netlist to write")
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        merged = merge(text, str(args.extracted))
    except (OSError, network.NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* written by layout/merge_fingers.py from {args.extracted.name}, fingers folded\n"
    args.merged.write_text(header + merged)
    before = sum(1 for _, line in network.logical_lines(text, "") if line[0] in "xX")
    after = sum(1 for _, line in network.logical_lines(merged, "") if line[0] in "xX")
    print(f"{args.merged}: {before} devices folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
