"""The passive network that the mixer outputs drive, read from a SPICE netlist of the core.

The core is flattened (instance names joined by '_', as Magic names the nets of an extraction), and
the network is every net reached from the mixer outputs through resistors and capacitors, with the
floating pieces of wiring that couple to them. Supply nets are AC grounds, and so is any other net
outside the network, whose signal at the IF is negligible.
"""

import re
from dataclasses import dataclass, field

MIXER_OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
# switch gates behind the LO coupling capacitors, as the core flattens, schematic or extracted
SWITCH_GATES = ("xmix_sw_ip", "xmix_sw_in", "xmix_sw_qp", "xmix_sw_qn")
GROUNDS = {"0", "vss", "vdd", "gnd"}
RESISTORS = {"rsil", "rppd", "rhigh"}
CAPACITORS = {"cap_cmim"}
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NODE_COUNT = {"rsil": 3, "rppd": 3, "rhigh": 3, "cap_cmim": 2, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}
FLOATING_OHMS = 1e12

# Phases a, b, c, d of each filter's input, stage and output nodes. The L2 filter takes the
# quadrature outputs in swapped order.
FILTERS = {
    "l1": (("i_p", "q_p", "i_n", "q_n"), "xppf_l1", ("if1_p", "l1_q", "if1_n", "l1_qb")),
    "l2": (("i_p", "q_n", "i_n", "q_p"), "xppf_l2", ("if2_p", "l2_q", "if2_n", "l2_qb")),
}
PORTS = {"l1": ("if1_p", "if1_n"), "l2": ("if2_p", "if2_n")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where=""):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


@dataclass
class Element:
    name: str
    model: str
    nodes: tuple
    params: dict = field(default_factory=dict)
    where: str = ""
    path: str = ""          # instance path in the simulator, such as xmix.xsa_ip

    @property
    def signature(self):
        """Model and geometry: elements with one signature have one value at a corner."""
        return (self.model,) + tuple(sorted(self.params.items()))


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    lines: list


def logical_lines(text, source):
    """(where, line) with continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s;|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((f"{source}:{number}", line.strip()))
    return joined


def subcircuits(text, source="netlist"):
    found = {}
    current = None
    for where, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt {words[1]} inside .subckt {current.name}")
            params = [word for word in words[2:] if "=" in word]
            ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            if params:
                raise NetlistError(f"{where}: parameters of .subckt {words[1]} are not read")
            current = Subcircuit(words[1].lower(), ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current:
            current.lines.append((where, words))
    if current:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return found


def split_instance(words, where):
    """(nodes, model, params) of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not text:
                raise NetlistError(f"{where}: parameter '{key}' has no value")
            params[key.lower()] = value(text, where)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {words[0]} names no nodes and model")
    return tuple(node.lower() for node in positional[:-1]), positional[-1].lower(), params


def flatten(library, name, prefix="", mapping=None, path=""):
    """Every leaf element of subcircuit name, with nets and names flattened."""
    if name not in library:
        raise NetlistError(f"no .subckt {name} in the netlist")
    cell = library[name]
    mapping = mapping or {port: port for port in cell.ports}

    def net(node):
        node = node.lower()
        if node in mapping:
            return mapping[node]
        return node if node in GROUNDS else prefix + node

    elements = []
    for where, words in cell.lines:
        kind = words[0][0].lower()
        label = prefix + words[0].lower()
        if kind == "x":
            nodes, model, params = split_instance(words, where)
            if model in library:
                child = library[model]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{where}: {words[0]} gives {len(nodes)} nodes to {model}, "
                                       f"which has {len(child.ports)} ports")
                elements += flatten(library, model, label + "_",
                                    dict(zip(child.ports, (net(node) for node in nodes))),
                                    path + words[0].lower() + ".")
            else:
                if model in NODE_COUNT and len(nodes) != NODE_COUNT[model]:
                    raise NetlistError(f"{where}: {words[0]} gives {len(nodes)} nodes to {model}, "
                                       f"which takes {NODE_COUNT[model]}")
                elements.append(Element(label, model, tuple(net(node) for node in nodes), params, where,
                                        path + words[0].lower()))
        elif kind in "rc":
            if len(words) < 4:
                raise NetlistError(f"{where}: {words[0]} needs two nodes and a value")
            model = "resistor" if kind == "r" else "capacitor"
            text = words[3].split("=")[-1]
            elements.append(Element(label, model, (net(words[1]), net(words[2])),
                                    {"value": value(text, where)}, where, path + words[0].lower()))
        elif kind == ".":
            continue
        else:
            raise NetlistError(f"{where}: element {words[0]} is not read by the network model")
    return elements


def terminals(element):
    """The two signal terminals of a two-terminal passive element."""
    if element.model in RESISTORS or element.model in CAPACITORS or element.model in ("resistor", "capacitor"):
        if len(element.nodes) < 2:
            raise NetlistError(f"{element.where}: {element.name} has fewer than two nodes")
        return element.nodes[:2]
    return ()


def is_floating(element):
    return element.model == "resistor" and element.params["value"] >= FLOATING_OHMS


@dataclass
class Network:
    """The elements on the network's nets, and the loads and sources at its edge."""
    nodes: list
    passives: list      # resistors and capacitors with both ends on the network or a ground
    gates: list         # MOS gates on the network, with drain, source and bulk grounded
    switches: list      # MOS drains on the network: the mixer's switches, modelled as its source
    positions: dict = field(init=False)

    def __post_init__(self):
        self.positions = {node: k for k, node in enumerate(self.nodes)}

    def index(self, node):
        if node not in self.positions:
            raise NetlistError(f"the network has no node {node}")
        return self.positions[node]


def network(elements, start=MIXER_OUTPUTS):
    """The mixer's output network: nets reached from start through the kit's resistors and capacitors."""
    touching = {}
    for element in elements:
        for node in element.nodes:
            touching.setdefault(node, []).append(element)
    for node in start:
        if node not in touching:
            raise NetlistError(f"the netlist has no net {node}")

    def floating(node):
        return all(e.model == "capacitor" or is_floating(e) for e in touching.get(node, []))

    reached = set()
    frontier = list(start)
    while frontier:
        node = frontier.pop()
        if node in reached or node in GROUNDS:
            continue
        reached.add(node)
        for element in touching[node]:
            ends = terminals(element)
            if node not in ends:
                continue
            other = ends[1] if ends[0] == node else ends[0]
            if is_floating(element):
                continue
            if element.model == "capacitor" and not floating(other):
                continue
            frontier.append(other)

    passives, gates, switches = [], [], []
    seen = set()
    for node in sorted(reached):
        for element in touching[node]:
            if element.name in seen:
                continue
            seen.add(element.name)
            if element.model in TRANSISTORS:
                drain, gate, source, bulk = element.nodes[:4]
                if gate in reached and {drain, source, bulk} <= GROUNDS:
                    gates.append(element)
                elif drain in reached or source in reached:
                    switches.append(element)
                else:
                    raise NetlistError(f"{element.where}: {element.name} meets the network in an unexpected way")
            elif terminals(element):
                if is_floating(element):
                    continue
                if element.model in RESISTORS and element.nodes[2:3] and element.nodes[2] not in GROUNDS:
                    raise NetlistError(f"{element.where}: {element.name} has its body on {element.nodes[2]}, not a ground")
                passives.append(element)
            else:
                raise NetlistError(f"{element.where}: {element.name} ({element.model}) is not read by the network model")
    return Network(sorted(reached), passives, gates, switches)


def check_filters(net):
    """Every stage of both filters must hold its resistor path and capacitor on each phase."""
    conductive = {}
    for element in net.passives:
        if element.model in RESISTORS or element.model == "resistor":
            a, b = terminals(element)
            conductive.setdefault(a, set()).add(b)
            conductive.setdefault(b, set()).add(a)
    capacitors = {frozenset(terminals(e)) for e in net.passives if e.model in CAPACITORS}

    stage_nodes = set()
    for inputs, prefix, outputs in FILTERS.values():
        stage_nodes |= set(inputs) | set(outputs)
        stage_nodes |= {f"{prefix}_s{k}{phase}" for k in (1, 2) for phase in "abcd"}

    def resistive_path(a, b):
        """True when a reaches b through resistors whose inner nets are not named stage nodes."""
        seen, frontier = {a}, [a]
        while frontier:
            node = frontier.pop()
            for other in conductive.get(node, ()):
                if other == b:
                    return True
                if other not in seen and other not in GROUNDS and other not in stage_nodes:
                    seen.add(other)
                    frontier.append(other)
        return False

    for band, (inputs, prefix, outputs) in FILTERS.items():
        levels = [inputs] + [tuple(f"{prefix}_s{k}{phase}" for phase in "abcd") for k in (1, 2)] + [outputs]
        for stage in range(3):
            here, there = levels[stage], levels[stage + 1]
            for phase in range(4):
                if not resistive_path(here[phase], there[phase]):
                    raise NetlistError(f"filter {band} stage {stage + 1} phase {'abcd'[phase]}: no resistor path "
                                       f"from {here[phase]} to {there[phase]}")
                if frozenset((here[phase], there[(phase + 1) % 4])) not in capacitors:
                    raise NetlistError(f"filter {band} stage {stage + 1} phase {'abcd'[phase]}: no capacitor "
                                       f"from {here[phase]} to {there[(phase + 1) % 4]}")


def port_loads(library):
    """The IF load that the benches put on each port, flattened onto the port nets."""
    found = []
    for index, (p, n) in enumerate(PORTS.values(), start=1):
        found += flatten(library, "if_load", f"xload{index}_", {"p": p, "n": n, "vss": "vss"})
    return found


def receiver_network(library):
    """The mixer's output network with both port loads, checked, and the core's own elements."""
    core = flatten(library, "core")
    net = network(core + port_loads(library))
    check_filters(net)
    return net, core
