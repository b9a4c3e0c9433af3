"""Settling, recovery, ripple and cycle average of a sampled waveform."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values differ in shape")
    if len(time) < 2:
        raise MeasurementError("the record holds fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise monotonically")
    return time, values


def _covers(time, start, stop):
    if stop <= start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")


def _slice(time, values, start, stop):
    """Samples inside the window, with both ends interpolated in."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def cycle_average(time, values, start, stop, period):
    """Mean over the whole clock periods that fit between start and stop."""
    time, values = _record(time, values)
    cycles = math.floor((stop - start) / period + 1e-9)
    if period <= 0 or cycles < 1:
        raise MeasurementError("the window holds no whole clock period")
    stop = start + cycles * period
    _covers(time, start, stop)
    t, v = _slice(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def peak_to_peak(time, values, start, stop):
    time, values = _record(time, values)
    _covers(time, start, stop)
    _, v = _slice(time, values, start, stop)
    return float(v.max() - v.min())


def highest(time, values, start, stop):
    time, values = _record(time, values)
    _covers(time, start, stop)
    return float(_slice(time, values, start, stop)[1].max())


def settling_time(time, values, start, stop, final, band=0.02):
    """Time from start until the waveform last enters final +- band x final and stays there up to stop."""
    time, values = _record(time, values)
    _covers(time, start, stop)
    if final == 0:
        raise MeasurementError("a relative band needs a final value that is not zero")
    t, v = _slice(time, values, start, stop)
    error = np.abs(v - final) - band * abs(final)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasurementError(f"still outside the {band:.0%} band at {stop:g} s, the end of the window")
    # linear crossing into the band
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def recovery_time(time, values, event, stop, reference, band=0.02):
    """Time from a disturbance at event until the waveform is back within the band around reference."""
    return settling_time(time, values, event, stop, reference, band)


def worst(named, key=abs):
    """The (name, value) whose key is largest; named is an iterable of pairs."""
    best = None
    for name, value in named:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} has no finite value")
        if best is None or key(value) > key(best[1]):
            best = (name, value)
    if best is None:
        raise MeasurementError("nothing to pick the worst of")
    return best
