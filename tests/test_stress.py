from pathlib import Path

import numpy as np
import pytest

from cicada_lift.measure import MeasurementError
from cicada_lift.netlist import devices
from cicada_lift.stress import nodes, stress

CASES = Path(__file__).parent / "cases"


def record(levels):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time}
    for node, level in levels.items():
        vectors[f"v({node})"] = np.full_like(time, level)
    return vectors


def parts():
    return devices([(CASES / "two_level.spice").read_text()], "xdut")


def base_levels():
    return {node: 0.0 for node in nodes(parts())}


def test_each_figure_picks_its_worst_device():
    levels = base_levels() | {"in": 1.0, "xdut.x1.g": 6.0, "xdut.mid": 2.0, "xdut.x2.g": 3.0, "out": 9.0}
    found = stress(record(levels), parts())
    assert found["mos_gate_v"] == (pytest.approx(7.0), "xdut.x2.xmp")
    assert found["mim_v"] == (pytest.approx(5.0), "xdut.x1.xc1")
    assert found["mos_drain_v"] == (pytest.approx(6.0), "xdut.x2.xmp")
    assert found["mos_junction_v"] == (pytest.approx(6.0), "xdut.x2.xmp")


@pytest.mark.parametrize("first, second", [(4.0, 7.0), (7.0, 4.0)])
def test_worst_mim_in_both_orders(first, second):
    levels = base_levels() | {"in": first, "xdut.mid": second}
    value, path = stress(record(levels), parts())["mim_v"]
    assert value == pytest.approx(max(first, second))
    assert path == ("xdut.x1.xc1" if first > second else "xdut.x2.xc1")


def test_peak_inside_the_record_is_found():
    vectors = record(base_levels())
    vectors["v(xdut.x1.g)"] = np.array([0, 0, 0, 5.7, 0, 0, 0, 0, 0, 0, 0.0])
    assert stress(vectors, parts())["mos_gate_v"][0] == pytest.approx(5.7)


def test_missing_node_fails():
    levels = base_levels()
    del levels["xdut.mid"]
    with pytest.raises(MeasurementError, match="xdut.mid"):
        stress(record(levels), parts())


def test_nan_fails():
    vectors = record(base_levels())
    vectors["v(out)"][3] = np.nan
    with pytest.raises(MeasurementError):
        stress(vectors, parts())
