import math

import numpy as np
import pytest

from duoband import compression, spectrum
from test_spectrum import START, channels, write


def soft_limit(gain_db, p1db_dbm):
    """Gain against input level for a port that compresses by exactly 1 dB at p1db_dbm."""
    def gain(level):
        excess = 10 ** ((level - p1db_dbm) / 10)
        return gain_db - 10 * math.log10(1 + excess * (10 ** 0.1 - 1))
    return gain


def folder_of(tmp_path, levels, l1_p1db, l2_p1db):
    l1, l2 = soft_limit(24.0, l1_p1db), soft_limit(22.0, l2_p1db)
    for level in levels:
        # the reference voltage moves with the level, so the written gain is relative to it
        scale = 20 * math.log10(spectrum.Tones(available_dbm=level).reference_volts / spectrum.Tones().reference_volts)
        write(tmp_path / f"tones_{level:g}dbm.txt", channels(l1(level) + scale, 35.0, l2(level) + scale, 35.0))
    return tmp_path


LEVELS = [-60, -40, -34, -30, -27, -24]


@pytest.mark.parametrize("l1, l2", [(-31.0, -28.0), (-28.0, -31.0)])
def test_lower_port_sets_the_point_in_either_order(tmp_path, l1, l2):
    table = compression.gains(folder_of(tmp_path, LEVELS, l1, l2), START)
    point, reached = compression.compression_point(table)
    assert reached
    assert point == pytest.approx(-31.0, abs=0.4)


def test_reads_gain_of_each_level_against_its_own_reference(tmp_path):
    table = compression.gains(folder_of(tmp_path, LEVELS, -10.0, -10.0), START)
    assert table[-60.0][0] == pytest.approx(24.0, abs=0.05)
    assert table[-24.0][1] == pytest.approx(22.0 - 10 * math.log10(1 + 10 ** -1.4 * (10 ** 0.1 - 1)), abs=0.05)


def test_no_compression_within_the_levels_is_reported_as_a_bound(tmp_path, capsys):
    folder = folder_of(tmp_path, LEVELS, -5.0, -5.0)
    assert compression.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ip1db_dbm"]) == -24.0
    assert printed["ip1db_reached"] == "0"


def test_interpolation_between_levels():
    assert compression.crossing([-40.0, -30.0, -20.0], np.array([0.0, 0.5, 1.5])) == pytest.approx(-25.0)
    assert compression.crossing([-40.0, -30.0], np.array([0.0, 0.5])) is None


def test_too_few_levels_fail(tmp_path):
    folder_of(tmp_path, [-60, -40], -30.0, -30.0)
    assert compression.main([str(tmp_path)]) == 1


def test_truncated_level_fails(tmp_path):
    folder = folder_of(tmp_path, LEVELS, -30.0, -30.0)
    write(folder / "tones_-27dbm.txt", channels(20.0, 35.0, 20.0, 35.0), stop=START + 50e-9)
    assert compression.main([str(folder)]) == 1
