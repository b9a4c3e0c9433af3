"""Our own extraction of the pump: Magic's netlist with parallel fingers merged, for the sign-off to simulate.

Usage: python3 layout/extracted.py MAGIC_NETLIST SCHEMATIC_NETLIST OUTPUT
"""

import re
import sys

DIODE = re.compile(r"sky130_fd_pr__diode_", re.I)
MOS = re.compile(r"sky130_fd_pr__[np]fet_", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
OPPOSITE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ExtractionError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, element lines) of one .subckt."""
    body, ports = None, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, body = words[2:], []
        elif body is not None and words[0].lower().startswith(".ends"):
            return ports, body
        elif body is not None and not line.startswith("*"):
            body.append(line)
    raise ExtractionError(f"no complete .subckt {name}")


def node_name(name):
    """A SPICE-safe node name: Magic's hierarchical paths use '/' and its generated names end in '#'."""
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("#", ""))
    return clean.strip("_") or "node"


def split(words):
    """Nodes, model and parameters of an element line whose parameters are name=value."""
    position = next((i for i, word in enumerate(words) if "=" in word), len(words))
    return words[1:position - 1], words[position - 1], dict(word.split("=", 1) for word in words[position:])


def merged(devices):
    """The MOS fingers in parallel (same model, size, gate and body, same pair of diffusions) as one
    instance of m fingers, with the fingers' summed junction areas and perimeters shared out evenly."""
    groups, others = {}, []
    for name, nodes, model, parameters in devices:
        if not MOS.match(model):
            others.append((name, nodes, model, parameters))
            continue
        drain, gate, source, body = nodes
        key = (model.lower(), parameters["w"], parameters["l"], gate, body, frozenset((drain, source)))
        groups.setdefault(key, []).append((name, nodes, model, parameters))
    result = []
    for fingers in groups.values():
        name, (drain, gate, source, body), model, first = fingers[0]
        # the lower-sorting diffusion is the drain, whichever finger Magic wrote first
        drain, source = sorted((drain, source))
        totals = dict.fromkeys(JUNCTIONS, 0.0)
        for _, finger_nodes, _, parameters in fingers:
            swapped = finger_nodes[0] != drain
            for key in JUNCTIONS:
                totals[key] += float(parameters[OPPOSITE[key] if swapped else key])
        count = len(fingers)
        parameters = {"w": first["w"], "l": first["l"]}
        parameters.update({key: f"{totals[key] / count:.6g}" for key in JUNCTIONS})
        if count > 1:
            # m repeats the finger in the simulator, and mult sizes the kit's mismatch for the whole device
            parameters.update({"m": str(count), "mult": str(count)})
        result.append((name, [drain, gate, source, body], model, parameters))
    return result + others


def convert(magic_text, schematic_text, cell="pump"):
    """Ports in the schematic's order, devices and capacitors with SPICE-safe node names."""
    _, body = subcircuit(magic_text, f"{cell}_flat")
    ports, _ = subcircuit(schematic_text, cell)
    canonical = {port.lower(): port for port in ports}
    names = {}

    def node(name):
        if name.lower() in canonical:
            return canonical[name.lower()]
        if name not in names:
            candidate = node_name(name)
            taken = set(names.values()) | set(canonical.values())
            while candidate.lower() in {other.lower() for other in taken}:
                candidate += "_"
            names[name] = candidate
        return names[name]

    devices, capacitors = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nodes, model, parameters = split(words)
            nodes = [node(n) for n in nodes]
            if DIODE.match(model):
                # Magic writes a diode's area in pm2 and its perimeter in pm, the kit's model takes um2 and um
                parameters["area"] = f"{float(parameters['area']) * 1e-12:.6g}"
                parameters["perim"] = f"{float(parameters['perim']) * 1e-6:.6g}"
            devices.append((words[0], nodes, model, parameters))
        elif kind == "C":
            capacitors.append((words[0], node(words[1]), node(words[2]), words[3]))
        else:
            raise ExtractionError(f"unexpected element in the extraction: {line}")
    used = {n for _, nodes, _, _ in devices for n in nodes}
    missing = [port for port in ports if port not in used]
    if missing:
        raise ExtractionError(f"pins with no device in the extraction: {', '.join(missing)}")
    return ports, devices, capacitors


def unconnected(magic_text, cell="pump"):
    """Nets of Magic's flat netlist that reach no device terminal, only parasitic capacitors."""
    _, body = subcircuit(magic_text, f"{cell}_flat")
    terminals, plates = set(), set()
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            terminals.update(split(words)[0])
        elif kind == "C":
            plates.update(words[1:3])
    return sorted(plates - terminals)


def ordered(devices, capacitors):
    """Devices and capacitors sorted by what they are, and numbered in that order.

    Magic writes the parasitic capacitors in an order that changes from one extraction of the same
    layout to the next. The order sets ngspice's matrix, and the closed loop's burst pattern follows
    its rounding, so two builds gave different figures. Sorted, every build writes the same netlist.
    """
    def device_key(device):
        _, nodes, model, parameters = device
        return model.lower(), nodes, sorted(parameters.items())

    devices = [(f"X{index}", nodes, model, parameters)
               for index, (_, nodes, model, parameters) in enumerate(sorted(devices, key=device_key))]
    plates = sorted((*sorted((first, second)), value) for _, first, second, value in capacitors if first != second)
    capacitors = [(f"C{index}", first, second, value) for index, (first, second, value) in enumerate(plates)]
    return devices, capacitors


def write(ports, devices, capacitors, cell="pump"):
    lines = [f"* {cell}, our own extraction: Magic, capacitance only, parallel fingers merged by layout/extracted.py",
             f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, parameters in devices:
        text = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {text}")
    for name, first, second, value in capacitors:
        lines.append(f"{name} {first} {second} {value}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        raise ExtractionError("usage: extracted.py MAGIC_NETLIST SCHEMATIC_NETLIST OUTPUT")
    magic, schematic, output = arguments
    with open(magic) as handle:
        magic_text = handle.read()
    with open(schematic) as handle:
        schematic_text = handle.read()
    ports, devices, capacitors = convert(magic_text, schematic_text)
    devices, capacitors = ordered(merged(devices), capacitors)
    with open(output, "w") as handle:
        handle.write(write(ports, devices, capacitors))
    count = sum(1 for device in devices if MOS.match(device[2]))
    print(f"{output}: {count} MOS, {len(devices) - count} other devices, {len(capacitors)} capacitors")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ExtractionError, OSError, KeyError, ValueError) as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        sys.exit(1)
