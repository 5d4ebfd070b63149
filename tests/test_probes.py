import pytest

from duoband import bench, network, probes

SCHEMATIC = """
.subckt bias vdd vss pd ib
xmstart gate_p sense vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xmsense_off sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_diode gate_p gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24
.ends bias
"""

# two fingers of the diode, one written the other way round, and a dummy on vdd
EXTRACTED = """
.subckt bias vdd vss pd ib
X0 sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u
X1 vss sense gate_p vss sg13_lv_nmos w=0.3u l=2u
X2 gate_p gate_p vdd vdd sg13_lv_pmos w=10u l=1u
X3 vdd gate_p gate_p vdd sg13_lv_pmos w=10u l=1u
X4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u
C0 gate_p vss 2f
.ends bias
"""

BENCH = """* startup
.lib cornerMOSlv.lib mos_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.param vdd=1.2
vbias vdd_bias 0 {vdd}
.control
* save probes
tran 10n 30u
* probe start ids bias xdut.xbias sg13_lv_nmos gate_p sense vss
* probe branch ids bias xdut.xbias sg13_lv_pmos gate_p gate_p vdd
* probe headroom margin bias xdut.xbias sg13_lv_pmos gate_p gate_p vdd
.endc
.end
"""


def expanded(netlist):
    return probes.expand(BENCH, network.subcircuits(netlist)).splitlines()


def test_schematic_devices_are_found_by_their_nets():
    lines = expanded(SCHEMATIC)
    assert "let start = @n.xdut.xbias.xmstart.nsg13_lv_nmos[ids]" in lines
    assert "let branch = @n.xdut.xbias.xmp_diode.nsg13_lv_pmos[ids]" in lines


def test_fingers_either_way_round_are_summed_and_dummies_left_out():
    lines = expanded(EXTRACTED)
    assert "let start = @n.xdut.xbias.x1.nsg13_lv_nmos[ids]" in lines
    assert "let branch = @n.xdut.xbias.x2.nsg13_lv_pmos[ids] + @n.xdut.xbias.x3.nsg13_lv_pmos[ids]" in lines


def test_margin_is_the_least_over_fingers_point_by_point():
    lines = expanded(EXTRACTED)
    first = lines.index("let headroom = @n.xdut.xbias.x2.nsg13_lv_pmos[vds] - @n.xdut.xbias.x2.nsg13_lv_pmos[vdss]")
    assert lines[first + 1] == "let probe_margin = @n.xdut.xbias.x3.nsg13_lv_pmos[vds] - @n.xdut.xbias.x3.nsg13_lv_pmos[vdss]"
    assert lines[first + 2] == "let headroom = (headroom + probe_margin - abs(headroom - probe_margin)) / 2"


def test_save_line_holds_every_vector_read():
    save = next(line for line in expanded(EXTRACTED) if line.startswith("save "))
    assert save.split()[1:] == ["@n.xdut.xbias.x1.nsg13_lv_nmos[ids]", "@n.xdut.xbias.x2.nsg13_lv_pmos[ids]",
                                "@n.xdut.xbias.x3.nsg13_lv_pmos[ids]", "@n.xdut.xbias.x2.nsg13_lv_pmos[vds]",
                                "@n.xdut.xbias.x2.nsg13_lv_pmos[vdss]", "@n.xdut.xbias.x3.nsg13_lv_pmos[vds]",
                                "@n.xdut.xbias.x3.nsg13_lv_pmos[vdss]"]


def test_models_supply_and_circuit_lines_are_dropped():
    lines = expanded(SCHEMATIC)
    assert not any(line.startswith((".lib", ".param vdd", ".include")) for line in lines)
    assert "vbias vdd_bias 0 {vdd}" in lines


def test_a_probe_that_finds_nothing_stops_the_bench():
    moved = SCHEMATIC.replace("xmstart gate_p sense vss", "xmstart gate_p other vss")
    with pytest.raises(bench.BenchError, match="probe start"):
        expanded(moved)


def test_a_malformed_probe_stops_the_bench():
    with pytest.raises(bench.BenchError, match="a probe is"):
        probes.expand(BENCH.replace("margin bias", "least bias"), network.subcircuits(SCHEMATIC))


def test_figures_take_the_first_number_of_each_printed_line():
    log = "Circuit: x\nidd_lna_ma = 4.537\nwake_start          =  1.25e-06 at= 1.5e-05\nNote: no = sign here\n"
    assert probes.figures(log) == {"idd_lna_ma": "4.537", "wake_start": "1.25e-06"}


def test_a_wildcard_gate_finds_a_device_by_its_channel_alone():
    held = SCHEMATIC.replace("xmstart gate_p sense vss", "xmstart gate_p vdd vss")
    lines = probes.expand(BENCH.replace("sg13_lv_nmos gate_p sense vss", "sg13_lv_nmos gate_p * vss"),
                          network.subcircuits(held)).splitlines()
    assert "let start = @n.xdut.xbias.xmstart.nsg13_lv_nmos[ids]" in lines
