"""What the command benches share: the sign-off tool's files, deck text, ngspice runs and printed figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "cicada_lift.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters", re.I | re.M)


class BenchError(RuntimeError):
    pass


class Context:
    """The corner as the sign-off tool hands it to a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise BenchError(f"run under signoff: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.environ = environ

    def parameter(self, name, default):
        return self.environ.get(f"SIGNOFF_{name.upper()}", default)


def project_files(path, seen=None):
    """A hand-written file and the project files that it includes, in order."""
    seen = [] if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return seen
    seen.append(path)
    for match in re.finditer(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", path.read_text()):
        other = (path.parent / os.path.expandvars(match[1])).resolve()
        if other.is_file() and ROOT in other.parents and "build" not in other.relative_to(ROOT).parts:
            project_files(other, seen)
    return seen


def cosim_link(folder):
    """A link to the controller's compiled RTL in the run folder: ngspice lowers the case of sim_args paths."""
    target = ROOT / "build" / "ctrl.vvp"
    if not target.is_file():
        raise BenchError(f"{target} is missing: run make first")
    link = folder / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    return link


def subcircuit_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def without_subcircuits(text, names):
    """The text less the definitions of the named subcircuits."""
    kept, skipping = [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and first == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise BenchError("a .subckt with no .ends in the hand-written levels")
    return "".join(kept)


def top_text(netlist=None):
    """The hand-written levels with $ROOT resolved, for inlining in a deck.

    A level that the sign-off netlist already holds (the pump once it is drawn) is left out, so the
    extraction is the one that is simulated.
    """
    supplied = subcircuit_names(Path(netlist).read_text()) if netlist else set()
    text = []
    for path in project_files(TOP):
        body = re.sub(r"(?im)^\.include\s.*$", "", path.read_text())
        body = without_subcircuits(body, supplied)
        text.append(f"* {path.relative_to(ROOT)}\n" + re.sub(r"\$ROOT/build/ctrl\.vvp", "./ctrl.vvp", body))
    return "\n".join(text)


def instance_names(text, subcircuit):
    """Lower-case names of the instances that one subcircuit of a netlist holds."""
    names, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("x"):
            names.add(first)
    return names


def inner_nets(text, netlist, instance="xpump", subcircuit="pump"):
    """The text with every inner net under instance named as the netlist names it.

    The extraction is flat and names the schematic's net xs_4a/n3 as xs_4a_n3, so v(xpump.xs_4a.n3)
    becomes v(xpump.xs_4a_n3) where the netlist's pump holds no instance xs_4a. A plain deck gets
    this from the sign-off, a command bench's own deck from here.
    """
    held = instance_names(Path(netlist).read_text(), subcircuit)

    def rename(match):
        parts = match[1].split(".")
        if len(parts) == 1 or parts[0].lower() in held:
            return match[0]
        return f"{instance}.{'_'.join(parts)}"

    return re.sub(rf"(?i)\b{re.escape(instance)}\.([\w.]+)", rename, text)


def run(deck, folder, name):
    """Write and run one ngspice deck; return its log text, or raise on any error.

    There is no time limit here: the sign-off's own minutes for the bench bound the run, and a limit
    in seconds would fail a sound run on a loaded machine.
    """
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    found = ERROR.findall(text)
    if done.returncode != 0 or found:
        lines = [line for line in text.splitlines() if ERROR.search(line)][:3]
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {' | '.join(lines)}")
    return text


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    """A SPICE number such as 10u or 2.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(word).strip().lower())
    if not match:
        raise BenchError(f"not a number: {word!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def report(figures, out=sys.stdout):
    """Print figures as the sign-off tool reads them: one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}", file=out)
