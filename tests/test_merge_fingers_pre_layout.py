import importlib.util
from pathlib import Path

from duoband import network

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged_transistors():
    text = merge_fingers.merge((CASES / "core_fingers.spice").read_text())
    return [line for _, line in network.logical_lines(text, "merged") if "sg13_lv_nmos" in line]


def test_folded_fingers_take_the_model_default_pre_layout():
    folded = next(line for line in merged_transistors() if "i_p" in line.split()[1:4])
    assert "ng=2" in folded.split()
    assert "pre_layout" not in folded


def test_a_single_finger_keeps_magics_pre_layout():
    single = next(line for line in merged_transistors() if "xmix_drain_b" in line.split())
    assert "ng=1" in single.split()
    assert "pre_layout=0" in single.split()
