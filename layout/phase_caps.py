import argparse
import sys
from collections import defaultdict
from pathlib import Path

LIMIT_FF = 1.0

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
    found = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: capacitor line without a value: {line}")
        capacitance = farads(words[3].split("=")[-1])
        for net in words[1:3]:
            totals[net.lower()] += capacitance * 1e15
        found = True
    if not found:
        raise ValueError(f"{path}: no capacitor in the netlist")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/phase_caps.py")
    parser.add_argument("netlist", help="extracted core, such as build/extracted/core.spice")
    args = parser.parse_args(argv)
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
