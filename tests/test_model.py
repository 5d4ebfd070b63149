import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from duoband import model, network

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
IF_L1_HZ = 18 * 10.23e6

# Element values at tt, 27 C, from the model bench's element deck (ngspice, the kit's models), at the IF
NOMINAL = {
    ("rsil", 0.5e-6, 23.42e-6): ("r", 333.27),
    ("rppd", 2e-6, 7.5e-6): ("r", 1004.19),
    ("rppd", 1e-6, 77.6e-6): ("r", 20007.0),
    ("cap_cmim", 12.37e-6, 12.37e-6): ("c", 231.5e-15),
    ("cap_cmim", 10e-6, 10e-6): ("c", 151.6e-15),
    ("sg13_lv_nmos", 20e-6, 0.13e-6): ("g", 32.6e-15),
}


def nominal_values(net, frequency):
    values = {}
    omega = 2 * math.pi * frequency
    for element in net.passives + net.gates:
        if element.model in ("resistor", "capacitor"):
            continue
        key = (element.model, element.params["w"], element.params["l"])
        match = [entry for size, entry in NOMINAL.items() if size[0] == key[0] and
                 math.isclose(size[1], key[1], rel_tol=1e-6) and math.isclose(size[2], key[2], rel_tol=1e-6)]
        assert match, f"no nominal value for {key}"
        kind, amount = match[0]
        y = 1 / amount if kind == "r" else 1j * omega * amount
        values[element.signature] = np.array([[y]]) if kind == "g" else np.array([[y, -y], [-y, y]])
    return values


def core_text(polyphase=None):
    files = [CIRCUITS / "mixer.sp", polyphase or CIRCUITS / "polyphase.sp", CIRCUITS / "if_load.sp", CIRCUITS / "core.sp"]
    return "\n".join(Path(path).read_text() for path in files)


def core_network(text):
    return network.receiver_network(network.subcircuits(text, "core"))[0]


def ideal_tones(l1_error=(0.0, 0.0), l2_error=(0.0, 0.0)):
    return {band: model.Tone(band, 1.0, model.iq_pair(*error, band))
            for band, error in (("l1", l1_error), ("l2", l2_error))}


# Port l1 passes the L1 tone's sequence (negative) at every frequency; port l2 the positive.
IDEAL = {"l1": {"l1": (0, 1), "l2": (0, 1)}, "l2": {"l1": (1, 0), "l2": (1, 0)}}


# MIXER ERRORS BEHIND AN IDEAL FILTER

# A quadrature error of the mixer reaches both tones; an LO phase error turns its sign between them.

def test_two_degree_phase_error_alone():
    assert model.ideal_rejection_db(0.0, 2.0) == pytest.approx(35.2, abs=0.05)
    tones = ideal_tones(l1_error=(0.0, 2.0), l2_error=(0.0, -2.0))
    for port in ("l1", "l2"):
        assert model.channel_rejection(port, tones, IDEAL[port]) == pytest.approx(35.2, abs=0.05)


def test_two_percent_gain_error_alone():
    gain_db = 20 * math.log10(1.02)
    assert model.ideal_rejection_db(gain_db, 0.0) == pytest.approx(40.09, abs=0.02)
    tones = ideal_tones(l1_error=(gain_db, 0.0), l2_error=(gain_db, 0.0))
    for port in ("l1", "l2"):
        assert model.channel_rejection(port, tones, IDEAL[port]) == pytest.approx(40.09, abs=0.02)


def test_each_port_takes_the_other_tones_error():
    tones = ideal_tones(l1_error=(0.0, 2.0))
    assert model.channel_rejection("l2", tones, IDEAL["l2"]) == pytest.approx(35.2, abs=0.05)
    assert model.channel_rejection("l1", tones, IDEAL["l1"]) > 80

    gain_db = 20 * math.log10(1.02)
    tones = ideal_tones(l2_error=(gain_db, 0.0))
    assert model.channel_rejection("l1", tones, IDEAL["l1"]) == pytest.approx(40.0, abs=0.02)
    assert model.channel_rejection("l2", tones, IDEAL["l2"]) > 80


def test_quadrature_error_round_trip():
    for band in ("l1", "l2"):
        i, q = model.iq_pair(0.3, -1.5, band)
        gain, phase = model.quadrature_error(i, q, band)
        assert gain == pytest.approx(0.3)
        assert phase == pytest.approx(-1.5)


def test_lo_error_interpolation():
    pair_90 = model.iq_pair(0.0, 0.5, "l1")
    pair_92 = model.iq_pair(0.1, 2.5, "l1")
    gain, phase = model.quadrature_error(*model.lo_error_pair(pair_90, pair_92, 4.0), "l1")
    assert gain == pytest.approx(0.2)
    assert phase == pytest.approx(4.5)


# POLYPHASE NETWORK

ONE_STAGE = """
.subckt core i_p q_p i_n q_n oa ob oc od vss
rsa i_p vss 1k
rsb q_p vss 1k
rsc i_n vss 1k
rsd q_n vss 1k
r1 i_p oa 1k
r2 q_p ob 1k
r3 i_n oc 1k
r4 q_n od 1k
c1 i_p ob 1p
c2 q_p oc 1p
c3 i_n od 1p
c4 q_n oa 1p
.ends
"""


def test_one_stage_filter_at_its_pole():
    library = network.subcircuits(ONE_STAGE)
    net = network.network(network.flatten(library, "core"))
    pole = 1 / (2 * math.pi * 1e3 * 1e-12)
    filters = model.Filters.solve(net, pole, {}, outputs=("i_p", "i_n", "q_p", "q_n"), ports={"out": ("oa", "oc")})
    # the capacitor from d to oa cancels the sequence with Q lagging I, and passes the other at sqrt(2)
    for q_sign, expected in ((-1j, 0.0), (1j, math.sqrt(2))):
        voltages = np.array([0.5, -0.5, 0.5 * q_sign, -0.5 * q_sign])   # i_p, i_n, q_p, q_n; a - c = 1
        port = filters.ports["out"] @ filters.norton(voltages)
        assert abs(port) == pytest.approx(expected, abs=1e-9)


def test_drawn_filters_reject_the_image_sequence():
    net = core_network(core_text())
    values = nominal_values(net, IF_L1_HZ)
    filters = model.Filters.solve(net, IF_L1_HZ, values, ports=network.PORTS)
    positive, negative = filters.sequence_response("l1")
    assert 20 * math.log10(abs(negative) / abs(positive)) > 40
    positive, negative = filters.sequence_response("l2")
    assert 20 * math.log10(abs(positive) / abs(negative)) > 40


# NETLIST FAULTS

def test_missing_segment_fails_plainly():
    text = "\n".join(line for line in core_text().splitlines() if not line.startswith("xr2b3 "))
    with pytest.raises(network.NetlistError, match="filter l1 stage 2 phase b: no resistor path"):
        core_network(text)


def test_missing_capacitor_fails_plainly():
    text = "\n".join(line for line in core_text().splitlines() if not line.startswith(("xc3c1 ", "xc3c2 ")))
    with pytest.raises(network.NetlistError, match="filter l1 stage 3 phase c: no capacitor"):
        core_network(text)


def test_garbled_value_fails_plainly():
    text = core_text().replace("xr1b2 r1b1 r1b2 vss rsil w=0.5u l=23.42u", "xr1b2 r1b1 r1b2 vss rsil w=0.5u l=2o.42u")
    with pytest.raises(network.NetlistError, match="'2o.42u' is not a number"):
        core_network(text)


def test_missing_node_fails_plainly():
    text = core_text().replace("xr1b2 r1b1 r1b2 vss rsil", "xr1b2 r1b1 r1b2 rsil")
    with pytest.raises(network.NetlistError, match="gives 2 nodes to rsil, which takes 3"):
        core_network(text)


def test_element_without_a_value_fails_plainly():
    net = core_network(core_text())
    values = nominal_values(net, IF_L1_HZ)
    values.pop(next(element.signature for element in net.passives if element.model == "rsil"))
    with pytest.raises(model.ModelError, match="no value at this corner"):
        model.Filters.solve(net, IF_L1_HZ, values, ports=network.PORTS)


# PLANTED FAULT F2

def l1_rejection(net):
    """Image rejection at the L1 port with ideal quadrature and equal front-end gain, filters alone."""
    responses = {}
    for band, bin_ in (("l1", 18), ("l2", 16)):
        frequency = bin_ * 10.23e6
        filters = model.Filters.solve(net, frequency, nominal_values(net, frequency), ports=network.PORTS)
        responses[band] = filters.sequence_response("l1")
    return model.channel_rejection("l1", ideal_tones(), responses)


def test_f2_stage_copy_slip_moves_the_model(tmp_path):
    (tmp_path / "circuits").mkdir()
    copy = tmp_path / "circuits" / "polyphase.sp"
    copy.write_text((CIRCUITS / "polyphase.sp").read_text())
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "f2_stage_copy_slip.patch")],
                   cwd=tmp_path, check=True)
    assert copy.read_text() != (CIRCUITS / "polyphase.sp").read_text()

    assert l1_rejection(core_network(core_text())) > 40
    assert l1_rejection(core_network(core_text(copy))) < 30


# NOISE

def test_resistor_noise_of_two_in_parallel():
    text = """
.subckt core i_p i_n q_p q_n vss
r1 i_p vss 1k
r2 i_p vss 1k
r3 i_n vss 1k
r4 q_p vss 1k
r5 q_n vss 1k
.ends
"""
    net = network.network(network.flatten(network.subcircuits(text), "core"))
    matrix = model.admittance_matrix(net, 1e8, {})
    selector = np.zeros(len(net.nodes))
    selector[net.index("i_p")] = 1
    transfer = np.linalg.solve(matrix.T, selector)
    expected = 4 * model.BOLTZMANN * 300.0 * 500.0
    assert model.resistor_noise(net, 1e8, {}, transfer, 300.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("kelvin, expected_db", [(358.15, 3.49), (253.15, 2.72)])
def test_matched_pad_of_loss_two_at_its_own_temperature(kelvin, expected_db):
    # A matched pad of loss L at temperature T has F = 1 + (L - 1) T / 290 K. Referred to the EMF,
    # it adds (L - 1) times the source's own noise at T.
    source = 4 * model.BOLTZMANN * kelvin * model.SOURCE_OHMS
    loss = 2.0
    assert model.db(model.noise_factor(source * loss, kelvin)) == pytest.approx(expected_db, abs=0.01)


def test_noise_factor_takes_out_the_source_at_its_own_temperature():
    source_only = 4 * model.BOLTZMANN * 300.0 * model.SOURCE_OHMS
    assert model.noise_factor(source_only, 300.0) == pytest.approx(1.0)
    assert model.noise_factor(2 * source_only, 300.0) == pytest.approx(1 + 300.0 / 290.0)
    assert model.cascade(1.2, 0.3, 0.5) == pytest.approx(2.0)


def test_yield_needs_a_model_run(tmp_path):
    from duoband import yield_curves
    with pytest.raises(yield_curves.YieldError, match="no model.json"):
        yield_curves.load(tmp_path)


# YIELD BOUND

def test_yield_lower_bound_known_answers():
    from duoband import yield_curves
    # every draw passing: the bound solves p^n = 1 - confidence
    assert yield_curves.yield_lower_bound(2000, 2000) == pytest.approx(0.05 ** (1 / 2000), rel=1e-9)
    assert yield_curves.yield_lower_bound(1, 1) == pytest.approx(0.05, rel=1e-9)
    assert yield_curves.yield_lower_bound(0, 100) == 0.0
    # half of 100 draws lies well under one half
    assert 0.40 < yield_curves.yield_lower_bound(50, 100) < 0.45


@pytest.mark.parametrize("passed, draws", [(5, 4), (-1, 10), (0, 0)])
def test_yield_lower_bound_rejects_impossible_counts(passed, draws):
    from duoband import yield_curves
    with pytest.raises(yield_curves.YieldError, match="is no yield"):
        yield_curves.yield_lower_bound(passed, draws)
