"""The controller as Yosys mapped it onto our own gates, written as a SPICE subcircuit of gate instances."""

import argparse
import collections
import json
import re
from pathlib import Path

from .bench import ROOT, BenchError

TOP = "cicada_ctrl"
NAME = "cicada_ctrl_gates"
CELLS = ("inv", "nand2", "nor2", "dffr")
SUPPLIES = ("VDD", "VSS")


def cell_pins(cell, folder=ROOT / "build" / "xschem"):
    """Pin order of one gate as its schematic netlist declares it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make netlists first")
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.+)$", path.read_text())
    if not match:
        raise BenchError(f"{path} holds no .subckt {cell}")
    return match[1].split()


def port_names(module):
    """Subcircuit pins and their bits, single bits as NAME and buses as NAME0, NAME1, ..."""
    names = []
    for port, data in module["ports"].items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            names.append((port.upper() if len(bits) == 1 else f"{port.upper()}{index}", bit, data["direction"]))
    return names


def net_names(module):
    """A name for every bit: the port's, else the register's, else n<bit>."""
    names = {}
    for name, bit, _ in port_names(module):
        names[bit] = name
    for net, data in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        if data.get("hide_name"):
            continue
        bits = data["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = net if len(bits) == 1 else f"{net}_{index}"
    return names


def subcircuit(netlist, pins):
    """SPICE text of the mapped module; pins maps each cell to its pin order."""
    module = netlist["modules"][TOP]
    names = net_names(module)

    def net(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if not isinstance(bit, int):
            raise BenchError(f"bit {bit!r} of the mapped controller is undriven or unknown")
        return names.get(bit, f"n{bit}")

    counts = collections.Counter()
    lines = []
    for _, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise BenchError(f"the mapped controller holds a {kind}, not one of our gates")
        counts[kind] += 1
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                raise BenchError(f"pin {pin} of a {kind} is not connected")
        lines.append(f"x{kind}_{counts[kind]} {' '.join(nodes)} {kind}")

    # every output must come straight from a gate, since a jumper would hide a tie to an input
    driven = {bit for cell in module["cells"].values() for pin, bits in cell["connections"].items()
              if cell["port_directions"][pin] == "output" for bit in bits}
    ports = port_names(module)
    for name, bit, direction in ports:
        if direction == "output" and bit not in driven:
            raise BenchError(f"output {name} of the mapped controller is not driven by a gate")

    header = [
        f"* {TOP} mapped by Yosys onto our gates (make rtl): "
        + ", ".join(f"{counts[kind]} {kind}" for kind in CELLS),
        f".subckt {NAME} {' '.join(SUPPLIES)} {' '.join(name for name, _, _ in ports)}",
    ]
    return "\n".join(header + lines + [f".ends {NAME}", ""]), counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist of the mapped controller")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    arguments = parser.parse_args()
    netlist = json.loads(Path(arguments.json).read_text())
    text, counts = subcircuit(netlist, {cell: cell_pins(cell) for cell in CELLS})
    Path(arguments.spice).write_text(text)
    print(f"{arguments.spice}: " + ", ".join(f"{counts[kind]} {kind}" for kind in CELLS))


if __name__ == "__main__":
    main()
