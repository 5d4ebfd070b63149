"""Input 1 dB compression point, one tone at a time, from one level staircase.

The compression bench holds both tones at the reference level in its first window, then the L1 tone
alone and the L2 tone alone at each knee level. Each port's gain at a level is taken against its own
gain at the reference level, and the lower band sets the point. The two-tone sweep, both tones at
once in one file a level, is read by the sweep command.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duoband import bench, network, spectrum

NAME = re.compile(r"tones_(-?\d+(?:\.\d+)?)dbm\.txt$")
BODY = bench.ROOT / "benches" / "compression.sp"
DRAINS = {"a": "xmix_drain_a", "b": "xmix_drain_b"}  # as the core flattens, schematic or extracted


@dataclass
class Staircase:
    settle: float = 30e-9
    guard: float = 10e-9
    reference_dbm: float = -50.0
    levels_dbm: tuple = (-30.0, -26.0)

    def windows(self):
        """(start in s, band or 'both', level in dBm) of every window, in the deck's order."""
        period = 1 / spectrum.F0_HZ
        found = [(self.settle, "both", self.reference_dbm)]
        start = self.settle + period
        for band in ("l1", "l2"):
            for level in self.levels_dbm:
                found.append((start + self.guard, band, level))
                start += self.guard + period
        return found


def emf(level_dbm):
    return 2 * spectrum.Tones(available_dbm=level_dbm).reference_volts


def port_gain(uniform, band, level_dbm):
    """Gain from V_emf/2 to the band's own port at its own IF bin, in dB."""
    tones = spectrum.Tones(available_dbm=level_dbm)
    port, bin_ = ("if1", tones.l1_if_bin) if band == "l1" else ("if2", tones.l2_if_bin)
    difference = spectrum.column(uniform, f"v({port}_p)") - spectrum.column(uniform, f"v({port}_n)")
    amplitude = spectrum.amplitudes(difference)[bin_]
    if amplitude == 0:
        raise spectrum.WaveformError(f"the port {port} carries no tone at {level_dbm:g} dBm")
    return 20 * math.log10(amplitude / tones.reference_volts)


def check_drive(uniform, band, level_dbm):
    """The staircase amplitudes that the deck recorded must be the ones this schedule expects."""
    expected = {"l1": 0.0, "l2": 0.0}
    for name in expected:
        if band in (name, "both"):
            expected[name] = emf(level_dbm)
    for name, value in expected.items():
        found = float(np.mean(spectrum.column(uniform, f"v(amp_{name})")))
        if abs(found - value) > 0.01 * emf(level_dbm):
            raise spectrum.WaveformError(
                f"the {name} drive is {found * 1e3:.4g} mV in the {band} window at {level_dbm:g} dBm, "
                f"where the schedule expects {value * 1e3:.4g} mV")


def staircase_table(waveform, schedule=Staircase()):
    """{band: [(level, gain_db), ...]} with the reference first, and the least quad current of each window."""
    table = {"l1": [], "l2": []}
    quads = []
    for start, band, level in schedule.windows():
        uniform = spectrum.window(waveform, start)
        check_drive(uniform, band, level)
        for name in ("l1", "l2"):
            if band in (name, "both"):
                table[name].append((level, port_gain(uniform, name, level)))
        if "quad_a" in uniform:
            least = min(float(np.min(uniform["quad_a"])), float(np.min(uniform["quad_b"])))
            quads.append((band, level, least))
    return table, quads


def crossing(inputs, drops, limit=1.0):
    """First input level at which the drop reaches limit, by linear interpolation; None if it never does."""
    for k in range(1, len(inputs)):
        if drops[k] >= limit:
            return inputs[k - 1] + (limit - drops[k - 1]) * (inputs[k] - inputs[k - 1]) / (drops[k] - drops[k - 1])
    return None


def band_point(levels_and_gains):
    """(input 1 dB compression point, reached, bracketed) from the reference row and the knee levels.

    reached is False where the drop stays under 1 dB, and the point is then the highest level as a
    bound. bracketed is False where the first knee level is already past 1 dB: the point is then
    interpolated from the reference, which reads low for a knee that steepens.
    """
    inputs = [level for level, _ in levels_and_gains]
    gains = np.array([gain for _, gain in levels_and_gains])
    drops = gains[0] - gains
    point = crossing(inputs, drops)
    if point is None:
        return inputs[-1], False, False
    return point, True, bool(drops[1] < 1.0)


def compression_point(table):
    """The lower band's (point in dBm, reached, bracketed), from {band: [(level, gain), ...]}."""
    return min(band_point(rows) for rows in table.values())


def sweep_table(folder, start):
    """{level: (gain_l1_db, gain_l2_db)} from the two-tone sweep's files, one a level."""
    found = {float(match[1]): path for path in Path(folder).glob("tones_*dbm.txt") if (match := NAME.search(path.name))}
    if len(found) < 3:
        raise spectrum.WaveformError(f"{folder}: compression needs at least three levels, found {len(found)}")
    table = {}
    for level, path in sorted(found.items()):
        values = spectrum.figures(spectrum.window(spectrum.read_waveform(path), start), spectrum.Tones(available_dbm=level))
        table[level] = (values["gain_l1_db"], values["gain_l2_db"])
    return table


# SWITCH CURRENTS
def switch_probes(netlist_text, core_path="xdut.xcore"):
    """{side: [device current vector]} of every switch finger on each transconductor drain.

    A switch has its gate on a switch-gate net and its source or drain on the drain net. The extraction
    writes some fingers with drain and source swapped, but PSP reports ids in its own forward frame,
    so every finger's ids is the current it carries into the drain net.
    """
    library = network.subcircuits(netlist_text, "$SIGNOFF_NETLIST")
    if "core" not in library:
        raise spectrum.WaveformError("the netlist has no core")
    probes = {"a": [], "b": []}
    for element in network.flatten(library, "core"):
        if element.model == "sg13_lv_nmos" and element.nodes[1] in network.SWITCH_GATES:
            for side, drain in DRAINS.items():
                if drain in (element.nodes[0], element.nodes[2]):
                    probes[side].append(f"@n.{core_path}.{element.path}.nsg13_lv_nmos[ids]")
    if not probes["a"] or not probes["b"]:
        raise spectrum.WaveformError("no switch of the core sits on drain_a and drain_b")
    return probes


def probe_lines(probes):
    vectors = [vector for side in probes.values() for vector in side]
    return {"* SWITCH PROBES": "save " + " ".join(vectors),
            "* QUAD CURRENTS": "\n".join(f"let quad_{side} = {' + '.join(rows)}" for side, rows in probes.items())}


# COMMANDS
def tag(level):
    """-30.5 dBm as m30p5, for figure names."""
    return "m" + f"{-level:g}".replace(".", "p")


def report(table, quads):
    for band, rows in table.items():
        for level, gain in rows:
            print(f"gain_{band}_at_{tag(level)}dbm_db = {gain:.6g}")
    for band, level, least in quads:
        print(f"quad_min_{band}_at_{tag(level)}dbm_ma = {least * 1e3:.6g}")
    if quads:
        print(f"quad_current_min_ma = {min(least for _, _, least in quads) * 1e3:.6g}")
    for band, rows in table.items():
        print(f"ip1db_{band}_dbm = {band_point(rows)[0]:.6g}")
    point, reached, bracketed = compression_point(table)
    print(f"ip1db_dbm = {point:.6g}")
    print(f"ip1db_reached = {int(reached)}")
    print(f"ip1db_bracketed = {int(bracketed)}")


def run_bench():
    """The compression command bench: deck from the corner's cells, one transient, figures."""
    folder = bench.environment("SIGNOFF_DIR")
    netlist_text = bench.environment("SIGNOFF_NETLIST").read_text()
    lines = probe_lines(switch_probes(netlist_text))
    deck = bench.deck(bench.body(BODY, lines), netlist_text, "compression at " + os.environ.get("SIGNOFF_CORNER", "?"))
    log = bench.run(deck, folder, "compression")
    table, quads = staircase_table(spectrum.read_waveform(folder / "compression.txt"))
    report(table, quads)
    print(f"tran_seconds = {spectrum.run_seconds(log):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.compression")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="the compression bench, under signoff")
    staircase = commands.add_parser("staircase", help="figures of a staircase waveform")
    staircase.add_argument("waveform", type=Path)
    sweep = commands.add_parser("sweep", help="figures of the two-tone sweep's files")
    sweep.add_argument("folder", type=Path)
    sweep.add_argument("--start", type=float, default=100e-9, help="start of each window in s")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run_bench()
        elif args.command == "staircase":
            report(*staircase_table(spectrum.read_waveform(args.waveform)))
        else:
            table = sweep_table(args.folder, args.start)
            for level, (l1, l2) in table.items():
                print(f"two_tone_gain_l1_at_{tag(level)}dbm_db = {l1:.6g}")
                print(f"two_tone_gain_l2_at_{tag(level)}dbm_db = {l2:.6g}")
            rows = {band: [(level, gains[k]) for level, gains in table.items()] for k, band in enumerate(("l1", "l2"))}
            point, reached, bracketed = compression_point(rows)
            print(f"two_tone_ip1db_dbm = {point:.6g}")
            print(f"two_tone_ip1db_reached = {int(reached)}")
            print(f"two_tone_ip1db_bracketed = {int(bracketed)}")
    except (spectrum.WaveformError, bench.BenchError, network.NetlistError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
