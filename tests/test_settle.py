# ----------------------------------------------------------------------
# test_settle.py  settling-time measurement
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau.errors import MeasurementError
from mestau.settle import settling_time, worst_settling


def exponential(tau, final=1e-3, length=2e-6, points=20001):
    time = np.linspace(0.0, length, points)
    return time, final * (1.0 - np.exp(-time / tau))


def test_first_order_settling_matches_log_law():
    time, values = exponential(50e-9)
    result = settling_time(time, values, 0.02, 0.0, 1e-6)
    assert result.settled
    assert result.time == pytest.approx(50e-9 * np.log(50.0), rel=1e-3)


def test_tolerance_of_one_percent_takes_longer():
    time, values = exponential(50e-9)
    two = settling_time(time, values, 0.02, 0.0, 1e-6).time
    one = settling_time(time, values, 0.01, 0.0, 1e-6).time
    assert one - two == pytest.approx(50e-9 * np.log(2.0), rel=1e-2)


def test_start_is_subtracted():
    time, values = exponential(50e-9)
    result = settling_time(time, values, 0.02, 100e-9, 1e-6)
    assert result.time == pytest.approx(50e-9 * np.log(50.0) - 100e-9, rel=1e-3)


def test_ringing_counts_its_last_excursion():
    time = np.linspace(0.0, 1e-6, 100001)
    values = 1e-3 * (1.0 + 0.5 * np.exp(-time / 40e-9) * np.cos(2 * np.pi * 50e6 * time))
    result = settling_time(time, values, 0.01, 0.0, 1e-6)
    envelope = 40e-9 * np.log(50.0)
    assert envelope - 10e-9 < result.time <= envelope


def test_falling_waveform():
    time, values = exponential(20e-9)
    values = 2e-3 - values
    result = settling_time(time, values, 0.02, 0.0, 1e-6)
    assert result.time == pytest.approx(20e-9 * np.log(1e-3 / (0.02 * 1e-3)), rel=1e-2)


def test_dead_current_is_not_settled():
    time = np.linspace(0.0, 1e-6, 101)
    values = np.full_like(time, 1e-9)
    result = settling_time(time, values, 0.02, 0.1e-6, 1e-6)
    assert not result.settled
    assert result.time == pytest.approx(0.9e-6)


def test_worst_picks_slowest_in_both_orders():
    time, fast = exponential(10e-9)
    _, slow = exponential(80e-9)
    floors = {"a": 1e-6, "b": 1e-6}
    name, result, _ = worst_settling(time, {"a": fast, "b": slow}, 0.02, 0.0, floors)
    assert name == "b" and result.time == pytest.approx(80e-9 * np.log(50.0), rel=1e-3)
    name, result, _ = worst_settling(time, {"a": slow, "b": fast}, 0.02, 0.0, floors)
    assert name == "a"


def test_worst_prefers_a_dead_current():
    time, slow = exponential(80e-9)
    dead = np.zeros_like(time)
    name, result, _ = worst_settling(time, {"a": slow, "b": dead}, 0.02, 0.0,
                                     {"a": 1e-6, "b": 1e-6})
    assert name == "b" and not result.settled


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
    ([0.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_garbled_input_fails(time, values):
    with pytest.raises(MeasurementError):
        settling_time(time, values, 0.02, 0.0, 1e-6)


def test_start_outside_record_fails():
    time, values = exponential(10e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, values, 0.02, 5e-6, 1e-6)


def test_missing_floor_fails():
    time, values = exponential(10e-9)
    with pytest.raises(MeasurementError):
        worst_settling(time, {"a": values}, 0.02, 0.0, {})
