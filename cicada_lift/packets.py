"""Packet size of each gear, read cycle by cycle from a closed-loop record."""

import sys

import numpy as np

from . import raw
from .measure import MeasurementError

PERIOD = 50e-9
SAMPLE = 12e-9


def sample(time, values, start, stop, period=PERIOD, phase=SAMPLE):
    """Values at phase into every clock period from start to stop."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 2:
        raise MeasurementError("the window holds fewer than two clock periods")
    if time[0] > start + phase or time[-1] < start + (count - 1) * period + phase:
        raise MeasurementError("the record does not cover the window")
    at = start + phase + period * np.arange(count)
    return np.interp(at, time, values)


def gear_code(levels, vdd):
    """Gear number from the three gear bit voltages, least significant first."""
    code = np.zeros(len(levels[0]), dtype=int)
    for bit, level in enumerate(levels):
        code += (np.asarray(level) > vdd / 2).astype(int) << bit
    return code


def packets(vout, pump, gear, lag):
    """{gear: array of packets} and the load droop per cycle, from per-cycle samples.

    The decision registered in cycle n lands in VOUT between samples n + lag and n + lag + 1.
    The droop of a skipped cycle is taken back out of every pumped one.
    """
    vout, pump, gear = (np.asarray(array) for array in (vout, pump, gear))
    if not len(vout) == len(pump) == len(gear):
        raise MeasurementError("per-cycle samples differ in length")
    if lag < 0 or len(vout) < lag + 3:
        raise MeasurementError("too few cycles for the lag")
    step = np.diff(vout)[lag:]
    fired = pump[: len(step)].astype(bool)
    used = gear[: len(step)]
    if fired.all() or not fired.any():
        raise MeasurementError("the window needs both pumped and skipped cycles")
    droop = -float(np.median(step[~fired]))
    found = {}
    for number in sorted(set(used[fired])):
        found[int(number)] = step[fired & (used == number)] + droop
    return found, droop


def best_lag(vout, pump, lags=range(0, 5)):
    """The lag at which the pump decisions and the output steps agree best."""
    step = np.diff(np.asarray(vout))
    scores = []
    for lag in lags:
        fired = np.asarray(pump)[: len(step) - lag].astype(float)
        scores.append(np.corrcoef(fired, step[lag:])[0, 1] if fired.std() > 0 else -1.0)
    return list(lags)[int(np.argmax(scores))], scores


def main(path, start, stop, vdd):
    vectors = raw.read(path)
    time = vectors["time"]
    per_cycle = {name: sample(time, raw.voltage(vectors, name), start, stop)
                 for name in ("vout", "xdut.pump", "xdut.gear0", "xdut.gear1", "xdut.gear2")}
    pump = per_cycle["xdut.pump"] > vdd / 2
    gear = gear_code([per_cycle[f"xdut.gear{bit}"] for bit in range(3)], vdd)
    lag, scores = best_lag(per_cycle["vout"], pump)
    found, droop = packets(per_cycle["vout"], pump, gear, lag)
    print(f"lag {lag} cycles (correlation {', '.join(f'{score:.2f}' for score in scores)}), droop {droop * 1e3:.1f} mV a cycle")
    for number, values in found.items():
        print(f"gear {number}: {len(values)} packets, median {np.median(values) * 1e3:.1f} mV, "
              f"range {values.min() * 1e3:.1f} to {values.max() * 1e3:.1f} mV")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4]))
