"""Okemira conversion gain."""

import math
import re

import numpy as np

from model.spice import ModelError

RF_HZ = 2.45e9
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    """Value of a SPICE number such as 1.053n or 30f."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"garbled SPICE number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_lines(text, name):
    """Element lines of one subcircuit, comments and inline remarks removed."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if inside and words[0] == ".ends":
            return ports, lines
        if inside:
            lines.append(words)
    raise ModelError(f"subcircuit {name} was not found, or has no .ends")


def read_transformer(text):
    """Ports, windings, couplings, resistors, capacitors and MIMs of okemira_xfmr."""
    ports, lines = subckt_lines(text, "okemira_xfmr")
    if len(ports) != 7:
        raise ModelError(f"okemira_xfmr has {len(ports)} ports, expected 7")
    network = {"ports": ports, "inductors": {}, "couplings": [], "resistors": [], "capacitors": [], "mims": []}
    for words in lines:
        name = words[0]
        try:
            if name[0] == "l":
                network["inductors"][name] = (words[1], words[2], spice_number(words[3]))
            elif name[0] == "k":
                network["couplings"].append((words[1], words[2], spice_number(words[3])))
            elif name[0] == "r":
                network["resistors"].append((words[1], words[2], spice_number(words[3])))
            elif name[0] == "c":
                network["capacitors"].append((words[1], words[2], spice_number(words[3])))
            elif name[0] == "x" and words[3] == "cap_cmim":
                sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
                network["mims"].append((name, words[1], words[2], spice_number(sizes["w"]), spice_number(sizes["l"])))
            else:
                raise ModelError(f"okemira_xfmr holds an element the model cannot solve: {' '.join(words)}")
        except (IndexError, KeyError) as error:
            raise ModelError(f"okemira_xfmr line is incomplete: {' '.join(words)}") from error
    if not network["inductors"]:
        raise ModelError("okemira_xfmr holds no winding")
    for first, second, k in network["couplings"]:
        if first not in network["inductors"] or second not in network["inductors"] or not 0 <= k < 1:
            raise ModelError(f"coupling {first} {second} {k} names no winding or is out of range")
    return network


def overlap_time(gate_peak_single_ended_v, overdrive_v):
    """Active overlap time over the LO period, (2/pi) asin(Vov / 10 Vp), a whole period once 10 Vp falls below Vov."""
    if not (gate_peak_single_ended_v > 0 and overdrive_v > 0):
        raise ModelError(f"gate peak {gate_peak_single_ended_v} V and overdrive {overdrive_v} V must be positive")
    return 2 / math.pi * math.asin(min(1.0, overdrive_v / (10 * gate_peak_single_ended_v)))


def overlap_factor(gate_peak_single_ended_v, overdrive_v):
    """Gain factor of the switch overlap, cos((pi/2) T/T_LO), on top of 2/pi."""
    overlap = overlap_time(gate_peak_single_ended_v, overdrive_v)

    # below 10 Vp = Vov the pairs never steer fully, so take the linear pair's fundamental, (pi/2) Vp / Vov
    linear = math.pi / 2 * gate_peak_single_ended_v / overdrive_v
    if overdrive_v >= 10 * gate_peak_single_ended_v:
        return linear
    return max(math.cos(math.pi / 2 * overlap), min(linear, math.pi / 20))


def quarter_cycle(gate_offsets_v, values, gate_peak_v, points):
    """Phases of a quarter LO cycle and a frozen-phase table read at each, for a sinusoidal gate drive."""
    offsets = np.abs(np.asarray(gate_offsets_v, dtype=float))
    values = np.asarray(values)
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise ModelError("the frozen-phase table needs two or more distinct gate offsets")
    if offsets[0] > 1e-3 or offsets[-1] < gate_peak_v * (1 - 1e-6):
        raise ModelError(f"the frozen-phase table spans {offsets[0]:.3g} to {offsets[-1]:.3g} V, "
                         f"not 0 to the gate peak {gate_peak_v:.3g} V")

    # sample a quarter cycle, which stands for the whole because the pair is symmetric
    phase = (np.arange(points) + 0.5) * (math.pi / 2) / points
    gate = gate_peak_v * np.cos(phase)
    if np.iscomplexobj(values):
        return phase, np.interp(gate, offsets, values.real) + 1j * np.interp(gate, offsets, values.imag)
    return phase, np.interp(gate, offsets, values)


def averaged_conductance(gate_offsets_v, conductance, gate_peak_v, points=720):
    """Load of a switch pair averaged over one LO cycle of a sinusoidal gate drive, from its frozen-phase values."""
    _, values = quarter_cycle(gate_offsets_v, conductance, gate_peak_v, points)
    mean = np.mean(values)
    return complex(mean) if np.iscomplexobj(values) else float(mean)


def steering_factor(gate_offsets_v, steering, gate_peak_v, points=720):
    """Fundamental of a pair's current split under a sinusoidal gate drive, 1 for an ideal switch, on top of 2/pi.

    The steering is (I1 - I2) / (I1 + I2) of one pair at each frozen gate offset.
    """
    phase, values = quarter_cycle(gate_offsets_v, steering, gate_peak_v, points)
    if np.iscomplexobj(values) or np.any(np.abs(values) > 1 + 1e-9):
        raise ModelError("a pair's current split must be real and within -1 to 1")
    return float(np.mean(values * np.cos(phase)) * math.pi / 2)


def transfer(network, mims, primary_load, secondary_load, tap_load, switch_conductance, frequency=RF_HZ):
    """Quad current over transconductor current, solved on the lumped transformer.

    Each load is a differential-mode admittance from one port to ground, and
    pct is the AC ground at vdd. The transconductor drives the primary as a
    current source, and the quad current is the part of the secondary current
    that flows in the switch conductance.
    """
    omega = 2 * math.pi * frequency
    p1, p2, pct, s1, s2, sctp, sctn = network["ports"]

    # number the nodes, ground first
    nodes = {pct: None, "0": None}
    def index(node):
        if node not in nodes:
            nodes[node] = len([value for value in nodes.values() if value is not None])
        return nodes[node]
    for node in (p1, p2, s1, s2, sctp, sctn):
        index(node)
    names = list(network["inductors"])
    for first, second, _ in network["inductors"].values():
        index(first), index(second)
    for first, second, _ in network["resistors"] + network["capacitors"]:
        index(first), index(second)
    for _, first, second, _, _ in network["mims"]:
        index(first), index(second)
    count = len([value for value in nodes.values() if value is not None])
    size = count + len(names)
    matrix = np.zeros((size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)

    # stamp an admittance between two nodes
    def stamp(first, second, admittance):
        a, b = nodes[first], nodes[second]
        if a is not None:
            matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
        if a is not None and b is not None:
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    for first, second, ohm in network["resistors"]:
        if not ohm > 0:
            raise ModelError(f"resistor of {ohm} ohm in the transformer")
        stamp(first, second, 1 / ohm)
    for first, second, farad in network["capacitors"]:
        stamp(first, second, 1j * omega * farad)
    for name, first, second, _, _ in network["mims"]:
        if name not in mims:
            raise ModelError(f"no measured admittance for the transformer MIM {name}")
        stamp(first, second, mims[name])

    # stamp the port loads
    for node, load in ((p1, primary_load), (p2, primary_load), (s1, secondary_load), (s2, secondary_load),
                       (sctp, tap_load), (sctn, tap_load)):
        stamp(node, "0", load)

    # add each winding's branch current and the coupled branch equations
    inductance = np.diag([network["inductors"][name][2] for name in names])
    for first, second, k in network["couplings"]:
        i, j = names.index(first), names.index(second)
        mutual = k * math.sqrt(inductance[i, i] * inductance[j, j])
        inductance[i, j] = inductance[j, i] = mutual
    for row, name in enumerate(names):
        first, second, _ = network["inductors"][name]
        branch = count + row
        a, b = nodes[first], nodes[second]
        if a is not None:
            matrix[a, branch] += 1
            matrix[branch, a] += 1
        if b is not None:
            matrix[b, branch] -= 1
            matrix[branch, b] -= 1
        matrix[branch, count:] -= 1j * omega * inductance[row]

    # drive the primary with a unit differential current
    source[nodes[p1]] += 1.0
    source[nodes[p2]] -= 1.0
    try:
        solution = np.linalg.solve(matrix, source)
    except np.linalg.LinAlgError as error:
        raise ModelError(f"the transformer network is singular: {error}") from error
    if not np.all(np.isfinite(solution)):
        raise ModelError("the transformer network has no finite solution")
    secondary = solution[nodes[s1]] - solution[nodes[s2]]
    return float(abs(switch_conductance * secondary / 2))


def conversion_gain(gate_over_pin, gm_s, transfer_ratio, switching_factor, r_load_ohm, if_gain):
    """Differential IF output over differential RF pin voltage."""
    return gate_over_pin * gm_s * transfer_ratio * 2 / math.pi * switching_factor * r_load_ohm * if_gain


def db(ratio):
    """Voltage ratio in dB."""
    if not ratio > 0:
        raise ModelError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)
