"""Cycle-averaged output in regulation with the held trim code, one mismatch sample a run."""

import sys

from . import bench, closedloop, measure, raw

END = closedloop.WINDOW[1]


def main():
    context = bench.Context()
    code = closedloop.held_code()
    bench.cosim_link(context.folder)
    enable = f"pwl(0 0 {closedloop.ENABLE} 0 {closedloop.ENABLE + 1e-9} {context.vdd})"
    stimulus = closedloop.sources(context.vdd, enable, "dc 5u", closedloop.trim_levels(code, context.vdd), None)
    bench.run(closedloop.deck(context, "accuracy", stimulus, END, []), context.folder, "accuracy")
    vectors = raw.read(context.folder / "accuracy.raw")
    time, vout = vectors["time"], raw.voltage(vectors, "vout")
    print(f"trim code held: {code}; seed {context.environ.get('SIGNOFF_SEED', '') or 'none'}")
    bench.report({
        "vout_avg_v": measure.cycle_average(time, vout, *closedloop.WINDOW, closedloop.PERIOD),
        "ripple_mv": measure.peak_to_peak(time, vout, *closedloop.WINDOW) * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasurementError, raw.RawError) as error:
        print(f"accuracy failed: {error}", file=sys.stderr)
        sys.exit(1)
