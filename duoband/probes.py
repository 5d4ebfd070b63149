"""Plain benches whose probes name devices inside drawn blocks, run with each device found by its nets.

An extraction renumbers devices and may split them into fingers, so a bench cannot name xmstart
once the bias is drawn. Such a bench marks each device probe with a comment line

    * probe NAME QUANTITY CELL INSTANCE MODEL DRAIN GATE SOURCE

which is replaced by ngspice lines over every device of MODEL in CELL (the block that INSTANCE
places) whose gate is on GATE (any gate for '*') and whose channel joins DRAIN and SOURCE,
either way round:

- ids: NAME is the sum of their drain currents, a vector over the analysis;
- margin: NAME is the least V_DS less V_DSsat over them, point by point.

A line "* save probes" is replaced by a save of every vector that the probes read, for a transient.
The deck's own model, supply and circuit lines are dropped, since signoff hands them over.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from duoband import bench, network

MARKER = re.compile(r"^\*\s*probe\s+(.*)$", re.IGNORECASE)
SAVE = "* save probes"
QUANTITIES = ("ids", "margin")
DROPPED = re.compile(r"^\s*(\.lib\s|\.param\s+vdd\s*=|\.include\s+(\S*circuits/\S+|\S*sg13g2_bondpad\.lib)\s*$)",
                     re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class Probe:
    def __init__(self, text, where):
        words = text.split()
        if len(words) != 8 or words[1] not in QUANTITIES:
            raise bench.BenchError(f"{where}: a probe is NAME {'|'.join(QUANTITIES)} CELL INSTANCE MODEL "
                                   f"DRAIN GATE SOURCE, not '{text}'")
        self.name, self.quantity, self.cell, self.instance, self.model = (word.lower() for word in words[:5])
        self.drain, self.gate, self.source = (word.lower() for word in words[5:])
        self.devices = []

    def find(self, library):
        """Paths of the matching devices in the block; a probe that finds none is an error."""
        self.devices = [element.path for element in network.flatten(library, self.cell)
                        if element.model == self.model and self.gate in ("*", element.nodes[1])
                        and {element.nodes[0], element.nodes[2]} == {self.drain, self.source}]
        if not self.devices:
            raise bench.BenchError(f"probe {self.name}: no {self.model} in {self.cell} with gate {self.gate} "
                                   f"between {self.drain} and {self.source}")
        return self

    def vector(self, path, quantity):
        return f"@n.{self.instance}.{path}.n{self.model}[{quantity}]"

    def saved(self):
        quantities = ("ids",) if self.quantity == "ids" else ("vds", "vdss")
        return [self.vector(path, quantity) for path in self.devices for quantity in quantities]

    def lines(self):
        if self.quantity == "ids":
            return [f"let {self.name} = " + " + ".join(self.vector(path, "ids") for path in self.devices)]
        # min(a, b) = (a + b - |a - b|) / 2 works point by point, for an operating point or a transient
        margins = [f"{self.vector(path, 'vds')} - {self.vector(path, 'vdss')}" for path in self.devices]
        lines = [f"let {self.name} = {margins[0]}"]
        for margin in margins[1:]:
            lines += [f"let probe_margin = {margin}",
                      f"let {self.name} = ({self.name} + probe_margin - abs({self.name} - probe_margin)) / 2"]
        return lines


def expand(text, library, source="bench"):
    """The bench without its title, model and circuit lines, with every probe marker replaced."""
    lines = [line for line in text.splitlines()[1:] if not DROPPED.match(line)]
    probes = {}
    for number, line in enumerate(lines):
        match = MARKER.match(line.strip())
        if match:
            probes[number] = Probe(match[1], f"{source}: probe {len(probes) + 1}").find(library)
    if not probes:
        raise bench.BenchError(f"{source}: no probe marker")
    out = []
    for number, line in enumerate(lines):
        if number in probes:
            out += probes[number].lines()
        elif line.strip() == SAVE:
            out.append("save " + " ".join(vector for probe in probes.values() for vector in probe.saved()))
        else:
            out.append(line)
    return "\n".join(out)


def figures(log_text):
    """{name: text} of every 'name = number' line that ngspice printed, first value of each line."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def run_bench(path):
    folder = bench.environment("SIGNOFF_DIR")
    netlist_text = bench.environment("SIGNOFF_NETLIST").read_text()
    library = network.subcircuits(netlist_text, "$SIGNOFF_NETLIST")
    text = Path(path).read_text()
    body = bench.body(path, text=expand(text, library, str(path)))
    deck = bench.deck(body, netlist_text, f"{Path(path).stem} at {os.environ.get('SIGNOFF_CORNER', '?')}")
    log = bench.run(deck, folder, Path(path).stem)
    for name, number in figures(log.read_text(errors="replace")).items():
        print(f"{name} = {number}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.probes")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="a bench with device probes, under signoff")
    run.add_argument("bench", type=Path)
    args = parser.parse_args(argv)
    try:
        run_bench(args.bench)
    except (bench.BenchError, network.NetlistError, OSError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
