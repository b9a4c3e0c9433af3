import pytest

from cicada_lift import closedloop
from cicada_lift.measure import MeasurementError
from cicada_lift.trim import AVERAGE, LEAP, RESET_CODE, SETTLE, pick, schedule, trim_waves


def averages(nearest):
    found = {code: 10.0 + 0.12 * (code - 4) + 0.05 for code in range(8)}
    found[nearest] = 10.004
    return found


@pytest.mark.parametrize("nearest", [1, 6])
def test_pick_takes_the_nearest_code(nearest):
    assert pick(averages(nearest)) == nearest


def test_pick_takes_below_and_above_alike():
    assert pick({code: 10.0 + 0.1 * (code - 2.3) for code in range(8)}) == 2
    assert pick({code: 10.0 - 0.1 * (code - 2.3) for code in range(8)}) == 2


def test_pick_needs_all_eight_codes():
    found = averages(3)
    del found[7]
    with pytest.raises(MeasurementError):
        pick(found)


def test_schedule_visits_every_code_once_in_order():
    plan = schedule()
    assert plan[0][0] == RESET_CODE
    assert sorted(code for code, _, _ in plan) == list(range(8))
    for (_, _, stop), (_, start, _) in zip(plan, plan[1:]):
        assert start > stop


def test_leap_gets_the_longer_settling():
    plan = schedule()
    for (previous, _, stop), (code, start, end) in zip(plan, plan[1:]):
        assert start - stop == pytest.approx(SETTLE if abs(code - previous) == 1 else LEAP)
        assert end - start == pytest.approx(AVERAGE)
        assert round((start - stop) / closedloop.PERIOD, 6).is_integer()


def test_first_window_is_after_the_release():
    assert schedule()[0][1] > closedloop.RELEASE


def test_trim_waves_switch_each_bit_between_windows():
    plan = schedule()
    waves = trim_waves(plan, 3.0)
    for bit, wave in enumerate(waves):
        numbers = [float(word) for word in wave[4:-1].split()]
        times, levels = numbers[0::2], numbers[1::2]
        assert times == sorted(times)
        for code, start, stop in plan:
            level = next(level for time, level in reversed(list(zip(times, levels))) if time <= start)
            assert level == pytest.approx(3.0 * ((code >> bit) & 1))
