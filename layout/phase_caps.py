import argparse
import sys
from collections import defaultdict
from pathlib import Path

LIMIT_FF = 1.0
BALANCE_LIMIT_FF = 0.1

# phase nets as a, b, c, d of each node: I is a + c and Q is b + d
NODES = [
    ("mixer outputs", ("i_p", "q_p", "i_n", "q_n")),
    ("l1 stage 1", tuple(f"xppf_l1_s1{phase}" for phase in "abcd")),
    ("l1 stage 2", tuple(f"xppf_l1_s2{phase}" for phase in "abcd")),
    ("l1 outputs", ("if1_p", "l1_q", "if1_n", "l1_qb")),
    ("l2 stage 1", tuple(f"xppf_l2_s1{phase}" for phase in "abcd")),
    ("l2 stage 2", tuple(f"xppf_l2_s2{phase}" for phase in "abcd")),
    ("l2 outputs", ("if2_p", "l2_q", "if2_n", "l2_qb")),
    ("switch gates", ("xmix_sw_ip", "xmix_sw_qp", "xmix_sw_in", "xmix_sw_qn")),
]

# LO path as ip, in, qp, qn: the LO ports and the switch gates behind the coupling capacitors
LO_NETS = {"lo": ("lo_ip", "lo_in", "lo_qp", "lo_qn"),
           "sw": ("xmix_sw_ip", "xmix_sw_in", "xmix_sw_qp", "xmix_sw_qn")}

# The L2 filter's inputs are the mixer outputs in the order i_p, q_n, i_n, q_p, so its first node is
# the mixer node again and is not listed twice.


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def net_capacitance(path):
    """Total wiring capacitance on every net of an extracted netlist, in fF."""
    totals = defaultdict(float)
    for (first, second), capacitance in pair_capacitance(path).items():
        totals[first] += capacitance
        totals[second] += capacitance
    return totals


def pair_capacitance(path):
    """Capacitance between every pair of nets of an extracted netlist, in fF, keyed by the sorted pair."""
    pairs = defaultdict(float)
    found = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: capacitor line without a value: {line}")
        capacitance = farads(words[3].split("=")[-1])
        pairs[tuple(sorted(net.lower() for net in words[1:3]))] += capacitance * 1e15
        found = True
    if not found:
        raise ValueError(f"{path}: no capacitor in the netlist")
    return pairs


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def lo_balance(pairs):
    """Rows of (nets, ip-qp, in-qn, ip-qn, in-qp, balance) for the LO path in fF, with both
    directions summed between lo and sw."""
    # A coupling between an I net and a Q net feeds each a quadrature share of the other, and the
    # shares cancel in amplitude only when every I net couples to qp and qn alike.
    rows = []
    for i_group, q_group in (("lo", "lo"), ("sw", "sw"), ("lo", "sw")):
        def both(i_phase, q_phase):
            total = coupling(pairs, LO_NETS[i_group][i_phase], LO_NETS[q_group][q_phase])
            if i_group != q_group:
                total += coupling(pairs, LO_NETS[q_group][i_phase], LO_NETS[i_group][q_phase])
            return total
        values = [both(0, 2), both(1, 3), both(0, 3), both(1, 2)]
        rows.append((f"{i_group}-{q_group}", *values, values[0] + values[1] - values[2] - values[3]))
    return rows


def print_lo_balance(path):
    pairs = pair_capacitance(path)
    nets = {net for pair in pairs for net in pair}
    missing = [net for group in LO_NETS.values() for net in group if net not in nets]
    if missing:
        raise ValueError(f"no net {' '.join(missing)} in {path}")
    print(f"{'nets':<6} {'ip-qp':>8} {'in-qn':>8} {'ip-qn':>8} {'in-qp':>8} {'balance':>8}   fF")
    worst = 0.0
    for name, *values in lo_balance(pairs):
        worst = max(worst, abs(values[-1]))
        print(f"{name:<6}" + "".join(f" {value:8.3f}" for value in values))
    print(f"largest I-to-Q coupling balance {worst:.3f} fF (limit {BALANCE_LIMIT_FF:g} fF)")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/phase_caps.py")
    parser.add_argument("netlist", help="extracted core, such as build/extracted/core.spice")
    parser.add_argument("--lo", action="store_true", help="the I-to-Q coupling of the LO path instead")
    args = parser.parse_args(argv)
    if args.lo:
        try:
            worst = print_lo_balance(args.netlist)
        except (OSError, ValueError) as error:
            print(f"phase_caps: {error}", file=sys.stderr)
            return 2
        return 0 if worst < BALANCE_LIMIT_FF else 1
    try:
        totals = net_capacitance(args.netlist)
    except (OSError, ValueError) as error:
        print(f"phase_caps: {error}", file=sys.stderr)
        return 2

    print(f"{'node':<14} {'a':>8} {'b':>8} {'c':>8} {'d':>8} {'(a+c)-(b+d)':>12}   fF")
    worst = 0.0
    for node, nets in NODES:
        missing = [net for net in nets if net not in totals]
        if missing:
            print(f"phase_caps: {node}: no net {' '.join(missing)} in {args.netlist}", file=sys.stderr)
            return 2
        a, b, c, d = (totals[net] for net in nets)
        difference = (a + c) - (b + d)
        worst = max(worst, abs(difference))
        print(f"{node:<14} {a:8.2f} {b:8.2f} {c:8.2f} {d:8.2f} {difference:12.2f}")
    print(f"largest I-to-Q difference {worst:.2f} fF (limit {LIMIT_FF:g} fF)")
    return 0 if worst < LIMIT_FF else 1


if __name__ == "__main__":
    sys.exit(main())
