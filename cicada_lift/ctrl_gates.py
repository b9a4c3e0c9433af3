"""The controller on our own gates in ngspice against its RTL in Icarus, cycle by cycle on one stimulus."""

import random
import re
import subprocess
import sys

import numpy as np

from . import bench, raw

PERIOD = 50e-9
FIRST_EDGE = 100e-9
EN_DELAY = 10e-9
LOW_DELAY = 25e-9
SAMPLE_BEFORE = 2e-9
EDGE = 0.5e-9
SEED = 1
OUTPUTS = ["pump", "gear0", "gear1", "gear2", "ready"]
GATES = bench.ROOT / "build" / "ctrl_gates.spice"
TESTBENCH = bench.ROOT / "benches" / "ctrl_gates" / "tb_ctrl_gates.sv"
RTL = bench.ROOT / "rtl" / "cicada_ctrl.sv"


def stimulus(seed=SEED):
    """(EN, LOW) for each cycle. Run lengths are drawn around the gear law's counts, so the gear steps
    down twice, boosts and returns, and EN is dropped once while running. A run costs about 2 CPU-seconds
    a cycle, so it stops short of the first refresh, which is due 128 cycles after READY."""
    generator = random.Random(seed)
    runs = [(0, 1, 2), (1, 1, 9), (1, 0, generator.randint(13, 15)), (1, 1, generator.randint(18, 20)),
            (1, 0, generator.randint(2, 4)), (1, 1, generator.randint(1, 3)), (0, 1, 2), (1, 1, 7),
            (1, 0, generator.randint(2, 3))]
    return [(en, low) for en, low, length in runs for _ in range(length)]


def rtl_outputs(folder, pairs):
    """PUMP, GEAR and READY of the RTL in each cycle, as {output: [0 or 1 a cycle]}."""
    path = folder / "stimulus.mem"
    path.write_text("".join(f"{en}{low}\n" for en, low in pairs))
    image = folder / "ctrl_rtl.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(TESTBENCH)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {built.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image), f"+stimulus={path.name}", f"+cycles={len(pairs)}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "ctrl_rtl.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise bench.BenchError(f"vvp failed (exit {done.returncode}): {done.stdout.strip()[-300:]}")
    found = re.findall(r"(?m)^cycle (\d+): en (\S) low (\S) pump (\S) gear (\S{3}) ready (\S)$", done.stdout)
    if len(found) != len(pairs):
        raise bench.BenchError(f"the RTL printed {len(found)} of {len(pairs)} cycles")
    outputs = {name: [] for name in OUTPUTS}
    for cycle, en, low, pump, gear, ready in found:
        if (int(en), int(low)) != pairs[int(cycle)]:
            raise bench.BenchError(f"the RTL testbench applied other inputs in cycle {cycle}")
        bits = {"pump": pump, "gear0": gear[2], "gear1": gear[1], "gear2": gear[0], "ready": ready}
        for name in OUTPUTS:
            outputs[name].append(int(bits[name]) if bits[name] in "01" else None)
    return outputs


def wave(levels, delay, vdd):
    """PWL text of a logic input that takes one level a cycle, delay after each rising edge."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels):
        if level != points[-1][1]:
            time = FIRST_EDGE + cycle * PERIOD + delay
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.9g} {vdd * level:g}" for time, level in points) + ")"


def deck(context, pairs):
    end = FIRST_EDGE + len(pairs) * PERIOD
    vdd = context.vdd
    # EN is low from the start, so the operating point has every flop in reset
    enable = wave([0] + [en for en, _ in pairs], EN_DELAY - PERIOD, vdd)
    low = wave([1] + [low for _, low in pairs], LOW_DELAY - PERIOD, vdd)
    return "\n".join([
        f"* cicada-lift controller on our gates at {context.corner}",
        f".include {context.header}",
        f".include {context.netlist}",
        f".include {GATES}",
        "",
        "* supply, clock high in the first half of each cycle, EN and LOW",
        f"vsupply vdd 0 dc {vdd}",
        f"vclock clk 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.9g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.9g} {PERIOD})",
        f"venable en 0 {enable}",
        f"vlow low 0 {low}",
        "",
        "xctrl vdd 0 clk en low pump gear0 gear1 gear2 ready cicada_ctrl_gates",
        "* a gate input on each output",
        *[f"c{name} {name} 0 5f" for name in OUTPUTS],
        "",
        f".tran 0.1n {end:.9g} 0 2n",
        ".control",
        "set num_threads=1",
        "save " + " ".join(OUTPUTS),
        "run",
        "rusage time",
        "write ctrl_gates.raw",
        ".endc",
        ".end",
        "",
    ])


def gate_outputs(vectors, cycles, vdd):
    """Each output read SAMPLE_BEFORE ahead of each next rising edge: 0, 1, or None between 20% and 80%."""
    time = vectors["time"]
    samples = FIRST_EDGE + (np.arange(cycles) + 1) * PERIOD - SAMPLE_BEFORE
    if time[-1] < samples[-1]:
        raise bench.BenchError(f"the gate run ends at {time[-1]:.4g} s, before its last sample")
    outputs = {}
    for name in OUTPUTS:
        level = np.interp(samples, time, raw.voltage(vectors, name)) / vdd
        outputs[name] = [1 if value > 0.8 else 0 if value < 0.2 else None for value in level]
    return outputs


def compare(rtl, gates, cycles):
    mismatches = 0
    for cycle in range(cycles):
        wrong = [name for name in OUTPUTS if rtl[name][cycle] is None or rtl[name][cycle] != gates[name][cycle]]
        if wrong:
            mismatches += 1
            if mismatches <= 10:
                shown = ", ".join(f"{name} rtl {rtl[name][cycle]} gates {gates[name][cycle]}" for name in wrong)
                print(f"mismatch in cycle {cycle}: {shown}")
    return mismatches


def main():
    context = bench.Context()
    if not GATES.is_file():
        raise bench.BenchError(f"{GATES} is missing: run make rtl first")
    pairs = stimulus()
    rtl = rtl_outputs(context.folder, pairs)
    bench.run(deck(context, pairs), context.folder, "ctrl_gates")
    gates = gate_outputs(raw.read(context.folder / "ctrl_gates.raw"), len(pairs), context.vdd)
    ready_cycles = sum(rtl["ready"][cycle] == 1 for cycle in range(len(pairs)))
    gears = sorted({4 * rtl["gear2"][cycle] + 2 * rtl["gear1"][cycle] + rtl["gear0"][cycle] for cycle in range(len(pairs))
                    if None not in (rtl["gear2"][cycle], rtl["gear1"][cycle], rtl["gear0"][cycle])})
    print(f"stimulus: {len(pairs)} cycles, seed {SEED}, READY up in {ready_cycles}, gears seen {gears}")
    bench.report({"mismatches": compare(rtl, gates, len(pairs)), "cycles": len(pairs)})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, raw.RawError) as error:
        print(f"ctrl_gates failed: {error}", file=sys.stderr)
        sys.exit(1)
