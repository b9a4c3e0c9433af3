"""Worst terminal voltages of every MOS and MIM capacitor over a transient record."""

import numpy as np

from .measure import MeasurementError, worst


def _wave(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    for name in (node, f"v({node})"):
        if name in vectors:
            return np.asarray(vectors[name], dtype=float)
    raise MeasurementError(f"the record holds no voltage of node {node}")


def nodes(devices):
    """The nodes whose voltages the record must hold."""
    return sorted({node for device in devices for node in device.nodes if node != "0"})


def _peak(difference):
    if len(difference) == 0 or not np.all(np.isfinite(difference)):
        raise MeasurementError("a terminal voltage that is not a number")
    return float(np.max(np.abs(difference)))


def stress(vectors, devices):
    """{figure: (value, device path)} for mos_gate_v, mos_drain_v, mos_junction_v and mim_v."""
    if not devices:
        raise MeasurementError("no devices to judge")
    length = len(next(iter(vectors.values())))
    gate, drain, junction, mim = [], [], [], []
    for device in devices:
        waves = [_wave(vectors, node, length) for node in device.nodes]
        if device.kind == "mos":
            d, g, s, b = waves
            gate.append((device.path, max(_peak(g - s), _peak(g - d), _peak(g - b))))
            drain.append((device.path, _peak(d - s)))
            junction.append((device.path, max(_peak(b - s), _peak(b - d))))
        else:
            mim.append((device.path, _peak(waves[0] - waves[1])))
    found = {}
    for figure, named in (("mos_gate_v", gate), ("mos_drain_v", drain), ("mos_junction_v", junction), ("mim_v", mim)):
        if not named:
            raise MeasurementError(f"no device for {figure}")
        path, value = worst(named)
        found[figure] = (value, path)
    return found
