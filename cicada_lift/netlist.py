"""Flatten a SPICE netlist into its MOS and MIM devices with full node names."""

import dataclasses
import re
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]", re.I)
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Device:
    """A kit device. MOS nodes are drain, gate, source, body; MIM nodes are top, bottom."""

    path: str
    kind: str
    model: str
    nodes: tuple


def _cards(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s[;$].*$", "", line)
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    text = "\n".join(lines)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return [line for line in text.split("\n") if line]


def _words(card):
    card = re.sub(r"\s*=\s*", "=", card)
    return re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\[[^\]]*\]|\S)+""", card)


def parse(texts):
    """Subcircuits by lower-case name and the cards outside any subcircuit."""
    subcircuits, top, stack = {}, [], []
    for text in texts:
        for card in _cards(text):
            words = _words(card)
            first = words[0].lower()
            if first == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"a .subckt card with no name: {card}")
                stack.append(Subcircuit(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]))
            elif first == ".ends":
                if not stack:
                    raise NetlistError(".ends with no .subckt")
                part = stack.pop()
                subcircuits.setdefault(part.name, part)
            elif first.startswith("."):
                continue
            elif stack:
                stack[-1].elements.append(words)
            else:
                top.append(words)
    if stack:
        raise NetlistError(f".subckt {stack[-1].name} has no .ends")
    return subcircuits, top


def _nodes_and_model(words):
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"an instance with no nodes: {' '.join(words)}")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def devices(texts, top_instance):
    """Every MOS and MIM under the top-level instance named top_instance, with ngspice's node names."""
    subcircuits, top = parse(texts)
    chosen = [words for words in top if words[0].lower() == top_instance.lower()]
    if not chosen:
        raise NetlistError(f"no top-level instance {top_instance}")
    found = []

    def expand(words, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is deeper than 20 levels, or holds itself")
        name = words[0].lower()
        nodes, model = _nodes_and_model(words)
        nodes = [mapping(node) for node in nodes]
        path = f"{prefix}{name}"
        if MOS.fullmatch(model):
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS needs four nodes")
            found.append(Device(path, "mos", model, tuple(nodes)))
            return
        if MIM.fullmatch(model):
            if len(nodes) != 2:
                raise NetlistError(f"{path}: a MIM capacitor needs two nodes")
            found.append(Device(path, "mim", model, tuple(nodes)))
            return
        if name[0] != "x" or model.startswith("sky130_fd_pr__"):
            return
        if model not in subcircuits:
            raise NetlistError(f"{path}: no .subckt {model}")
        part = subcircuits[model]
        if len(part.ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(part.ports)} ports of {model}")
        ports = dict(zip(part.ports, nodes))

        def inner(node, ports=ports, path=path):
            if node in ports:
                return ports[node]
            if node in GROUND:
                return "0"
            return f"{path}.{node}"

        for element in part.elements:
            expand(element, f"{path}.", inner, depth + 1)

    for words in chosen:
        expand(words, "", lambda node: "0" if node in GROUND else node, 0)
    if not found:
        raise NetlistError(f"no MOS or MIM device under {top_instance}")
    return found


def read_files(paths):
    return [Path(path).read_text(errors="replace") for path in paths]
