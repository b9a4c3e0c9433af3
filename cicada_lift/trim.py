"""Trim search at the typical corner: every code in one run, each averaged once the loop has settled on it."""

import sys

from . import bench, closedloop, measure, raw

TARGET = 10.0
RESET_CODE = 4
# The run starts near regulation at the reset code. After the release at 1.8 us the output dips,
# the first boost at 3.0 us overshoots to 10.08 V, and the loop is back in its usual cycle by 3.75 us.
FIRST = (4.0e-6, 5.0e-6)
# A step of one code settles within 0.7 us. The leap from 0 to 5 waits for the controller's boost
# and then overshoots, so it gets 2.1 us.
SETTLE = 0.7e-6
LEAP = 2.1e-6
AVERAGE = 0.8e-6
ORDER = (3, 2, 1, 0, 5, 6, 7)


def schedule():
    """(code, window start, window end) for every code, the reset code first."""
    plan = [(RESET_CODE, *FIRST)]
    for code in ORDER:
        previous, _, stop = plan[-1]
        start = stop + (SETTLE if abs(code - previous) == 1 else LEAP)
        plan.append((code, start, start + AVERAGE))
    return plan


def trim_waves(plan, vdd):
    """Each code is set as the window of the one before it ends."""
    waves = []
    for bit in range(3):
        points = [f"0 {vdd * ((plan[0][0] >> bit) & 1)}"]
        for (code, _, _), (previous, _, change) in zip(plan[1:], plan):
            points += [f"{change:.6g} {vdd * ((previous >> bit) & 1)}", f"{change + 1e-9:.6g} {vdd * ((code >> bit) & 1)}"]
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
    pins = "\n".join(closedloop.trim_sources(trim_waves(plan, context.vdd)) + ["iload vout 0 dc 5u"])
    circuit = closedloop.regulation_start(context, RESET_CODE, closedloop.RELEASE, pins)
    bench.run(closedloop.deck(context, "trim", circuit, end, ["time", "v(vout)"]), context.folder, "trim")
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
