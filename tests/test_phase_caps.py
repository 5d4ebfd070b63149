import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import phase_caps  # noqa: E402


def netlist(tmp_path, loads, extra=""):
    """An extracted core whose phase nets carry the given capacitance to vss, in fF."""
    lines = [".subckt core vss"]
    for _, nets in phase_caps.NODES:
        for net in nets:
            lines.append(f"C{len(lines)} {net} vss {loads.get(net, 50.0)}f")
    lines += [extra, ".ends"]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def table(capsys):
    rows = {}
    for line in capsys.readouterr().out.splitlines()[1:-1]:
        words = line.rsplit(None, 5)
        rows[words[0]] = [float(word) for word in words[1:]]
    return rows


def test_balanced_nodes_pass(tmp_path, capsys):
    assert phase_caps.main([str(netlist(tmp_path, {}))]) == 0
    assert table(capsys)["l1 stage 1"] == [50.0, 50.0, 50.0, 50.0, 0.0]


@pytest.mark.parametrize("net, sign", [("xppf_l2_s2a", 1), ("xppf_l2_s2b", -1)])
def test_imbalance_in_either_phase_fails(tmp_path, capsys, net, sign):
    assert phase_caps.main([str(netlist(tmp_path, {net: 52.0}))]) == 1
    assert table(capsys)["l2 stage 2"][4] == pytest.approx(2.0 * sign)


def test_pattern_that_loads_a_and_d_has_no_i_to_q_part(tmp_path, capsys):
    loads = {"if1_p": 52.0, "l1_qb": 52.0}
    assert phase_caps.main([str(netlist(tmp_path, loads))]) == 0
    assert table(capsys)["l1 outputs"][4] == pytest.approx(0.0)


def test_coupling_counts_on_both_nets(tmp_path, capsys):
    path = netlist(tmp_path, {}, extra="Cx i_p q_p 0.8f")
    assert phase_caps.main([str(path)]) == 0
    assert table(capsys)["mixer outputs"][:2] == [50.8, 50.8]


def test_missing_net_fails(tmp_path, capsys):
    path = netlist(tmp_path, {})
    path.write_text(path.read_text().replace(" l2_qb ", " other "))
    assert phase_caps.main([str(path)]) == 2
    assert "no net l2_qb" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    path = netlist(tmp_path, {}, extra="Cx i_p vss fifty")
    assert phase_caps.main([str(path)]) == 2


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core vss\n.ends\n")
    assert phase_caps.main([str(path)]) == 2
