import numpy as np
import pytest

from cicada_lift.measure import MeasurementError
from cicada_lift.packets import best_lag, gear_code, packets, sample


def staircase(pattern, gears, packet_mv, droop_mv, lag=1):
    """Per-cycle output: a packet per pumped cycle lands lag cycles later, every cycle droops."""
    vout = [0.0]
    for cycle in range(len(pattern)):
        source = cycle - lag
        rise = packet_mv[gears[source]] if source >= 0 and pattern[source] else 0.0
        vout.append(vout[-1] + (rise - droop_mv) * 1e-3)
    return np.array(vout[:-1])


PATTERN = np.array([1, 1, 1, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0] * 4, dtype=bool)
GEARS = np.array([1, 1, 2, 2, 2, 2, 2, 2, 1, 1, 1, 1, 1, 1, 2, 2, 1, 1, 1, 1, 1, 1, 1, 1] * 4)


def test_known_packets_and_droop():
    vout = staircase(PATTERN, GEARS, {1: 20.0, 2: 45.0}, 15.0)
    found, droop = packets(vout, PATTERN, GEARS, 1)
    assert droop == pytest.approx(15e-3)
    assert np.allclose(found[1], 20e-3)
    assert np.allclose(found[2], 45e-3)


def test_lag_is_found():
    vout = staircase(PATTERN, GEARS, {1: 20.0, 2: 45.0}, 15.0, lag=2)
    lag, _ = best_lag(vout, PATTERN)
    assert lag == 2


def test_wrong_lag_gives_other_sizes():
    vout = staircase(PATTERN, GEARS, {1: 20.0, 2: 45.0}, 15.0)
    found, _ = packets(vout, PATTERN, GEARS, 0)
    assert not np.allclose(found.get(2, [0.0]), 45e-3)


def test_gear_bits_least_significant_first():
    levels = [np.array([3.3, 0.0]), np.array([0.0, 3.3]), np.array([3.3, 0.0])]
    assert list(gear_code(levels, 3.3)) == [5, 2]


def test_only_pumped_cycles_fail():
    with pytest.raises(MeasurementError):
        packets(np.linspace(0, 1, 20), np.ones(20, dtype=bool), np.ones(20, dtype=int), 1)


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        packets(np.zeros(20), np.zeros(19, dtype=bool), np.zeros(20, dtype=int), 1)


def test_truncated_record_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        sample(time, np.zeros(100), 0.5e-6, 2e-6)
