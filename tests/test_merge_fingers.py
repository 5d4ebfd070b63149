import importlib.util
from pathlib import Path

import pytest

from duoband import network

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged_lines():
    text = merge_fingers.merge((CASES / "core_fingers.spice").read_text())
    return [line for _, line in network.logical_lines(text, "merged")]


def params(line):
    return {key: network.value(text) for key, text in (word.split("=") for word in line.split() if "=" in word)
            if key != "pre_layout"}


def test_fingers_either_way_round_fold_into_one_device():
    switches = [line for line in merged_lines() if "sg13_lv_nmos" in line]
    assert len(switches) == 2
    folded = next(line for line in switches if "i_p" in line.split()[1:4])
    assert folded.split()[1:5] == ["i_p", "xmix_sw_ip", "xmix_drain_a", "vss"]
    found = params(folded)
    assert found["w"] == pytest.approx(14e-6)
    assert found["ng"] == 2
    # the second finger has its drain on xmix_drain_a, so its source area lands on i_p's side
    assert found["ad"] == pytest.approx(1.33e-12 + 1.33e-12)
    assert found["as"] == pytest.approx(2.38e-12 + 1.33e-12)
    assert found["pd"] == pytest.approx(7.38e-6 + 7.38e-6)
    assert found["ps"] == pytest.approx(14.68e-6 + 7.38e-6)


def test_a_switch_on_the_other_drain_stays_apart():
    other = [line for line in merged_lines() if "xmix_drain_b" in line.split()]
    assert len(other) == 1
    assert params(other[0])["w"] == pytest.approx(7e-6)
    assert params(other[0])["ng"] == 1


def test_decoupling_units_become_one_instance_with_m():
    units = [line for line in merged_lines() if "sg13_hv_nmos" in line]
    assert len(units) == 1
    found = params(units[0])
    assert found["m"] == 3
    assert found["w"] == pytest.approx(20e-6)


def test_resistors_and_mim_units_are_kept_one_a_unit():
    lines = merged_lines()
    assert sum("rsil" in line for line in lines) == 2
    assert sum("cap_cmim" in line for line in lines) == 1
    assert sum(line.startswith("Rfloat0") for line in lines) == 1


def test_wiring_capacitors_between_the_same_nets_are_summed():
    wiring = {tuple(line.split()[1:3]): network.value(line.split()[3]) for line in merged_lines() if line.startswith("Cw")}
    assert wiring[("i_n", "i_p")] == pytest.approx(3e-15)
    assert wiring[("i_p", "vss")] == pytest.approx(3e-15)
    assert len(wiring) == 2


def test_garbled_netlists_fail():
    text = (CASES / "core_fingers.spice").read_text()
    with pytest.raises(network.NetlistError, match="without four nets, w and l"):
        merge_fingers.merge(text.replace(" w=7u l=0.13u pre_layout=0\nX1", " pre_layout=0\nX1"))
    with pytest.raises(network.NetlistError, match="not an element"):
        merge_fingers.merge(text.replace("Cw2", "Lw2"))
    with pytest.raises(network.NetlistError, match="has no .ends"):
        merge_fingers.merge(text.replace(".ends core", ""))
    with pytest.raises(network.NetlistError, match="not a number"):
        merge_fingers.merge(text.replace("l=0.13u", "l=x", 1))


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers:" in capsys.readouterr().err


def test_folded_fingers_take_the_model_default_pre_layout():
    folded = next(line for line in merged_lines() if "sg13_lv_nmos" in line and "i_p" in line.split()[1:4])
    assert "ng=2" in folded.split()
    assert "pre_layout" not in folded


def test_a_single_finger_keeps_magics_pre_layout():
    single = next(line for line in merged_lines() if "sg13_lv_nmos" in line and "xmix_drain_b" in line.split())
    assert "ng=1" in single.split()
    assert "pre_layout=0" in single.split()
