"""Input 1 dB compression point from tones transients at rising input levels.

Each level's waveform is a wrdata file named tones_<level>dbm.txt, where level is the available power of each
tone. Gain is read from both ports as in the tones bench, and the compression of each port is taken against
its gain at the lowest level.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from duoband import spectrum

NAME = re.compile(r"tones_(-?\d+(?:\.\d+)?)dbm\.txt$")


def levels(folder):
    """{available power per tone in dBm: path}, lowest first."""
    found = {float(match[1]): path for path in Path(folder).glob("tones_*dbm.txt") if (match := NAME.search(path.name))}
    if len(found) < 3:
        raise spectrum.WaveformError(f"{folder}: compression needs at least three levels, found {len(found)}")
    return dict(sorted(found.items()))


def gains(folder, start):
    """{level: (gain_l1_db, gain_l2_db)}, each from its own window."""
    table = {}
    for level, path in levels(folder).items():
        values = spectrum.figures(spectrum.window(spectrum.read_waveform(path), start), spectrum.Tones(available_dbm=level))
        table[level] = (values["gain_l1_db"], values["gain_l2_db"])
    return table


def crossing(inputs, drops, limit=1.0):
    """First input level at which the drop reaches limit, by linear interpolation; None if it never does."""
    for k in range(1, len(inputs)):
        if drops[k] >= limit:
            return inputs[k - 1] + (limit - drops[k - 1]) * (inputs[k] - inputs[k - 1]) / (drops[k] - drops[k - 1])
    return None


def compression_point(table):
    """(input 1 dB compression point in dBm, True where a port reached 1 dB within the levels run)."""
    inputs = list(table)
    points = []
    for port in (0, 1):
        gain = np.array([table[level][port] for level in inputs])
        drops = gain[0] - gain
        point = crossing(inputs, drops)
        points.append((point, True) if point is not None else (inputs[-1], False))
    return min(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.compression")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--start", type=float, default=100e-9, help="start of each window in s")
    args = parser.parse_args(argv)
    try:
        table = gains(args.folder, args.start)
    except spectrum.WaveformError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    for level, (l1, l2) in table.items():
        tag = f"{-level:g}".replace(".", "p")
        print(f"gain_l1_at_m{tag}dbm_db = {l1:.6g}")
        print(f"gain_l2_at_m{tag}dbm_db = {l2:.6g}")
    point, reached = compression_point(table)
    print(f"ip1db_dbm = {point:.6g}")
    print(f"ip1db_reached = {int(reached)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
