"""Gain and image rejection of both IF ports from one transient of the tones bench.

The deck writes its waveforms with wrdata under wr_singlescale and wr_vecnames. They are resampled onto a
uniform grid over exactly one step of the frequency plan, where every tone, the LO and all their products fall on bins.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duoband import model

F0_HZ = 10.23e6
SAMPLES = 16384


class WaveformError(Exception):
    pass


@dataclass
class Tones:
    """Bins of a one-step window. The L1 names stand for the upper band and L2 for the lower one."""

    l1_if_bin: int = 18  # 1585.65 MHz against the 137 f0 LO
    l2_if_bin: int = 16  # 1237.83 MHz
    l1_rf_bin: int = 155
    l2_rf_bin: int = 121
    step_hz: float = F0_HZ
    available_dbm: float = -50.0
    source_ohms: float = 50.0
    pass_db: float = 26.0

    @property
    def reference_volts(self):
        """Peak of V_emf/2, the voltage that the source gives a matched load."""
        return math.sqrt(2 * self.source_ohms * 1e-3 * 10 ** (self.available_dbm / 10))

    @property
    def period(self):
        return 1 / self.step_hz


# FREQUENCY PLANS
# LO, upper test tone and lower test tone in steps, and the step
PLANS = {
    1: (137, 155, 121, F0_HZ),       # GPS L1/L2
    2: (136, 155, 119, F0_HZ),       # Galileo E1/E5b
    3: (269, 309, 231, F0_HZ / 2),   # GPS L1/L5, Galileo E1/E5a
}


def plan_number(text):
    """The plan from its parameter, which signoff hands over as a number such as 3.0."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value.is_integer():
        raise WaveformError(f"the plan must be 1, 2 or 3, not '{text}'")
    return int(value)


def plan_tones(plan):
    if plan not in PLANS:
        raise WaveformError(f"there is no frequency plan {plan}; the plans are {', '.join(map(str, PLANS))}")
    lo, upper, lower, step = PLANS[plan]
    return Tones(l1_if_bin=upper - lo, l2_if_bin=lo - lower, l1_rf_bin=upper, l2_rf_bin=lower, step_hz=step)


def read_table(path):
    """{name: column} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: empty waveform")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: expected {len(names)} finite values, found '{line.strip()[:60]}'")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(names)}


def read_waveform(path):
    """{name: column} from a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    if path.is_file() and len(path.read_text(errors="replace").splitlines()) < 3:
        raise WaveformError(f"{path}: empty waveform")
    table = read_table(path)
    if next(iter(table)) != "time":
        raise WaveformError(f"{path}: the first line must name the vectors, starting with time")
    if np.any(np.diff(table["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table


def window(waveform, start, period=1 / F0_HZ, samples=SAMPLES):
    """Every vector resampled onto samples points over [start, start + period)."""
    time = waveform["time"]
    end = start + period
    if time[0] > start:
        raise WaveformError(f"the waveform starts at {time[0] * 1e9:.3f} ns, after the window's start at {start * 1e9:.3f} ns")
    if time[-1] < end * (1 - 1e-9):
        raise WaveformError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before the window's end at {end * 1e9:.3f} ns")
    grid = start + period * np.arange(samples) / samples
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: np.interp(grid, time[keep], column[keep]) for name, column in waveform.items() if name != "time"}


def phasor(signal, bin_):
    """Complex peak amplitude of one bin of a whole-window DFT."""
    return 2 * np.fft.rfft(signal)[bin_] / len(signal)


def amplitudes(signal):
    """Peak amplitude of every bin of a whole-window DFT."""
    return 2 * np.abs(np.fft.rfft(signal)) / len(signal)


def column(uniform, name):
    if name not in uniform:
        raise WaveformError(f"the waveform has no vector {name}; it has {', '.join(sorted(uniform))}")
    return uniform[name]


def figures(uniform, tones=Tones()):
    """Gain and image rejection of both ports, in dB, from the resampled window."""
    if1 = amplitudes(column(uniform, "v(if1_p)") - column(uniform, "v(if1_n)"))
    if2 = amplitudes(column(uniform, "v(if2_p)") - column(uniform, "v(if2_n)"))
    reference = tones.reference_volts

    for name, spectrum in (("if1", if1), ("if2", if2)):
        if spectrum[tones.l1_if_bin] == 0 or spectrum[tones.l2_if_bin] == 0:
            raise WaveformError(f"the port {name} carries no tone at all")

    def db(ratio):
        return 20 * math.log10(ratio)

    result = {
        "gain_l1_db": db(if1[tones.l1_if_bin] / reference),
        "gain_l2_db": db(if2[tones.l2_if_bin] / reference),
        "irr_l1_db": db(if1[tones.l1_if_bin] / if1[tones.l2_if_bin]),
        "irr_l2_db": db(if2[tones.l2_if_bin] / if2[tones.l1_if_bin]),
    }
    result["irr_min_db"] = min(result["irr_l1_db"], result["irr_l2_db"])
    result["gain_min_db"] = min(result["gain_l1_db"], result["gain_l2_db"])
    result["irr_pass"] = float(result["irr_min_db"] >= tones.pass_db)
    return result


def supply_ma(uniform, names):
    """Mean current drawn from the named supply sources over the window, in mA."""
    return -1e3 * sum(np.mean(column(uniform, name)) for name in names)


def supply_name(vector):
    """lna for i(vlna): the supply source's name less its leading v."""
    match = re.fullmatch(r"i\(v(\w+)\)", vector.strip().lower())
    if not match:
        raise WaveformError(f"{vector} is not the current of a voltage source named v...")
    return match[1]


def front_end(uniform, node, tones=Tones()):
    """Gain from V_emf/2 to one node at each RF tone, in dB."""
    spectrum = amplitudes(column(uniform, node))
    gains = [20 * math.log10(spectrum[k] / tones.reference_volts) for k in (tones.l1_rf_bin, tones.l2_rf_bin)]
    return {"fe_gain_l1_db": gains[0], "fe_gain_l2_db": gains[1], "fe_tilt_db": gains[0] - gains[1]}


def quadrature(uniform, outputs, tones=Tones()):
    """Q/I amplitude ratio and phase error of each tone at the mixer outputs (i_p, i_n, q_p, q_n)."""
    if len(outputs) != 4:
        raise WaveformError(f"the mixer has four outputs, i_p, i_n, q_p and q_n; {len(outputs)} were given")
    i_p, i_n, q_p, q_n = (column(uniform, name) for name in outputs)
    found = {}
    for band, bin_ in (("l1", tones.l1_if_bin), ("l2", tones.l2_if_bin)):
        i, q = phasor(i_p - i_n, bin_), phasor(q_p - q_n, bin_)
        if i == 0 or q == 0:
            raise WaveformError(f"the mixer outputs carry no {band} tone")
        gain_db, phase_deg = model.quadrature_error(i, q, band)
        found[f"iq_ratio_{band}"] = 10 ** (gain_db / 20)
        found[f"iq_phase_error_{band}_deg"] = phase_deg
    return found


def least_gap(uniform, highs, lows):
    """Least over the window of the lowest of highs less the highest of lows, in V."""
    high = np.min([column(uniform, name) for name in highs], axis=0)
    low = np.max([column(uniform, name) for name in lows], axis=0)
    return float(np.min(high - low))


def run_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    if not found:
        raise WaveformError(f"{log}: no analysis time")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.spectrum")
    parser.add_argument("waveform", type=Path)
    parser.add_argument("--start", type=float, default=100e-9, help="start of the window in s")
    parser.add_argument("--supplies", nargs="*", default=[], help="vectors of the supply sources' currents")
    parser.add_argument("--front-end", help="vector of the node whose gain at each RF tone is printed")
    parser.add_argument("--vds", nargs="*", default=[], help="vectors whose smallest value over the window is printed")
    parser.add_argument("--outputs", nargs="*", default=[],
                        help="mixer outputs; with --vds, the least switch V_DS over the window is printed")
    parser.add_argument("--log", type=Path, help="ngspice log whose analysis time is printed")
    parser.add_argument("--plan", default="1", help="frequency plan, 1, 2 or 3")
    args = parser.parse_args(argv)
    try:
        tones = plan_tones(plan_number(args.plan))
        uniform = window(read_waveform(args.waveform), args.start, tones.period)
        values = figures(uniform, tones)
        if args.supplies:
            values["idd_ma"] = supply_ma(uniform, [name.lower() for name in args.supplies])
            for name in args.supplies:
                values[f"idd_{supply_name(name)}_ma"] = supply_ma(uniform, [name.lower()])
        if args.front_end:
            values |= front_end(uniform, args.front_end.lower(), tones)
        if args.vds:
            values["gm_vds_min_v"] = min(float(np.min(column(uniform, name.lower()))) for name in args.vds)
        if args.outputs:
            values |= quadrature(uniform, [name.lower() for name in args.outputs], tones)
        if args.outputs and args.vds:
            values["switch_vds_min_v"] = least_gap(uniform, [name.lower() for name in args.outputs],
                                                   [name.lower() for name in args.vds])
        if args.log:
            values["tran_seconds"] = run_seconds(args.log)
    except WaveformError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
