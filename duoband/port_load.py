"""Output impedance of each IF port and its gain against the next stage's load, from the port_load deck.

The port is linear at its IF, so a resistor R across it divides the open port's phasor as
V_open / V_R = 1 + Z_out / R, and every loaded run gives Z_out on its own.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from duoband import spectrum

NAME = re.compile(r"^port_(\d+e\d+)\.txt$")
OPEN_OHMS = 1e12


def port_phasors(path, start, tones):
    uniform = spectrum.window(spectrum.read_waveform(path), start, tones.period)
    phasors = {}
    for port, positive, negative, bin_ in (("l1", "v(if1_p)", "v(if1_n)", tones.l1_if_bin),
                                           ("l2", "v(if2_p)", "v(if2_n)", tones.l2_if_bin)):
        difference = spectrum.column(uniform, positive) - spectrum.column(uniform, negative)
        phasors[port] = complex(spectrum.phasor(difference, bin_))
        if phasors[port] == 0:
            raise spectrum.WaveformError(f"{path}: the {port} port carries no tone")
    return phasors


def table(folder, start=100e-9, tones=spectrum.Tones()):
    """{ohms: {port: phasor}} of every run in the folder; the open port must be among them."""
    runs = {float(match[1]): path for path in Path(folder).glob("port_*.txt") if (match := NAME.match(path.name))}
    if OPEN_OHMS not in runs:
        raise spectrum.WaveformError(f"{folder}: no run of the open port (port_1e12.txt)")
    if len(runs) < 2:
        raise spectrum.WaveformError(f"{folder}: the output impedance needs at least one loaded run")
    return {ohms: port_phasors(path, start, tones) for ohms, path in sorted(runs.items(), reverse=True)}


def output_impedance(phasors):
    """{port: [Z_out from each loaded run]} in ohms."""
    found = {port: [] for port in phasors[OPEN_OHMS]}
    for ohms, ports in phasors.items():
        if ohms == OPEN_OHMS:
            continue
        for port, value in ports.items():
            found[port].append(ohms * (phasors[OPEN_OHMS][port] / value - 1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.port_load")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--start", type=float, default=100e-9, help="start of each window in s")
    args = parser.parse_args(argv)
    try:
        phasors = table(args.folder, args.start)
        impedances = output_impedance(phasors)
    except spectrum.WaveformError as error:
        print(f"port_load: {error}", file=sys.stderr)
        return 1
    reference = spectrum.Tones().reference_volts
    for ohms, ports in phasors.items():
        for port, value in ports.items():
            label = "open" if ohms == OPEN_OHMS else f"{ohms:g}_ohm"
            print(f"gain_{port}_{label}_db = {20 * math.log10(abs(value) / reference):.6g}")
    for port, values in impedances.items():
        mean = np.mean(values)
        spread = max(abs(value - mean) for value in values)
        print(f"zout_{port}_real_ohm = {mean.real:.6g}")
        print(f"zout_{port}_imag_ohm = {mean.imag:.6g}")
        print(f"zout_{port}_spread_ohm = {spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
