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
