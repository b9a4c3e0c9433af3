"""Load regulation and ripple records of the real-number model at each corner, with their plots."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, model

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold"]
PARAMETERS = bench.ROOT / "model" / "corners"
LOADS = np.arange(0.0, 20.01e-6, 2e-6)
LOADREG_END = 40e-6
LOADREG_WINDOW = (20e-6, 40e-6)
RIPPLE_LOAD = 5e-6
RIPPLE_END = 1e-3
RIPPLE_SETTLE = 20e-6


def compile_corner(corner, folder):
    source = PARAMETERS / f"{corner}.svh"
    if not source.is_file():
        raise model.ModelError(f"{source} is missing: run the model bench at {corner} and record its fit")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text(source.read_text())
    return model.compile_image(folder)


def loadreg(out):
    rows, curves = [], {}
    for corner in CORNERS:
        folder = out / corner
        image = compile_corner(corner, folder)
        levels = []
        for load in LOADS:
            trace = model.run_model(image, folder, f"load_{load * 1e6:.0f}u", LOADREG_END, iload=load)
            average = measure.cycle_average(trace["time"], trace["vout"], *LOADREG_WINDOW, model.PERIOD)
            ripple = measure.peak_to_peak(trace["time"], trace["vout"], *LOADREG_WINDOW)
            levels.append(average)
            rows.append((corner, load, average, ripple, float(np.mean(trace["gear"][trace["time"] > LOADREG_WINDOW[0]]))))
        curves[corner] = np.array(levels)
    print("corner,iload_ua,vout_avg_v,ripple_mv,mean_gear")
    for corner, load, average, ripple, gear in rows:
        print(f"{corner},{load * 1e6:.0f},{average:.4f},{ripple * 1e3:.1f},{gear:.2f}")
    for corner, levels in curves.items():
        slope = np.polyfit(LOADS * 1e6, levels * 1e3, 1)[0]
        print(f"{corner}: {levels[0]:.4f} V at no load, {levels[-1]:.4f} V at 20 uA, {slope:.2f} mV/uA fitted")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, levels in curves.items():
        axes.plot(LOADS * 1e6, levels, marker="o", markersize=3, label=corner)
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("cycle-averaged VOUT (V)")
    axes.set_title("model load regulation, 20 to 40 us after enable")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_loadreg.png")


def ripple(out):
    traces = {}
    print("corner,vout_avg_v,ripple_mv,gears_seen")
    for corner in CORNERS:
        folder = out / corner
        image = compile_corner(corner, folder)
        trace = model.run_model(image, folder, "ripple", RIPPLE_END, iload=RIPPLE_LOAD)
        time, vout = trace["time"], trace["vout"]
        average = measure.cycle_average(time, vout, RIPPLE_SETTLE, RIPPLE_END, model.PERIOD)
        swing = measure.peak_to_peak(time, vout, RIPPLE_SETTLE, RIPPLE_END)
        gears = sorted({int(g) for g in trace["gear"][time > RIPPLE_SETTLE]})
        print(f"{corner},{average:.4f},{swing * 1e3:.1f},{' '.join(map(str, gears))}")
        traces[corner] = (time, vout)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100)
    for corner, (time, vout) in traces.items():
        whole.plot(time * 1e6, vout, linewidth=0.4, label=corner)
        zoom = (time > 500e-6) & (time < 510e-6)
        detail.plot(time[zoom] * 1e6, vout[zoom], linewidth=0.8, label=corner)
    whole.set_ylim(9.6, 10.5)
    whole.set_ylabel("VOUT (V)")
    whole.set_title("model at 5 uA, 1 ms after enable")
    detail.set_xlabel("time (us)")
    detail.set_ylabel("VOUT (V)")
    for axes in (whole, detail):
        axes.grid(alpha=0.3)
    whole.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(out / "model_ripple.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["loadreg", "ripple"])
    parser.add_argument("--out", type=Path, default=bench.ROOT / "build" / "model")
    arguments = parser.parse_args()
    out = arguments.out.resolve() / arguments.record
    out.mkdir(parents=True, exist_ok=True)
    (loadreg if arguments.record == "loadreg" else ripple)(out)
    print(f"plot: {out / f'model_{arguments.record}.png'}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(1)
