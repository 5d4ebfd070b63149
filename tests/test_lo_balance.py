import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import phase_caps  # noqa: E402


def netlist(tmp_path, couplings):
    """An extracted core whose LO nets carry 10 fF to vss and the given couplings, in fF."""
    lines = [".subckt core vss"]
    for nets in phase_caps.LO_NETS.values():
        for net in nets:
            lines.append(f"C{len(lines)} {net} vss 10f")
    for (first, second), value in couplings.items():
        lines.append(f"C{len(lines)} {first} {second} {value}f")
    lines.append(".ends")
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def rows(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines()[1:-1]:
        words = line.split()
        found[words[0]] = [float(word) for word in words[1:]]
    return found


def test_uncoupled_path_passes(tmp_path, capsys):
    assert phase_caps.main(["--lo", str(netlist(tmp_path, {}))]) == 0
    assert rows(capsys)["sw-sw"] == [0.0] * 5


def test_coupling_to_one_q_net_fails(tmp_path, capsys):
    path = netlist(tmp_path, {("lo_ip", "lo_qp"): 1.16, ("lo_in", "lo_qn"): 1.16})
    assert phase_caps.main(["--lo", str(path)]) == 1
    assert rows(capsys)["lo-lo"][4] == pytest.approx(2.32)


def test_equal_coupling_to_both_q_nets_passes(tmp_path, capsys):
    couplings = {("xmix_sw_ip", "xmix_sw_qp"): 0.3, ("xmix_sw_ip", "xmix_sw_qn"): 0.3,
                 ("xmix_sw_in", "xmix_sw_qp"): 0.2, ("xmix_sw_qn", "xmix_sw_in"): 0.2}
    assert phase_caps.main(["--lo", str(netlist(tmp_path, couplings))]) == 0
    assert rows(capsys)["sw-sw"][4] == pytest.approx(0.0)


def test_lo_against_sw_counts_both_directions(tmp_path, capsys):
    couplings = {("lo_ip", "xmix_sw_qp"): 0.06, ("xmix_sw_ip", "lo_qp"): 0.05}
    assert phase_caps.main(["--lo", str(netlist(tmp_path, couplings))]) == 1
    assert rows(capsys)["lo-sw"][0] == pytest.approx(0.11)


def test_missing_lo_net_fails(tmp_path, capsys):
    path = netlist(tmp_path, {})
    path.write_text(path.read_text().replace(" lo_qn ", " other "))
    assert phase_caps.main(["--lo", str(path)]) == 2
    assert "no net lo_qn" in capsys.readouterr().err
