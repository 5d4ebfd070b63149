"""Image rejection and noise of the receiver from its blocks' parameters.

Conventions. A tone's I and Q are the differential Norton currents of the mixer's I and Q outputs at
its IF, per volt at the transconductor gate. The positive sequence has Q lagging I by 90 degrees and
the negative sequence Q leading I, so P = (I + jQ)/2 and N = (I - jQ)/2. A tone above the LO (L1)
comes out with Q leading I and a tone below it (L2) with Q lagging I.
"""

import math
from dataclasses import dataclass

import numpy as np

from duoband.network import TRANSISTORS

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHMS = 50.0
QUADRATURE = {"l1": 90.0, "l2": -90.0}  # angle of Q against I for a tone of each band


class ModelError(Exception):
    pass


# MIXER

def sequences(i, q):
    """Positive and negative sequence components of an I/Q pair."""
    return (i + 1j * q) / 2, (i - 1j * q) / 2


def quadrature_error(i, q, band):
    """Gain ratio |Q/I| in dB and phase error in degrees of a tone's I/Q pair."""
    ratio = q / i
    phase = math.degrees(np.angle(ratio)) - QUADRATURE[band]
    return 20 * math.log10(abs(ratio)), (phase + 180) % 360 - 180


def iq_pair(gain_error_db, phase_error_deg, band, i=1.0):
    """The I/Q pair of a tone with the given quadrature error."""
    angle = math.radians(QUADRATURE[band] + phase_error_deg)
    return i, i * 10 ** (gain_error_db / 20) * complex(math.cos(angle), math.sin(angle))


def lo_error_pair(pair_90, pair_92, lo_error_deg):
    """A tone's I/Q pair at another LO quadrature error, from its pairs at 90 and 92 degrees.

    Q/I is interpolated in log magnitude and in phase, linearly in the LO error.
    """
    (i90, q90), (i92, q92) = pair_90, pair_92
    ratio_90, ratio_92 = q90 / i90, q92 / i92
    step = np.log(ratio_92 / ratio_90) / 2.0
    return i90, i90 * ratio_90 * np.exp(step * lo_error_deg)


# POLYPHASE FILTER

def sequence_response(alpha, beta):
    """A port's response to the positive and negative sequence, from its responses to I and to Q.

    A port voltage alpha I + beta Q is (alpha - j beta) P + (alpha + j beta) N.
    """
    return alpha - 1j * beta, alpha + 1j * beta


def port_voltage(i, q, response):
    """Port voltage of a tone from its I/Q pair and the port's sequence response."""
    positive, negative = sequences(i, q)
    t_positive, t_negative = response
    return t_positive * positive + t_negative * negative


def element_admittance(element, frequency, values):
    """Admittance matrix of one element between its terminals, at one frequency.

    values maps an element's signature to its admittance matrix at the corner and frequency.
    """
    omega = 2 * math.pi * frequency
    if element.model == "resistor":
        y = 1 / element.params["value"]
    elif element.model == "capacitor":
        y = 1j * omega * element.params["value"]
    else:
        if element.signature not in values:
            raise ModelError(f"{element.where}: no value at this corner for {element.name} ({element.model})")
        return np.asarray(values[element.signature])
    return np.array([[y, -y], [-y, y]])


def admittance_matrix(net, frequency, values):
    """Nodal admittance matrix of the network; nets off the network are AC grounds."""
    matrix = np.zeros((len(net.nodes), len(net.nodes)), dtype=complex)
    for element in net.passives + net.gates:
        stamp(net, element, element_admittance(element, frequency, values), matrix)
    return matrix


def ends(element):
    """The nets that an element loads: a gate load's gate, or a two-terminal element's two ends."""
    return element.nodes[1:2] if element.model in TRANSISTORS else element.nodes[:2]


def stamp(net, element, y, matrix):
    """Adds an element's admittance to the nodal matrix; terminals off the network are grounds."""
    index = net.positions
    for row, a in enumerate(ends(element)):
        for col, b in enumerate(ends(element)):
            if a in index and b in index:
                matrix[index[a], index[b]] += y[row, col]


def transimpedances(net, matrix, sources):
    """Node voltages per unit current injected at each source node: one column a source."""
    injection = np.zeros((len(net.nodes), len(sources)), dtype=complex)
    for column, node in enumerate(sources):
        injection[net.index(node), column] = 1
    try:
        return np.linalg.solve(matrix, injection)
    except np.linalg.LinAlgError:
        raise ModelError("the network's admittance matrix is singular: a net floats") from None


OUTPUTS = ("i_p", "i_n", "q_p", "q_n")


@dataclass
class Filters:
    """The mixer's output network at one frequency, reduced to its four outputs and the ports."""
    drive: np.ndarray        # 4x4 impedance among i_p, i_n, q_p, q_n
    ports: dict              # port: 1x4 transimpedance from the four outputs to the port's voltage

    @classmethod
    def solve(cls, net, frequency, values, outputs=OUTPUTS, ports=None):
        return cls.from_matrix(net, admittance_matrix(net, frequency, values), outputs, ports)

    @classmethod
    def from_matrix(cls, net, matrix, outputs=OUTPUTS, ports=None):
        columns = transimpedances(net, matrix, outputs)
        rows = [net.index(node) for node in outputs]
        found = {port: columns[net.index(p)] - columns[net.index(n)] for port, (p, n) in ports.items()}
        return cls(columns[rows], found)

    def norton(self, voltages):
        """Norton currents at the four outputs that set the given output voltages."""
        return np.linalg.solve(self.drive, np.asarray(voltages, dtype=complex))

    def sequence_response(self, port):
        """The port's response to each sequence of differential I and Q Norton currents."""
        row = self.ports[port]
        alpha = (row[0] - row[1]) / 2
        beta = (row[2] - row[3]) / 2
        return sequence_response(alpha, beta)


def differential_pair(currents):
    """I and Q from the Norton currents at i_p, i_n, q_p, q_n, and the common-mode share."""
    i = currents[0] - currents[1]
    q = currents[2] - currents[3]
    common = abs(currents[0] + currents[1]) + abs(currents[2] + currents[3])
    return i, q, common / (abs(i) + abs(q))


# IMAGE REJECTION

def image_rejection_db(wanted, image):
    """Ratio of the wanted tone to the image at one port, in dB."""
    if abs(image) == 0:
        return math.inf
    return 20 * math.log10(abs(wanted) / abs(image))


@dataclass
class Tone:
    """One tone's parameters at one corner."""
    band: str
    front_end: complex      # gate voltage per V_emf/2, from the .ac
    pair: tuple             # (I, Q) Norton currents per gate volt, from the mixer transient


def channel_rejection(port_band, tones, responses):
    """Image rejection at one band's port: its own tone against the other band's tone.

    responses[band] is the port's sequence response at that band's IF. The other tone's I/Q errors
    decide how much of it falls in the sequence that this port passes.
    """
    wanted = tones[port_band]
    image = tones["l2" if port_band == "l1" else "l1"]
    v_wanted = wanted.front_end * port_voltage(*wanted.pair, responses[wanted.band])
    v_image = image.front_end * port_voltage(*image.pair, responses[image.band])
    return image_rejection_db(v_wanted, v_image)


def ideal_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection of an I/Q pair with the given error behind an ideal sequence filter."""
    gain = 10 ** (gain_error_db / 20)
    phase = math.radians(phase_error_deg)
    return 10 * math.log10((1 + 2 * gain * math.cos(phase) + gain ** 2) /
                           (1 - 2 * gain * math.cos(phase) + gain ** 2))


# NOISE

def noise_factor(input_noise_v2, source_kelvin):
    """Noise factor from all noise referred to the source EMF, in V^2/Hz, the source's own included.

    The source resistor is simulated at the circuit's temperature, so its own noise is taken out
    at that temperature and the rest is held against the source's noise at 290 K.
    """
    excess = input_noise_v2 - 4 * BOLTZMANN * source_kelvin * SOURCE_OHMS
    return 1 + excess / (4 * BOLTZMANN * T0_KELVIN * SOURCE_OHMS)


def cascade(lna_factor, *referred_excess):
    """Friis cascade: each later stage adds its excess noise factor over the gain ahead of it.

    Each stage's excess is given already referred to the source, as its output noise over the gain
    from the EMF to its output.
    """
    return lna_factor + sum(referred_excess)


def resistor_noise(net, frequency, values, transfer, kelvin):
    """Output noise in V^2/Hz from every lossy element of the network.

    transfer holds the output voltage per ampere injected at each node. A passive element of
    admittance Y has the noise current correlation 2kT(Y + Y^H), one-sided.
    """
    index = net.positions
    total = 0.0
    for element in net.passives + net.gates:
        nets = ends(element)
        y = element_admittance(element, frequency, values)
        kept = [k for k, node in enumerate(nets) if node in index]
        if not kept:
            continue
        correlation = 2 * BOLTZMANN * kelvin * (y + y.conj().T)[np.ix_(kept, kept)]
        t = transfer[[index[nets[k]] for k in kept]]
        total += float(np.real(t @ correlation @ t.conj()))
    return total


def referred_noise_factor(output_noise_v2, gain_from_emf):
    """Excess noise factor of a stage whose output noise is referred to the source EMF by a voltage gain."""
    return output_noise_v2 / abs(gain_from_emf) ** 2 / (4 * BOLTZMANN * T0_KELVIN * SOURCE_OHMS)


def db(factor):
    return 10 * math.log10(factor)
