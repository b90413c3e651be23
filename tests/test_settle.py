import numpy as np
import pytest

from wurx.settle import final_value, moving_average, settling_time, worst_settling
from wurx.spicedata import DataError

TIME = np.linspace(0, 4e-6, 4001)


def exponential(final, step, tau, start=0.1e-6):
    return np.where(TIME < start, final - step, final - step * np.exp(-(TIME - start) / tau))


def test_settling_of_a_rising_exponential():
    value = exponential(100e-6, 100e-6, 200e-9)
    seconds = settling_time(TIME, value, 100e-6, 2e-6, 0.1e-6)
    assert seconds == pytest.approx(200e-9 * np.log(50), rel=0.01)


def test_falling_exponential_settles_the_same():
    value = exponential(100e-6, -100e-6, 200e-9)
    seconds = settling_time(TIME, value, 100e-6, 2e-6, 0.1e-6)
    assert seconds == pytest.approx(200e-9 * np.log(50), rel=0.01)


def test_late_excursion_counts():
    value = exponential(1.0, 1.0, 50e-9)
    value[(TIME > 1.5e-6) & (TIME < 1.6e-6)] += 0.1
    assert settling_time(TIME, value, 1.0, 0.02, 0.1e-6) == pytest.approx(1.5e-6, abs=2e-9)


def test_never_settled_fails():
    value = exponential(1.0, 1.0, 5e-6)
    with pytest.raises(DataError, match="not settled"):
        settling_time(TIME, value, 1.0, 0.02, 0.1e-6)


def test_worst_of_two_in_either_order():
    fast = (TIME, exponential(1.0, 1.0, 50e-9), 1.0, 0.02)
    slow = (TIME, exponential(1.0, 1.0, 300e-9), 1.0, 0.02)
    first = worst_settling({"fast": fast, "slow": slow}, 0.1e-6)
    second = worst_settling({"slow": slow, "fast": fast}, 0.1e-6)
    assert first[1] == second[1] == "slow"
    assert first[0] == pytest.approx(300e-9 * np.log(50), rel=0.01)
    assert first[0] == second[0]


def test_one_unsettled_record_fails_the_set_in_either_order():
    fast = (TIME, exponential(1.0, 1.0, 50e-9), 1.0, 0.02)
    stuck = (TIME, exponential(1.0, 1.0, 5e-6), 1.0, 0.02)
    with pytest.raises(DataError, match="stuck"):
        worst_settling({"fast": fast, "stuck": stuck}, 0.1e-6)
    with pytest.raises(DataError, match="stuck"):
        worst_settling({"stuck": stuck, "fast": fast}, 0.1e-6)


def test_final_value_of_a_settled_record():
    value = exponential(2.0, 1.0, 100e-9)
    assert final_value(TIME, value, 0.5e-6, 0.005) == pytest.approx(2.0, rel=1e-6)


def test_drifting_record_is_refused():
    value = exponential(2.0, 1.0, 3e-6)
    with pytest.raises(DataError):
        final_value(TIME, value, 0.5e-6, 0.005)


def test_bad_inputs_fail():
    with pytest.raises(DataError):
        final_value(TIME[:3], TIME[:3], 0.5e-6, 0.005)
    with pytest.raises(DataError):
        settling_time(TIME, TIME, 1.0, 0.0, 0.0)
    with pytest.raises(DataError):
        settling_time(TIME, TIME, 1.0, 0.1, 5e-6)
    with pytest.raises(DataError):
        worst_settling({}, 0.0)


def test_moving_average_removes_whole_periods_of_ripple():
    time = np.linspace(0, 200e-9, 20001)
    value = 1e-3 + 2e-4 * np.sin(2 * np.pi * 915e6 * time)
    smooth = moving_average(time, value, 4 / 915e6)
    late = time > 10e-9
    assert np.max(np.abs(smooth[late] - 1e-3)) < 1e-7


def test_moving_average_keeps_a_step_late_by_half_the_window():
    time = np.linspace(0, 200e-9, 20001)
    value = np.where(time < 100e-9, 0.0, 1.0)
    smooth = moving_average(time, value, 10e-9)
    assert np.interp(105e-9, time, smooth) == pytest.approx(0.5, abs=0.01)
    assert np.interp(111e-9, time, smooth) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(DataError):
        moving_average(time, value, 0.0)
