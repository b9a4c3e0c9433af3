import math

import numpy as np
import pytest

from cicada_lift.measure import (MeasurementError, cycle_average, highest, peak_to_peak, recovery_time, settling_time,
                                 worst)

TAU = 1e-6


def exponential(start, final, tau=TAU, stop=12e-6, step=1e-9, t0=1e-6):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < t0, start, final + (start - final) * np.exp(-(time - t0) / tau))
    return time, value


def test_rising_step_settles_at_ln50_tau():
    time, value = exponential(0.0, 10.0)
    assert settling_time(time, value, 1e-6, 12e-6, 10.0) == pytest.approx(math.log(50) * TAU, rel=2e-3)


def test_falling_step_settles_at_its_own_time():
    time, value = exponential(12.0, 10.0)
    expected = math.log(2.0 / 0.2) * TAU
    assert settling_time(time, value, 1e-6, 12e-6, 10.0) == pytest.approx(expected, rel=2e-3)


def test_factor_of_two_in_tau_is_seen():
    time, value = exponential(0.0, 10.0, tau=2 * TAU)
    assert settling_time(time, value, 1e-6, 12e-6, 10.0) == pytest.approx(2 * math.log(50) * TAU, rel=2e-3)


def test_rising_and_falling_are_not_swapped():
    rise = settling_time(*exponential(0.0, 10.0), 1e-6, 12e-6, 10.0)
    fall = settling_time(*exponential(12.0, 10.0), 1e-6, 12e-6, 10.0)
    assert rise > 1.5 * fall


def test_truncated_record_fails():
    time, value = exponential(0.0, 10.0, stop=3e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, value, 1e-6, 12e-6, 10.0)


def test_record_that_ends_unsettled_fails():
    time, value = exponential(0.0, 10.0, stop=4e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, value, 1e-6, 4e-6, 10.0)


def test_empty_and_garbled_records_fail():
    with pytest.raises(MeasurementError):
        settling_time([], [], 0, 1e-6, 10.0)
    time, value = exponential(0.0, 10.0)
    value = value.copy()
    value[500] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, value, 1e-6, 12e-6, 10.0)
    with pytest.raises(MeasurementError):
        settling_time(time[::-1], value, 1e-6, 12e-6, 10.0)


def test_recovery_after_a_droop():
    time = np.arange(0, 6e-6 + 5e-10, 1e-9)
    event = 2e-6
    droop = np.where(time < event, 10.0, 10.0 - 0.9 * np.exp(-(time - event) / (0.3e-6)))
    expected = 0.3e-6 * math.log(0.9 / 0.2)
    assert recovery_time(time, droop, event, 6e-6, 10.0) == pytest.approx(expected, rel=2e-3)


def test_cycle_average_of_a_sawtooth():
    period = 50e-9
    time = np.arange(0, 2e-6 + 1e-12, 0.5e-9)
    saw = 10.0 + 0.1 * ((time % period) / period - 0.5)
    assert cycle_average(time, saw, 0.3e-6, 1.9e-6, period) == pytest.approx(10.0, abs=1e-3)


def test_cycle_average_uses_whole_periods_only():
    period = 50e-9
    time = np.arange(0, 1e-6, 0.1e-9)
    square = np.where((time % period) < period / 2, 11.0, 9.0)
    assert cycle_average(time, square, 0.0, 0.175e-6, period) == pytest.approx(10.0, abs=0.02)


def test_cycle_average_fails_past_the_record():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasurementError):
        cycle_average(time, np.ones_like(time), 0.5e-6, 2e-6, 50e-9)


def test_peak_to_peak():
    time = np.arange(0, 1e-6, 1e-10)
    wave = 10 + 0.075 * np.sin(2 * np.pi * 20e6 * time)
    assert peak_to_peak(time, wave, 0.1e-6, 0.9e-6) == pytest.approx(0.150, rel=1e-3)


@pytest.mark.parametrize("pairs", [[("a", 1.0), ("b", -3.0), ("c", 2.0)], [("c", 2.0), ("b", -3.0), ("a", 1.0)]])
def test_worst_in_either_order(pairs):
    assert worst(pairs) == ("b", -3.0)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(MeasurementError):
        worst([("a", float("nan"))])
    with pytest.raises(MeasurementError):
        worst([])


def test_highest_in_a_window():
    time = np.arange(0, 1e-6 + 5e-10, 1e-9)
    wave = np.where((time > 0.4e-6) & (time < 0.5e-6), 10.2, 10.0)
    assert highest(time, wave, 0.3e-6, 0.9e-6) == pytest.approx(10.2)
    assert highest(time, wave, 0.6e-6, 0.9e-6) == pytest.approx(10.0)
