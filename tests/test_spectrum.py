import math
from pathlib import Path

import numpy as np
import pytest

from duoband import spectrum

CASES = Path(__file__).parent / "cases"
F0 = spectrum.F0_HZ
START = 100e-9
STOP = START + 1 / F0


def tone(time, amplitude, harmonic, phase=0.0):
    return amplitude * np.cos(2 * np.pi * harmonic * F0 * time + phase)


def write(path, columns, stop=STOP, seed=1, largest_step=5e-12):
    """A wrdata file on an uneven time grid, as a transient writes it."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(largest_step / 5, largest_step, size=int(2.5 * stop / largest_step) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    time = np.append(time, stop)
    names = list(columns)
    table = np.column_stack([time] + [columns[name](time) for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="", fmt="%.12e")
    return path


def port(wanted, image, wanted_bin, image_bin, common=0.8):
    """Port pair whose differential voltage holds a wanted tone and an image, plus LO feedthrough in common mode."""
    def difference(time):
        return tone(time, wanted, wanted_bin) + tone(time, image, image_bin, 1.1)

    def positive(time):
        return common + difference(time) / 2 + tone(time, 0.05, 137)

    def negative(time):
        return common - difference(time) / 2 + tone(time, 0.05, 137)

    return positive, negative


def channels(l1_gain_db, l1_irr_db, l2_gain_db, l2_irr_db):
    reference = spectrum.Tones().reference_volts
    l1_wanted = reference * 10 ** (l1_gain_db / 20)
    l2_wanted = reference * 10 ** (l2_gain_db / 20)
    if1_p, if1_n = port(l1_wanted, l1_wanted * 10 ** (-l1_irr_db / 20), 18, 16)
    if2_p, if2_n = port(l2_wanted, l2_wanted * 10 ** (-l2_irr_db / 20), 16, 18)
    return {"v(if1_p)": if1_p, "v(if1_n)": if1_n, "v(if2_p)": if2_p, "v(if2_n)": if2_n}


def measure(path):
    return spectrum.figures(spectrum.window(spectrum.read_waveform(path), START))


# KNOWN ANSWERS

def test_reference_is_half_the_emf_of_minus_50_dbm():
    assert spectrum.Tones().reference_volts == pytest.approx(1e-3, rel=1e-9)


def test_known_gain_and_rejection(tmp_path):
    values = measure(write(tmp_path / "tones.txt", channels(24.0, 37.0, 22.5, 31.0)))
    assert values["gain_l1_db"] == pytest.approx(24.0, abs=0.05)
    assert values["gain_l2_db"] == pytest.approx(22.5, abs=0.05)
    assert values["irr_l1_db"] == pytest.approx(37.0, abs=0.1)
    assert values["irr_l2_db"] == pytest.approx(31.0, abs=0.1)


def test_port_read_as_a_sum_of_its_wires_fails(tmp_path):
    columns = channels(24.0, 37.0, 22.5, 31.0)
    columns["v(if1_n)"] = columns["v(if1_p)"]
    with pytest.raises(spectrum.WaveformError, match="no tone"):
        measure(write(tmp_path / "tones.txt", columns))


def test_half_the_differential_signal_reads_6_db_low(tmp_path):
    columns = channels(24.0, 37.0, 22.5, 31.0)
    columns["v(if1_n)"] = lambda time: 0.8 + tone(time, 0.05, 137)
    values = measure(write(tmp_path / "tones.txt", columns))
    assert values["gain_l1_db"] == pytest.approx(24.0 - 6.02, abs=0.05)


def test_tones_swapped_between_bands_give_negative_rejection(tmp_path):
    columns = channels(24.0, 37.0, 22.5, 31.0)
    columns["v(if1_p)"], columns["v(if1_n)"] = port(0.01, 0.3, 18, 16)
    values = measure(write(tmp_path / "tones.txt", columns))
    assert values["irr_l1_db"] == pytest.approx(-29.54, abs=0.1)
    assert values["irr_pass"] == 0


# THE WORSE CHANNEL

@pytest.mark.parametrize("l1_irr, l2_irr", [(35.0, 28.0), (28.0, 35.0)])
def test_worse_channel_is_picked_in_either_order(tmp_path, l1_irr, l2_irr):
    values = measure(write(tmp_path / "tones.txt", channels(20.0, l1_irr, 20.0, l2_irr)))
    assert values["irr_min_db"] == pytest.approx(28.0, abs=0.1)
    assert values["irr_pass"] == 1


@pytest.mark.parametrize("l1_irr, l2_irr", [(35.0, 24.0), (24.0, 35.0)])
def test_one_channel_under_26_db_fails_in_either_order(tmp_path, l1_irr, l2_irr):
    values = measure(write(tmp_path / "tones.txt", channels(20.0, l1_irr, 20.0, l2_irr)))
    assert values["irr_min_db"] == pytest.approx(24.0, abs=0.1)
    assert values["irr_pass"] == 0


# SUPPLY AND FRONT END

def test_supply_current_is_the_mean_drawn_over_the_window(tmp_path):
    columns = channels(20.0, 35.0, 20.0, 35.0)
    columns["i(vlna)"] = lambda time: -4e-3 + tone(time, 1e-3, 137)
    columns["i(vmix)"] = lambda time: -3e-3 + 0 * time
    uniform = spectrum.window(spectrum.read_waveform(write(tmp_path / "tones.txt", columns)), START)
    assert spectrum.supply_ma(uniform, ["i(vlna)", "i(vmix)"]) == pytest.approx(7.0, abs=1e-3)


def test_front_end_gain_and_tilt(tmp_path):
    columns = channels(20.0, 35.0, 20.0, 35.0)
    columns["v(gate)"] = lambda time: 0.6 + tone(time, 10e-3, 155) + tone(time, 12e-3, 121)
    uniform = spectrum.window(spectrum.read_waveform(write(tmp_path / "tones.txt", columns)), START)
    values = spectrum.front_end(uniform, "v(gate)")
    assert values["fe_gain_l1_db"] == pytest.approx(20.0, abs=0.05)
    assert values["fe_tilt_db"] == pytest.approx(20 * math.log10(10 / 12), abs=0.05)


def test_least_switch_vds_takes_the_lowest_output_over_the_highest_drain(tmp_path):
    columns = channels(20.0, 35.0, 20.0, 35.0)
    columns["v(out_a)"] = lambda time: 0.9 + tone(time, 0.05, 18)
    columns["v(out_b)"] = lambda time: 0.95 + 0 * time
    columns["v(drain_a)"] = lambda time: 0.5 + tone(time, 0.1, 137)
    columns["v(drain_b)"] = lambda time: 0.45 + 0 * time
    uniform = spectrum.window(spectrum.read_waveform(write(tmp_path / "tones.txt", columns)), START)
    assert spectrum.least_gap(uniform, ["v(out_a)", "v(out_b)"], ["v(drain_a)", "v(drain_b)"]) == pytest.approx(
        0.9 - 0.05 - 0.6, abs=2e-3)
    assert spectrum.least_gap(uniform, ["v(out_b)"], ["v(drain_b)"]) == pytest.approx(0.5, abs=1e-9)


def mixer_outputs(l1_ratio, l1_phase_deg, l2_ratio, l2_phase_deg):
    """i_p, i_n, q_p, q_n carrying both tones, Q at +90 degrees from I for L1 and -90 for L2, plus errors."""
    def pair(amplitude, harmonic, angle_deg):
        return (lambda time: 0.9 + tone(time, amplitude / 2, harmonic, math.radians(angle_deg)),
                lambda time: 0.9 - tone(time, amplitude / 2, harmonic, math.radians(angle_deg)))

    i_l1, i_l2 = pair(10e-3, 18, 20.0), pair(8e-3, 16, -35.0)
    q_l1, q_l2 = pair(10e-3 * l1_ratio, 18, 20.0 + 90 + l1_phase_deg), pair(8e-3 * l2_ratio, 16, -35.0 - 90 + l2_phase_deg)
    return {"v(i_p)": lambda time: i_l1[0](time) + i_l2[0](time) - 0.9,
            "v(i_n)": lambda time: i_l1[1](time) + i_l2[1](time) - 0.9,
            "v(q_p)": lambda time: q_l1[0](time) + q_l2[0](time) - 0.9,
            "v(q_n)": lambda time: q_l1[1](time) + q_l2[1](time) - 0.9}


@pytest.mark.parametrize("ratios", [(1.04, 0.97), (0.97, 1.04)])
def test_iq_ratio_and_phase_error_of_each_tone(tmp_path, ratios):
    columns = channels(20.0, 35.0, 20.0, 35.0) | mixer_outputs(ratios[0], 1.5, ratios[1], -0.8)
    uniform = spectrum.window(spectrum.read_waveform(write(tmp_path / "tones.txt", columns)), START)
    values = spectrum.quadrature(uniform, ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
    assert values["iq_ratio_l1"] == pytest.approx(ratios[0], abs=2e-3)
    assert values["iq_ratio_l2"] == pytest.approx(ratios[1], abs=2e-3)
    assert values["iq_phase_error_l1_deg"] == pytest.approx(1.5, abs=0.05)
    assert values["iq_phase_error_l2_deg"] == pytest.approx(-0.8, abs=0.05)


def test_swapped_quadrature_outputs_read_as_a_half_turn(tmp_path):
    columns = channels(20.0, 35.0, 20.0, 35.0) | mixer_outputs(1.0, 0.0, 1.0, 0.0)
    uniform = spectrum.window(spectrum.read_waveform(write(tmp_path / "tones.txt", columns)), START)
    values = spectrum.quadrature(uniform, ["v(i_p)", "v(i_n)", "v(q_n)", "v(q_p)"])
    assert abs(values["iq_phase_error_l1_deg"]) == pytest.approx(180.0, abs=0.05)
    with pytest.raises(spectrum.WaveformError, match="four outputs"):
        spectrum.quadrature(uniform, ["v(i_p)", "v(i_n)", "v(q_p)"])


# BAD INPUT MUST FAIL

def test_truncated_waveform_fails(tmp_path):
    path = write(tmp_path / "tones.txt", channels(20.0, 35.0, 20.0, 35.0), stop=STOP - 5e-9)
    with pytest.raises(spectrum.WaveformError, match="before the window's end"):
        measure(path)
    assert spectrum.main([str(path)]) == 1


def test_window_that_starts_before_the_waveform_fails(tmp_path):
    path = write(tmp_path / "tones.txt", channels(20.0, 35.0, 20.0, 35.0))
    with pytest.raises(spectrum.WaveformError, match="starts at"):
        spectrum.window(spectrum.read_waveform(path), -1e-9)


@pytest.mark.parametrize("name, message", [("missing.txt", "no such waveform"), ("empty.txt", "empty"),
                                           ("garbled.txt", "not a number"), ("no_header.txt", "name the vectors")])
def test_bad_files_fail(name, message, capsys):
    with pytest.raises(spectrum.WaveformError, match=message):
        spectrum.read_waveform(CASES / name)
    assert spectrum.main([str(CASES / name)]) == 1
    assert "spectrum:" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path):
    columns = channels(20.0, 35.0, 20.0, 35.0)
    del columns["v(if2_n)"]
    with pytest.raises(spectrum.WaveformError, match="no vector v\\(if2_n\\)"):
        measure(write(tmp_path / "tones.txt", columns))


def test_main_prints_every_figure(tmp_path, capsys):
    path = write(tmp_path / "tones.txt", channels(24.0, 37.0, 22.5, 31.0))
    assert spectrum.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain_l1_db", "gain_l2_db", "irr_l1_db", "irr_l2_db", "irr_min_db", "irr_pass", "gain_min_db"}
    assert float(printed["irr_l2_db"]) == pytest.approx(31.0, abs=0.1)


# FREQUENCY PLANS

def plan_channels(plan, upper_gain_db, lower_gain_db, irr_db=35.0):
    """Both ports of one plan, with bins counted in the plan's own step."""
    tones = spectrum.plan_tones(plan)
    scale = tones.step_hz / F0
    reference = tones.reference_volts
    upper = reference * 10 ** (upper_gain_db / 20)
    lower = reference * 10 ** (lower_gain_db / 20)
    if1_p, if1_n = port(upper, upper * 10 ** (-irr_db / 20), tones.l1_if_bin * scale, tones.l2_if_bin * scale)
    if2_p, if2_n = port(lower, lower * 10 ** (-irr_db / 20), tones.l2_if_bin * scale, tones.l1_if_bin * scale)
    return {"v(if1_p)": if1_p, "v(if1_n)": if1_n, "v(if2_p)": if2_p, "v(if2_n)": if2_n}


def printed_figures(capsys, argv):
    assert spectrum.main(argv) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_plan_bins():
    assert (spectrum.plan_tones(1).l1_if_bin, spectrum.plan_tones(1).l2_if_bin) == (18, 16)
    assert (spectrum.plan_tones(2).l1_if_bin, spectrum.plan_tones(2).l2_if_bin) == (19, 17)
    assert (spectrum.plan_tones(3).l1_if_bin, spectrum.plan_tones(3).l2_if_bin) == (40, 38)
    assert spectrum.plan_tones(3).period == pytest.approx(2 / F0)


@pytest.mark.parametrize("plan", [2, 3])
def test_plan_known_answer(tmp_path, capsys, plan):
    stop = START + spectrum.plan_tones(plan).period
    path = write(tmp_path / "tones.txt", plan_channels(plan, 21.0, 17.5, 33.0), stop=stop)
    # signoff hands a row's condition over as a number
    printed = printed_figures(capsys, [str(path), "--plan", f"{plan}.0"])
    assert printed["gain_l1_db"] == pytest.approx(21.0, abs=0.05)
    assert printed["gain_l2_db"] == pytest.approx(17.5, abs=0.05)
    assert printed["gain_min_db"] == pytest.approx(17.5, abs=0.05)
    assert printed["irr_min_db"] == pytest.approx(33.0, abs=0.2)


@pytest.mark.parametrize("gains", [(23.0, 16.0), (16.0, 23.0)])
def test_gain_min_takes_the_lower_port_in_both_orders(tmp_path, gains):
    path = write(tmp_path / "tones.txt", plan_channels(1, *gains))
    assert measure(path)["gain_min_db"] == pytest.approx(16.0, abs=0.05)


def test_plan_3_read_as_plan_1_misses_the_lower_band(tmp_path):
    # a plan 3 window read with plan 1's bins finds no tone where plan 1 puts them
    path = write(tmp_path / "tones.txt", plan_channels(3, 21.0, 17.5), stop=START + 2 / F0)
    figures = measure(path)
    assert figures["gain_l1_db"] < 0


def test_plan_1_waveform_is_too_short_for_plan_3(tmp_path, capsys):
    path = write(tmp_path / "tones.txt", channels(24.0, 37.0, 22.5, 31.0))
    assert spectrum.main([str(path), "--plan", "3"]) == 1
    assert "before the window's end" in capsys.readouterr().err


@pytest.mark.parametrize("plan", ["4", "0", "two", "", "2.5", "nan"])
def test_unknown_plan_fails(tmp_path, capsys, plan):
    path = write(tmp_path / "tones.txt", channels(24.0, 37.0, 22.5, 31.0))
    assert spectrum.main([str(path), "--plan", plan]) == 1
    assert "plan" in capsys.readouterr().err


# SUPPLY CURRENTS

def test_each_supply_is_printed_with_the_total(tmp_path, capsys):
    columns = channels(24.0, 37.0, 22.5, 31.0)
    columns["i(vlna)"] = lambda time: -4.6e-3 + 0 * time
    columns["i(vlo)"] = lambda time: -2.8e-3 + 1e-4 * np.sin(2 * np.pi * 137 * F0 * time)
    path = write(tmp_path / "tones.txt", columns)
    printed = printed_figures(capsys, [str(path), "--supplies", "i(vlna)", "i(vlo)"])
    assert printed["idd_lna_ma"] == pytest.approx(4.6, abs=1e-3)
    assert printed["idd_lo_ma"] == pytest.approx(2.8, abs=1e-3)
    assert printed["idd_ma"] == pytest.approx(7.4, abs=1e-3)


def test_supply_that_is_no_source_current_fails(tmp_path, capsys):
    columns = channels(24.0, 37.0, 22.5, 31.0)
    columns["v(vdd)"] = lambda time: 1.2 + 0 * time
    path = write(tmp_path / "tones.txt", columns)
    assert spectrum.main([str(path), "--supplies", "v(vdd)"]) == 1
    assert "not the current" in capsys.readouterr().err
