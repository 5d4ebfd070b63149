import math

import numpy as np
import pytest

from duoband import compression, spectrum
from test_spectrum import CASES, channels, tone, write

SCHEDULE = compression.Staircase()
PERIOD = 1 / spectrum.F0_HZ
STEP = 20e-12  # the staircase is long, and a 20 ps grid still resolves the 18 f0 IF finely


def soft_limit(gain_db, p1db_dbm):
    """Gain against input level for a port that compresses by exactly 1 dB at p1db_dbm."""
    def gain(level):
        excess = 10 ** ((level - p1db_dbm) / 10)
        return gain_db - 10 * math.log10(1 + excess * (10 ** 0.1 - 1))
    return gain


def staircase(l1_p1db, l2_p1db, quad_floor=0.1e-3, windows=None):
    """Columns of a staircase run: each window's port voltages, drives and quad currents."""
    gains = {"l1": soft_limit(24.0, l1_p1db), "l2": soft_limit(22.0, l2_p1db)}
    schedule = windows or SCHEDULE.windows()
    starts = np.array([start for start, _, _ in schedule])
    reference = spectrum.Tones().reference_volts

    def per_window(values):
        """A column that holds values[k] over window k and the guard before it."""
        table = np.array(values)
        return lambda time: table[np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(schedule) - 1)]

    def port_voltage(band, sign):
        wanted = per_window([reference * 10 ** (level / 20 + 2.5) * 10 ** (gains[band](level) / 20)
                             if drive in (band, "both") else 0.0 for _, drive, level in schedule])
        bin_ = 18 if band == "l1" else 16
        return lambda time: 0.8 + sign * wanted(time) * tone(time, 0.5, bin_)

    def drive(band):
        return per_window([compression.emf(level) if drive in (band, "both") else 0.0 for _, drive, level in schedule])

    return {"v(if1_p)": port_voltage("l1", 1), "v(if1_n)": port_voltage("l1", -1),
            "v(if2_p)": port_voltage("l2", 1), "v(if2_n)": port_voltage("l2", -1),
            "v(amp_l1)": drive("l1"), "v(amp_l2)": drive("l2"),
            "quad_a": lambda time: quad_floor + 0.3e-3 * (1 + tone(time, 1.0, 18)),
            "quad_b": lambda time: 0.4e-3 + 0 * time}


def stop():
    return SCHEDULE.windows()[-1][0] + PERIOD


def measure(tmp_path, columns):
    path = write(tmp_path / "compression.txt", columns, stop=stop(), largest_step=STEP)
    return compression.staircase_table(spectrum.read_waveform(path))


# KNOWN ANSWERS

@pytest.mark.parametrize("l1, l2", [(-28.0, -26.0), (-26.0, -28.0)])
def test_lower_band_sets_the_point_in_either_order(tmp_path, l1, l2):
    table, _ = measure(tmp_path, staircase(l1, l2))
    point, reached, bracketed = compression.compression_point(table)
    assert reached and bracketed
    assert point == pytest.approx(-28.0, abs=0.4)


def test_knee_under_the_first_level_is_flagged_and_reads_low(tmp_path, capsys):
    path = write(tmp_path / "compression.txt", staircase(-34.7, -30.0), stop=stop(), largest_step=STEP)
    assert compression.main(["staircase", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["ip1db_reached"] == "1"
    assert printed["ip1db_bracketed"] == "0"
    assert float(printed["ip1db_dbm"]) < -34.7


def test_each_level_is_read_against_its_own_drive(tmp_path):
    table, _ = measure(tmp_path, staircase(-10.0, -10.0))
    assert table["l1"][0] == (-50.0, pytest.approx(24.0, abs=0.05))
    assert table["l2"][-1][1] == pytest.approx(soft_limit(22.0, -10.0)(SCHEDULE.levels_dbm[-1]), abs=0.05)
    assert [level for level, _ in table["l2"]] == [-50.0, *SCHEDULE.levels_dbm]


def test_least_quad_current_of_each_window(tmp_path):
    _, quads = measure(tmp_path, staircase(-30.0, -30.0, quad_floor=-0.05e-3))
    assert len(quads) == 5
    assert min(least for _, _, least in quads) == pytest.approx(-0.05e-3, abs=5e-6)


def test_no_compression_within_the_levels_is_reported_as_a_bound(tmp_path, capsys):
    path = write(tmp_path / "compression.txt", staircase(-5.0, -5.0), stop=stop(), largest_step=STEP)
    assert compression.main(["staircase", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ip1db_dbm"]) == SCHEDULE.levels_dbm[-1]
    assert printed["ip1db_reached"] == "0"
    assert printed["ip1db_bracketed"] == "0"
    assert float(printed["gain_l1_at_m50dbm_db"]) == pytest.approx(24.0, abs=0.05)
    assert float(printed["quad_current_min_ma"]) == pytest.approx(0.1, abs=0.005)


def test_interpolation_between_levels():
    assert compression.crossing([-40.0, -30.0, -20.0], np.array([0.0, 0.5, 1.5])) == pytest.approx(-25.0)
    assert compression.crossing([-40.0, -30.0], np.array([0.0, 0.5])) is None


# BAD INPUT MUST FAIL

def test_drive_that_disagrees_with_the_schedule_fails(tmp_path):
    shifted = [(start, band, level + 3 * (band == "l2")) for start, band, level in SCHEDULE.windows()]
    with pytest.raises(spectrum.WaveformError, match="the schedule expects"):
        measure(tmp_path, staircase(-30.0, -30.0, windows=shifted))


def test_truncated_staircase_fails(tmp_path):
    path = write(tmp_path / "compression.txt", staircase(-30.0, -30.0), stop=stop() - 20e-9, largest_step=STEP)
    assert compression.main(["staircase", str(path)]) == 1


def test_missing_drive_vector_fails(tmp_path):
    columns = staircase(-30.0, -30.0)
    del columns["v(amp_l2)"]
    with pytest.raises(spectrum.WaveformError, match="no vector v\\(amp_l2\\)"):
        measure(tmp_path, columns)


# SWITCH CURRENTS

def test_switches_of_a_schematic_core():
    probes = compression.switch_probes((CASES / "core_schematic.spice").read_text())
    assert probes["a"] == [f"@n.xdut.xcore.xmix.xsa_{phase}.nsg13_lv_nmos[ids]" for phase in ("ip", "in", "qp", "qn")]
    assert len(probes["b"]) == 4


def test_switches_of_an_extracted_core_either_way_round():
    probes = compression.switch_probes((CASES / "core_extracted.spice").read_text())
    assert probes["a"] == ["@n.xdut.xcore.x0.nsg13_lv_nmos[ids]", "@n.xdut.xcore.x1.nsg13_lv_nmos[ids]"]
    assert probes["b"] == ["@n.xdut.xcore.x2.nsg13_lv_nmos[ids]"]
    lines = compression.probe_lines(probes)
    assert lines["* QUAD CURRENTS"].splitlines() == [
        "let quad_a = @n.xdut.xcore.x0.nsg13_lv_nmos[ids] + @n.xdut.xcore.x1.nsg13_lv_nmos[ids]",
        "let quad_b = @n.xdut.xcore.x2.nsg13_lv_nmos[ids]"]


def test_netlist_without_switches_fails():
    text = (CASES / "core_extracted.spice").read_text().replace("xmix_sw_i", "lo_i")
    with pytest.raises(spectrum.WaveformError, match="no switch"):
        compression.switch_probes(text)
    with pytest.raises(spectrum.WaveformError, match="no core"):
        compression.switch_probes(".subckt mixer a b\n.ends\n")


# TWO-TONE SWEEP

def sweep_folder(tmp_path, levels, l1_p1db, l2_p1db):
    l1, l2 = soft_limit(24.0, l1_p1db), soft_limit(22.0, l2_p1db)
    for level in levels:
        scale = 20 * math.log10(spectrum.Tones(available_dbm=level).reference_volts / spectrum.Tones().reference_volts)
        write(tmp_path / f"tones_{level:g}dbm.txt", channels(l1(level) + scale, 35.0, l2(level) + scale, 35.0))
    return tmp_path


def test_two_tone_sweep_reads_each_file_against_its_own_level(tmp_path, capsys):
    folder = sweep_folder(tmp_path, [-60, -40, -34, -30, -27, -24], -33.0, -30.0)
    assert compression.main(["sweep", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["two_tone_ip1db_dbm"]) == pytest.approx(-33.0, abs=0.4)


def test_two_tone_sweep_with_too_few_levels_fails(tmp_path):
    sweep_folder(tmp_path, [-60, -40], -30.0, -30.0)
    assert compression.main(["sweep", str(tmp_path)]) == 1


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compression.main(["run"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
