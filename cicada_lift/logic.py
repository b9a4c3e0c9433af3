"""Logic bench: the controller RTL in the loop of the real-number model, in Icarus, with its reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench
from .closedloop import held_code

SOURCES = [bench.ROOT / "rtl" / "cicada_ctrl.sv", bench.ROOT / "model" / "cicada_lift_model.sv",
           bench.ROOT / "benches" / "logic" / "tb_logic.sv"]
FIGURES = ("failures", "unknown_outputs")


def run(folder):
    """Build and run the bench in folder; return its figures, or raise if it does not build or finish."""
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise bench.BenchError(f"missing: {', '.join(missing)}")
    image = folder / "tb_logic.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {built.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image), f"+trim={held_code()}"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "logic.log").write_text(text)
    if done.returncode != 0 or "$finish called" not in text:
        raise bench.BenchError(f"vvp did not finish (exit {done.returncode}): {text.strip()[-400:]}")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(found) != 1:
            raise bench.BenchError(f"the bench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    for line in text.splitlines():
        if line.startswith(("FAIL", "      ")) or re.match(r"^\d+ passed", line):
            print(line)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bench.BenchError("run under signoff: SIGNOFF_DIR not set")
    bench.report(run(Path(folder).resolve()))


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
