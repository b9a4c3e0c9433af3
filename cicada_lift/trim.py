"""Trim search at the typical corner: every code in one run, each averaged once the loop has settled on it."""

import sys

from . import bench, closedloop, measure, raw

TARGET = 10.0
RESET_CODE = 4
FIRST = (7.0e-6, 8.0e-6)
SETTLE = 0.7e-6
AVERAGE = 0.8e-6
ORDER = (3, 2, 1, 0, 5, 6, 7)


def schedule():
    """(code, window start, window end) for every code, the reset code first."""
    plan = [(RESET_CODE, *FIRST)]
    start = FIRST[1]
    for code in ORDER:
        plan.append((code, start + SETTLE, start + SETTLE + AVERAGE))
        start += SETTLE + AVERAGE
    return plan


def trim_waves(plan, vdd):
    waves = []
    for bit in range(3):
        points = [f"0 {vdd * ((plan[0][0] >> bit) & 1)}"]
        for (code, start, _), (previous, _, _) in zip(plan[1:], plan):
            change = start - SETTLE
            points += [f"{change} {vdd * ((previous >> bit) & 1)}", f"{change + 1e-9} {vdd * ((code >> bit) & 1)}"]
        waves.append("pwl(" + " ".join(points) + ")")
    return waves


def pick(averages):
    """The code whose output lies nearest the target; averages maps code to volts."""
    if sorted(averages) != list(range(8)):
        raise measure.MeasurementError(f"codes measured: {sorted(averages)}, not all eight")
    return min(averages, key=lambda code: (abs(averages[code] - TARGET), code))


def main():
    context = bench.Context()
    held = closedloop.held_code()
    bench.cosim_link(context.folder)
    plan = schedule()
    end = plan[-1][2]
    enable = f"pwl(0 0 {closedloop.ENABLE} 0 {closedloop.ENABLE + 1e-9} {context.vdd})"
    stimulus = closedloop.sources(context.vdd, enable, "dc 5u", trim_waves(plan, context.vdd), None)
    bench.run(closedloop.deck(context, "trim", stimulus, end, []), context.folder, "trim")
    vectors = raw.read(context.folder / "trim.raw")
    time, vout = vectors["time"], raw.voltage(vectors, "vout")
    averages = {code: measure.cycle_average(time, vout, start, stop, closedloop.PERIOD) for code, start, stop in plan}
    for code in sorted(averages):
        print(f"code {code}: {averages[code]:.4f} V")
    best = pick(averages)
    bench.report({
        "code": best,
        "held_code": held,
        "untrimmed_error_pct": 100 * (averages[RESET_CODE] - TARGET) / TARGET,
        "trimmed_error_pct": 100 * (averages[best] - TARGET) / TARGET,
    })


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasurementError, raw.RawError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
