"""Merge the parallel MOS fingers of an extracted netlist into multi-finger devices.

Given the cell's schematic as well, every merged device takes the name of the
schematic device on the same nets, so that benches and the model can probe an
extracted cell by the names of its schematic.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, nodes, model and parameters of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS_MODELS:
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unexpected word {word!r} in {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in {line!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with every group of parallel fingers as one device, and shorted dummies left out."""
    lines = logical_lines(text)
    groups = OrderedDict()
    kept = []
    dropped = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            kept.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, parameters = mos

        # a dummy with every terminal on one net carries no current
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]))
        if key not in groups:
            groups[key] = {"nets": (drain, source), "model": model, "gate": gate, "bulk": bulk,
                           "parameters": parameters, "width": 0.0, "fingers": 0,
                           "area": {}, "perimeter": {}}
            kept.append(("group", key))
        group = groups[key]
        group["width"] += value(parameters["w"])
        group["fingers"] += int(round(value(parameters.get("ng", "1"))))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters.get(perimeter, "0"))

    output = []
    index = 0
    for kind, item in kept:
        if kind == "line":
            output.append(item)
            continue
        group = groups[item]
        drain, source = group["nets"]
        extra = " ".join(f"{key}={text}" for key, text in group["parameters"].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        output.append(
            f"Xm{index} {drain} {group['gate']} {source} {group['bulk']} {group['model']}"
            f" ad={group['area'].get(drain, 0.0):.6g} pd={group['perimeter'].get(drain, 0.0):.6g}"
            f" as={group['area'].get(source, 0.0):.6g} ps={group['perimeter'].get(source, 0.0):.6g}"
            f" w={group['width']:.6g} l={group['parameters']['l']} ng={group['fingers']}"
            + (f" {extra}" if extra else ""))
        index += 1
    return output, len(groups), dropped


PASSIVE_MODELS = ("rppd", "cap_cmim")


def parse_passive(line):
    """Name, model and the set of its two terminal nets of a resistor or MIM line, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    for model in PASSIVE_MODELS:
        if model in words[1:]:
            return words[0], model, frozenset(words[1:3])
    return None


def schematic_devices(text, cell):
    """MOS keys and passive keys of the schematic devices of one subcircuit, each with its name."""
    mos, passive = {}, {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        line = line.split("$")[0]
        device = parse_mos(line)
        if device is not None:
            name, (drain, gate, source, bulk), model, parameters = device
            key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]))
            if key in mos:
                raise MergeError(f"{mos[key][0]} and {name} of the schematic share every net, so neither can be named")
            mos[key] = (name, drain)
            continue
        element = parse_passive(line)
        if element is not None:
            name, model, nets = element
            passive.setdefault((model, nets), []).append(name)
    if not mos:
        raise MergeError(f"the schematic holds no MOS device of subcircuit {cell}")
    return mos, passive


def oriented(name, line, drain):
    """A merged MOS line under a new name, drain and source swapped with their areas to put drain first."""
    words = line.split()
    if words[1] != drain:
        words[1], words[3] = words[3], words[1]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        for index, word in enumerate(words[6:], start=6):
            key, _, text = word.partition("=")
            if key.lower() in swap:
                words[index] = f"{swap[key.lower()]}={text}"
    return " ".join([name] + words[1:])


def name_devices(lines, schematic_text):
    """The merged lines with every device named after its schematic device, and the names used."""
    cell = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
    if cell is None:
        raise MergeError("the extracted netlist has no .subckt line")
    mos, passive = schematic_devices(schematic_text, cell)
    named, used, pieces = [], set(), {}
    for line in lines:
        device = parse_mos(line)
        if device is not None:
            _, (drain, gate, source, bulk), model, parameters = device
            key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]))
            if key not in mos:
                raise MergeError(f"no schematic device of {cell} has the nets of {line.split()[:6]}")
            name, schematic_drain = mos[key]
            if name in used:
                raise MergeError(f"two merged devices match {name} of the schematic")
            used.add(name)
            named.append(oriented(name, line, schematic_drain))
            continue
        element = parse_passive(line)
        if element is not None and len(passive.get(element[1:], [])) == 1:
            base = passive[element[1:]][0]
            pieces.setdefault(base, []).append(len(named))
        named.append(line)

    # a schematic resistor or MIM drawn in parallel pieces names each piece
    for base, indexes in pieces.items():
        for number, index in enumerate(indexes):
            name = base if len(indexes) == 1 else f"{base}_{number + 1}"
            named[index] = " ".join([name] + named[index].split()[1:])
            used.add(name)
    missing = sorted({name for name, _ in mos.values()} - used)
    if missing:
        raise MergeError(f"no extracted device matches {', '.join(missing)} of the schematic")
    return named, used


FLOAT = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+$", re.IGNORECASE)
WIRE = re.compile(r"^(Cw\S*)\s+(\S+)\s+(\S+)\s+(\S+)$")


def fold_floating(lines):
    """The lines with every floating net folded into the net it couples to most, and the count folded.

    The extraction ties each net that has no DC path, such as an unconnected
    piece of metal, to ground through 1e15 ohm. Such nodes double the CPU time
    of a transient, while all they add is a few series couplings of well
    under a femtofarad. Folding a net into its strongest neighbour keeps its
    capacitance to every other net.
    """
    floating = {match.group(1) for match in map(FLOAT.match, lines) if match}
    used_elsewhere = {word for line in lines if not FLOAT.match(line) and not WIRE.match(line)
                      for word in line.split()[1:]}
    floating -= used_elsewhere
    coupling = {net: {} for net in floating}
    for line in lines:
        match = WIRE.match(line)
        if not match:
            continue
        _, first, second, farads = match.groups()
        for net, other in ((first, second), (second, first)):
            if net in floating and other not in floating:
                coupling[net][other] = coupling[net].get(other, 0.0) + value(farads)
    target = {net: max(neighbours, key=neighbours.get) if neighbours else None
              for net, neighbours in coupling.items()}

    folded = []
    for line in lines:
        float_match, wire = FLOAT.match(line), WIRE.match(line)
        if float_match and float_match.group(1) in floating:
            continue
        if wire:
            name, first, second, farads = wire.groups()
            first, second = target.get(first, first), target.get(second, second)
            if first is None or second is None or first == second:
                continue
            line = f"{name} {first} {second} {farads}"
        folded.append(line)
    return folded, len(floating)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: merge_fingers.py EXTRACTED_SPICE MERGED_SPICE [SCHEMATIC_SPICE]")
    source, target = sys.argv[1:3]
    try:
        with open(source) as netlist:
            text = netlist.read()
        lines, devices, dropped = merge(text)
        lines, floating = fold_floating(lines)
        names = None
        if len(sys.argv) == 4:
            with open(sys.argv[3]) as schematic:
                lines, names = name_devices(lines, schematic.read())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    if devices == 0:
        sys.exit(f"merge_fingers: {source} holds no MOS device")
    header = (f"* generated by layout/merge_fingers.py from {source}: parallel fingers merged,"
              " shorted dummies left out, floating nets folded into their strongest neighbours")
    if names is not None:
        header += f", devices named after {sys.argv[3]}"
    try:
        with open(target, "w") as netlist:
            netlist.write("\n".join([header] + lines) + "\n")
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    named = f", {len(names)} named after the schematic" if names is not None else ""
    print(f"merge_fingers: {source} to {target}, {devices} devices, {dropped} shorted dummies left out,"
          f" {floating} floating nets folded{named}")


if __name__ == "__main__":
    main()
