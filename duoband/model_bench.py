"""The model bench: block simulations at one corner, the model built from them, and the whole
receiver's tones transient that the model is held to.

Runs, in order: the front end's .ac and LNA .noise, the mixer transient at 92 and at 90 degrees, the
admittance of each element of the mixer's output network at the transient's DC level, the mixer
noise with the LO frozen at each quarter of its period, and the tones transient.
"""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from duoband import bench, model, network, spectrum

BENCHES = bench.ROOT / "benches"
F0_HZ = spectrum.F0_HZ
BANDS = ("l1", "l2")
RF_BIN = {"l1": 155, "l2": 121}
IF_BIN = {"l1": 18, "l2": 16}
POINT = {"l2": 0, "l1": 2}              # of the three-point sweeps: L2, the midpoint, L1 (ngspice's lin 2 gives one point)
MIXER_SETTLE_S = 30e-9
TONES_SETTLE_S = 40e-9
TONE_GATE_VOLTS_PER_GAIN = 1e-3        # V_emf/2 of a -50 dBm tone, times the front-end gain
# signs of the I and Q pairs' switch gates in each quarter of the LO period, frozen where one phase
# alone is the highest: the other pair sits at its mean, as at the peak of a near-sinusoidal LO
LO_STATES = ((1, 0), (0, 1), (-1, 0), (0, -1))
LO_GATES = {"i": network.SWITCH_GATES[:2], "q": network.SWITCH_GATES[2:]}
LO_BIN = 137
# blocks whose transistors and resistors make the mixer's noise, by their path in the deck
NOISE_BLOCKS = {"lo_buffer": ("xdut.xlo_i", "xdut.xlo_q"), "bias": ("xdut.xbias",)}
OUTPUTS = tuple(f"v(xdut.xcore.{node})" for node in network.MIXER_OUTPUTS)
GATE = "v(xdut.xcore.xmix_gate_p)"
SUPPLIES = {"lna": "i(vlna)", "mixer": "i(vmix)", "lo_buffers": "i(vlo)", "bias": "i(vbias)"}


def complex_column(table, name):
    if f"{name}_re" not in table or f"{name}_im" not in table:
        raise spectrum.WaveformError(f"no {name}_re and {name}_im in the table")
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


# DECKS

def run_deck(name, body, netlist_text, folder, inside=(), replacements=None, core_inside=()):
    title = f"model {name} at {os.environ.get('SIGNOFF_CORNER', '?')}"
    text = bench.deck(bench.body(BENCHES / body, replacements), netlist_text, title, inside, core_inside)
    return bench.run(text, folder, name)


def front_end(netlist_text, folder):
    """Gain to the gate and to the LNA output per V_emf/2, lna_out-to-gate transimpedance, LNA noise."""
    run_deck("front_end", "model_front_end.sp", netlist_text, folder, inside=["itest vss lna_out dc 0 ac 0"])
    gains = spectrum.read_table(folder / "front_end.txt")
    transimpedance = spectrum.read_table(folder / "transimpedance.txt")
    noise = spectrum.read_table(folder / "lna_noise.txt")
    found = {}
    for band, k in POINT.items():
        found[band] = {
            "front_end": complex(complex_column(gains, "fe")[k]),
            "lna_gain": complex(complex_column(gains, "lna")[k]),
            "transimpedance": complex(complex_column(transimpedance, "zt")[k]),
            "lna_input_noise_v2": float(noise["inoise_spectrum"][k] ** 2),
        }
    return found


def mixer(netlist_text, folder, name, lo_q_deg, drive):
    """Phasors of the mixer outputs and the gate at each tone, the outputs' DC level and the LO at the gates."""
    tones = [f"itone_{band} vss lna_out sin(0 {drive[band]:.6g} {{{RF_BIN[band]}*f0}})" for band in BANDS]
    log = run_deck(name, "model_mixer.sp", netlist_text, folder, inside=tones,
                   replacements={"* LO QUADRATURE": f".param lo_q_deg={lo_q_deg}"})
    uniform = spectrum.window(spectrum.read_waveform(folder / "mixer.txt"), MIXER_SETTLE_S)
    gates = [spectrum.column(uniform, f"v(xdut.xcore.{net})") for pair in LO_GATES.values() for net in pair]
    found = {"dc": float(np.mean([np.mean(spectrum.column(uniform, node)) for node in OUTPUTS])),
             "lo_mean": float(np.mean([np.mean(gate) for gate in gates])),
             "lo_amplitude": float(np.mean([abs(spectrum.phasor(gate, LO_BIN)) for gate in gates])),
             "seconds": spectrum.run_seconds(log)}
    for band in BANDS:
        found[band] = {
            "outputs": [complex(spectrum.phasor(spectrum.column(uniform, node), IF_BIN[band])) for node in OUTPUTS],
            "gate": complex(spectrum.phasor(spectrum.column(uniform, GATE), RF_BIN[band])),
        }
    return found


def element_deck(signatures, bias):
    """Lines that measure the admittance matrix of one copy of each element signature."""
    lines = [f".param vbias={bias:.6g}"]
    vectors = []
    for k, signature in enumerate(signatures):
        model_name, params = signature[0], dict(signature[1:])
        words = " ".join(f"{key}={value:.6g}" for key, value in params.items())
        if model_name in network.TRANSISTORS:
            lines += [f"xe{k} 0 g{k} 0 0 {model_name} {words}", f"vg{k} g{k} 0 dc {{vbias}} ac 1"]
            vectors.append((k, [f"vg{k}"]))
            continue
        bulk = " 0" if model_name in network.RESISTORS else ""
        for copy, (a_ac, b_ac) in (("a", (1, 0)), ("b", (0, 1))):
            lines += [f"xe{k}{copy} a{k}{copy} b{k}{copy}{bulk} {model_name} {words}",
                      f"va{k}{copy} a{k}{copy} 0 dc {{vbias}} ac {a_ac}",
                      f"vb{k}{copy} b{k}{copy} 0 dc {{vbias}} ac {b_ac}"]
        vectors.append((k, [f"va{k}a", f"vb{k}a", f"va{k}b", f"vb{k}b"]))
    frequencies = [IF_BIN["l2"] * F0_HZ, IF_BIN["l1"] * F0_HZ]
    lets, names = [], []
    for k, sources in vectors:
        for source in sources:
            lets += [f"let {source}_re = real(-i({source}))", f"let {source}_im = imag(-i({source}))"]
            names += [f"{source}_re", f"{source}_im"]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"ac lin 3 {frequencies[0]:.10g} {frequencies[1]:.10g}"] + lets
    for start in range(0, len(names), 40):
        control.append(f"wrdata elements_{start // 40}.txt {' '.join(names[start:start + 40])}")
    control += [".endc", ".end"]
    return "\n".join(lines + control), vectors


def elements(signatures, bias, folder):
    """{point: {signature: admittance matrix}} at the L2 and L1 IFs (points 0 and 2)."""
    header = bench.environment("SIGNOFF_HEADER")
    body, vectors = element_deck(signatures, bias)
    text = "\n".join([f"* model elements at {os.environ.get('SIGNOFF_CORNER', '?')}", f".include {header}", body, ""])
    bench.run(text, folder, "elements")
    table = {}
    for path in sorted(Path(folder).glob("elements_*.txt")):
        table |= spectrum.read_table(path)
    values = {point: {} for point in POINT.values()}
    for k, sources in vectors:
        columns = [complex_column(table, source) for source in sources]
        for point in POINT.values():
            if len(columns) == 1:
                matrix = np.array([[columns[0][point]]])
            else:
                y11, y21, y12, y22 = (column[point] for column in columns)
                matrix = np.array([[y11, y12], [y21, y22]])
            values[point][signatures[k]] = matrix
    return values


def noise_vector(path, element):
    """ngspice's noise vector of one device: the kit's subcircuits hold one OSDI instance each."""
    inner = f"n{element.model}" if element.model in network.TRANSISTORS else "nr1"
    return f"onoise_n.{path}.{element.path}.{inner}"


def mixer_devices(net, core, library):
    """{group: noise vectors}: the core's transistors but for the IF loads' gates, and the LO
    buffers' and bias block's transistors and resistors."""
    loads = {element.name for element in net.gates}
    groups = {"core": [noise_vector("xdut.xcore", element) for element in core
                       if element.model in network.TRANSISTORS and element.name not in loads]}
    for cell, paths in NOISE_BLOCKS.items():
        elements = [element for element in network.flatten(library, cell)
                    if element.model in network.TRANSISTORS or element.model in network.RESISTORS]
        groups[cell] = [noise_vector(path, element) for path in paths for element in elements]
    return groups


def noise_lines(band, vectors, chunk=20):
    return "\n".join(f"wrdata noise_{band}_{start // chunk}.txt onoise_spectrum {' '.join(vectors[start:start + chunk])}"
                     for start in range(0, len(vectors), chunk))


def freeze_lines(signs, mean, amplitude):
    """Sources inside the core that hold the switch gates in one quarter of the LO period."""
    lines = []
    for (pair, (positive, negative)), sign in zip(LO_GATES.items(), signs):
        for net, level in ((positive, mean + sign * amplitude), (negative, mean - sign * amplitude)):
            lines += [f"rfreeze_{net} {net} freeze_{net} 50 noisy=0", f"vfreeze_{net} freeze_{net} vss dc {level:.6g}"]
    return lines


def frozen_noise(netlist_text, folder, net, core, library, lo_mean, lo_amplitude):
    """{band: {group: port noise}} in V^2/Hz, averaged over the four frozen LO states."""
    groups = mixer_devices(net, core, library)
    vectors = [vector for members in groups.values() for vector in members]
    replacements = {f"* {band.upper()} DEVICES": noise_lines(band, vectors) for band in BANDS}
    sums = {band: {group: [] for group in groups} for band in BANDS}
    for state, signs in enumerate(LO_STATES):
        subfolder = Path(folder) / f"noise_{state}"
        subfolder.mkdir(exist_ok=True)
        run_deck("noise", "model_noise.sp", netlist_text, subfolder, replacements=replacements,
                 core_inside=freeze_lines(signs, lo_mean, lo_amplitude))
        for band in BANDS:
            table = {}
            for path in sorted(subfolder.glob(f"noise_{band}_*.txt")):
                table |= spectrum.read_table(path)
            missing = [vector for vector in vectors if vector.lower() not in table]
            if missing:
                raise spectrum.WaveformError(f"{subfolder}: no noise vector {missing[0]}")
            for group, members in groups.items():
                sums[band][group].append(sum(float(table[vector.lower()][0]) ** 2 for vector in members))
    return {band: {group: float(np.mean(values)) for group, values in found.items()} for band, found in sums.items()}


def tones(netlist_text, folder):
    log = run_deck("tones", "model_tones.sp", netlist_text, folder)
    uniform = spectrum.window(spectrum.read_waveform(folder / "tones.txt"), TONES_SETTLE_S)
    found = spectrum.figures(uniform)
    for block, source in SUPPLIES.items():
        found[f"idd_{block}_ma"] = spectrum.supply_ma(uniform, [source])
    found["seconds"] = spectrum.run_seconds(log)
    return found


# MODEL

def element_label(signature):
    """rsil_w0p5u_l23p42u_ohm and the like, for the printed element values."""
    params = dict(signature[1:])
    size = "_".join(f"{key}{params[key] * 1e6:.4g}u".replace(".", "p") for key in ("w", "l") if key in params)
    extra = "_".join(f"{key}{params[key] * 1e12:.3g}p".replace(".", "p") for key in ("ad",) if key in params)
    unit = "ohm" if signature[0] in network.RESISTORS else "ff"
    return "_".join(part for part in ("element", signature[0], size, extra, unit) if part)


def element_value(signature, matrix, omega):
    """Series resistance in ohm, or capacitance in fF, of one element at the L1 IF."""
    if signature[0] in network.TRANSISTORS:
        return float(matrix[0, 0].imag / omega * 1e15)
    series = -1 / matrix[0, 1]
    if signature[0] in network.RESISTORS:
        return float(series.real)
    return float(-1 / (omega * series.imag) * 1e15)


def pack(value):
    """Complex numbers and arrays as nested [real, imaginary] lists, for model.json."""
    array = np.asarray(value, dtype=complex)
    return np.stack([array.real, array.imag], axis=-1).tolist()


def unpack(value):
    array = np.asarray(value, dtype=float)
    return array[..., 0] + 1j * array[..., 1]


def tone_pairs(run, filters):
    """{band: (I, Q)} Norton currents per gate volt, and the common-mode share, from one mixer run."""
    pairs, common = {}, {}
    for band in BANDS:
        currents = filters[band].norton(run[band]["outputs"]) / run[band]["gate"]
        i, q, share = model.differential_pair(currents)
        pairs[band], common[band] = (i, q), share
    return pairs, common


def evaluate(net, values, fe, run):
    """The model's figures from the block parameters of one corner."""
    filters = {band: model.Filters.solve(net, IF_BIN[band] * F0_HZ, values[POINT[band]], ports=network.PORTS)
               for band in BANDS}
    pairs, common = tone_pairs(run, filters)
    tones_ = {band: model.Tone(band, fe[band]["front_end"], pairs[band]) for band in BANDS}
    responses = {port: {band: filters[band].sequence_response(port) for band in BANDS} for port in BANDS}
    return {
        "irr": {port: model.channel_rejection(port, tones_, responses[port]) for port in BANDS},
        "pairs": pairs, "common": common, "responses": responses, "filters": filters,
    }


def network_noise(net, values, port, frequency, temperature_c):
    """Port noise from every resistive element of the network, in V^2/Hz."""
    matrix = model.admittance_matrix(net, frequency, values)
    p, n = network.PORTS[port]
    selector = np.zeros(len(net.nodes))
    selector[net.index(p)], selector[net.index(n)] = 1, -1
    transfer = np.linalg.solve(matrix.T, selector)
    return model.resistor_noise(net, frequency, values, transfer, temperature_c + 273.15)


def run_bench():
    started = time.monotonic()
    folder = bench.environment("SIGNOFF_DIR")
    netlist_text = bench.environment("SIGNOFF_NETLIST").read_text()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    library = network.subcircuits(netlist_text, "$SIGNOFF_NETLIST")
    net, core = network.receiver_network(library)

    fe = front_end(netlist_text, folder)
    drive = {band: TONE_GATE_VOLTS_PER_GAIN * abs(fe[band]["front_end"]) / abs(fe[band]["transimpedance"])
             for band in BANDS}
    runs = {}
    for degrees in (92, 90):
        subfolder = Path(folder) / f"mixer_{degrees}"
        subfolder.mkdir(exist_ok=True)
        runs[degrees] = mixer(netlist_text, subfolder, "mixer", degrees, drive)

    signatures = sorted({element.signature for element in net.passives + net.gates
                         if element.model not in ("resistor", "capacitor")})
    values = elements(signatures, runs[92]["dc"], folder)
    noise = frozen_noise(netlist_text, folder, net, core, library, runs[92]["lo_mean"], runs[92]["lo_amplitude"])
    transistors = tones(netlist_text, folder)

    result = evaluate(net, values, fe, runs[92])
    result_90 = evaluate(net, values, fe, runs[90])
    error = max(abs(result["irr"][band] - transistors[f"irr_{band}_db"]) for band in BANDS)

    figures = {"irr_error_db": error}
    for band in BANDS:
        figures[f"model_irr_{band}_db"] = result["irr"][band]
        figures[f"tones_irr_{band}_db"] = transistors[f"irr_{band}_db"]
        figures[f"model_irr_{band}_at_90_db"] = result_90["irr"][band]
    for band in BANDS:
        for degrees, found in ((92, result), (90, result_90)):
            gain_error, phase_error = model.quadrature_error(*found["pairs"][band], band)
            figures[f"{band}_tone_iq_gain_error_at_{degrees}_db"] = gain_error
            figures[f"{band}_tone_iq_phase_error_at_{degrees}_deg"] = phase_error
            figures[f"{band}_tone_common_mode_share_at_{degrees}"] = found["common"][band]
        figures[f"fe_gain_{band}_db"] = 20 * math.log10(abs(fe[band]["front_end"]))
        figures[f"fe_phase_{band}_deg"] = math.degrees(np.angle(fe[band]["front_end"]))
        figures[f"lna_gain_{band}_db"] = 20 * math.log10(abs(fe[band]["lna_gain"]))
        figures[f"tone_drive_{band}_ua"] = drive[band] * 1e6
        figures[f"gate_tone_{band}_mv"] = abs(runs[92][band]["gate"]) * 1e3
        for port in BANDS:
            t_positive, t_negative = result["responses"][port][band]
            figures[f"filter_{port}_positive_at_{band}_if_db"] = 20 * math.log10(abs(t_positive))
            figures[f"filter_{port}_negative_at_{band}_if_db"] = 20 * math.log10(abs(t_negative))
    figures["mixer_output_dc_v"] = runs[92]["dc"]
    figures["lo_gate_mean_v"] = runs[92]["lo_mean"]
    figures["lo_gate_amplitude_v"] = runs[92]["lo_amplitude"]
    omega = 2 * math.pi * IF_BIN["l1"] * F0_HZ
    for signature, matrix in values[POINT["l1"]].items():
        label, found = element_label(signature), element_value(signature, matrix, omega)
        if label in figures and math.isclose(figures[label], found, rel_tol=1e-9):
            continue
        while label in figures:
            label += "_2"
        figures[label] = found
    for block in SUPPLIES:
        figures[f"idd_{block}_ma"] = transistors[f"idd_{block}_ma"]

    # NOISE CASCADE
    for band in BANDS:
        frequency = IF_BIN[band] * F0_HZ
        point = POINT[band]
        tone = model.Tone(band, fe[band]["front_end"], result["pairs"][band])
        port_per_emf = tone.front_end / 2 * model.port_voltage(*tone.pair, result["responses"][band][band])
        lna = model.noise_factor(fe[band]["lna_input_noise_v2"], temperature + 273.15)
        mixer_excess = model.referred_noise_factor(sum(noise[band].values()), port_per_emf)
        for group, value in noise[band].items():
            figures[f"nf_mixer_estimate_excess_{group}_{band}"] = model.referred_noise_factor(value, port_per_emf)
        loads_excess = model.referred_noise_factor(
            network_noise(net, values[point], band, frequency, temperature), port_per_emf)
        figures[f"nf_lna_{band}_db"] = model.db(lna)
        figures[f"nf_mixer_estimate_excess_{band}"] = mixer_excess
        figures[f"nf_loads_excess_{band}"] = loads_excess
        figures[f"nf_receiver_estimate_{band}_db"] = model.db(model.cascade(lna, mixer_excess, loads_excess))
        figures[f"conversion_gain_model_{band}_db"] = 20 * math.log10(abs(port_per_emf) * 2)

    for degrees in (92, 90):
        figures[f"mixer_{degrees}_tran_seconds"] = runs[degrees]["seconds"]
    figures["tones_tran_seconds"] = transistors["seconds"]
    figures["bench_seconds"] = time.monotonic() - started

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", "?"), "temperature_c": temperature,
        "netlist": str(bench.environment("SIGNOFF_NETLIST")),
        "front_end": {band: pack(fe[band]["front_end"]) for band in BANDS},
        "outputs": {str(degrees): {band: pack(runs[degrees][band]["outputs"]) for band in BANDS} for degrees in runs},
        "gates": {str(degrees): {band: pack(runs[degrees][band]["gate"]) for band in BANDS} for degrees in runs},
        "values": {str(point): [[list(signature), pack(matrix)] for signature, matrix in found.items()]
                   for point, found in values.items()},
        "model_irr_db": result["irr"], "tones_irr_db": {band: transistors[f"irr_{band}_db"] for band in BANDS},
    }
    (Path(folder) / "model.json").write_text(json.dumps(parameters, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duoband.model_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="the model bench, under signoff")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run_bench()
    except (spectrum.WaveformError, bench.BenchError, network.NetlistError, model.ModelError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
