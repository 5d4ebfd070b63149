import numpy as np
import pytest

from duoband import port_load, spectrum

F0 = spectrum.F0_HZ
START = 100e-9
OUTPUT_OHMS = 1500 - 400j


def write_port(path, ohms, l1_open=0.02, l2_open=0.025):
    """Both ports as a Thevenin source behind OUTPUT_OHMS, loaded by ohms."""
    time = np.linspace(0, START + 1 / F0, 40001)
    columns = {}
    for name, bin_, open_volts in (("if1", 18, l1_open), ("if2", 16, l2_open)):
        loaded = open_volts / (1 + OUTPUT_OHMS / ohms)
        difference = np.real(loaded * np.exp(2j * np.pi * bin_ * F0 * time))
        columns[f"v({name}_p)"] = 0.7 + difference / 2
        columns[f"v({name}_n)"] = 0.7 - difference / 2
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(["time"] + list(columns)), comments="", fmt="%.12e")


def test_output_impedance_known_answer(tmp_path):
    for ohms in ("1e12", "20e3", "5e3", "2e3"):
        write_port(tmp_path / f"port_{ohms}.txt", float(ohms))
    impedances = port_load.output_impedance(port_load.table(tmp_path))
    for port in ("l1", "l2"):
        assert len(impedances[port]) == 3
        for value in impedances[port]:
            assert value.real == pytest.approx(OUTPUT_OHMS.real, rel=1e-3)
            assert value.imag == pytest.approx(OUTPUT_OHMS.imag, rel=1e-3)


def test_gain_falls_with_the_load(tmp_path, capsys):
    for ohms in ("1e12", "2e3"):
        write_port(tmp_path / f"port_{ohms}.txt", float(ohms))
    assert port_load.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    drop = float(printed["gain_l1_open_db"]) - float(printed["gain_l1_2000_ohm_db"])
    assert drop == pytest.approx(20 * np.log10(abs(1 + OUTPUT_OHMS / 2e3)), abs=0.01)


def test_no_open_run_fails(tmp_path, capsys):
    write_port(tmp_path / "port_5e3.txt", 5e3)
    write_port(tmp_path / "port_2e3.txt", 2e3)
    assert port_load.main([str(tmp_path)]) == 1
    assert "no run of the open port" in capsys.readouterr().err


def test_open_run_alone_fails(tmp_path, capsys):
    write_port(tmp_path / "port_1e12.txt", 1e12)
    assert port_load.main([str(tmp_path)]) == 1
    assert "at least one loaded run" in capsys.readouterr().err


def test_truncated_run_fails(tmp_path, capsys):
    write_port(tmp_path / "port_1e12.txt", 1e12)
    write_port(tmp_path / "port_2e3.txt", 2e3)
    path = tmp_path / "port_2e3.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert port_load.main([str(tmp_path)]) == 1
    assert "before the window's end" in capsys.readouterr().err
