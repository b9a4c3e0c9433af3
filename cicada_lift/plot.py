"""Plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import raw  # noqa: E402


def closedloop(vectors, path, window, corner):
    time = vectors["time"] * 1e6
    vout = raw.voltage(vectors, "vout")
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    whole.plot(time, vout, linewidth=0.8)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("VOUT (V)")
    whole.set_title(f"start-up and events, {corner}")
    whole.grid(True, alpha=0.3)
    inside = (time >= window[0] * 1e6) & (time <= window[1] * 1e6)
    zoom.plot(time[inside], vout[inside] * 1e3 - 10000, linewidth=0.8)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("VOUT - 10 V (mV)")
    zoom.set_title("ripple in regulation")
    zoom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def startup_corners(runs, path):
    """Start-up from enable at each corner, one trace each, from the closed-loop bench's raw files."""
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, raw_path in runs:
        vectors = raw.read(raw_path)
        time = vectors["time"] * 1e6
        inside = time <= 10.0
        axes.plot(time[inside], raw.voltage(vectors, "vout")[inside], linewidth=0.8, label=corner)
    axes.axhspan(9.8, 10.2, color="grey", alpha=0.15, label="10 V +- 2%")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("start-up from enable at 0.2 us, 20 pF and 5 uA")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    import sys

    # python3 -m cicada_lift.plot startup OUT.png CORNER=RAW ...
    if len(sys.argv) < 4 or sys.argv[1] != "startup":
        sys.exit("usage: python3 -m cicada_lift.plot startup OUT.png CORNER=RAW ...")
    startup_corners([argument.split("=", 1) for argument in sys.argv[3:]], sys.argv[2])
