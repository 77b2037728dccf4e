# ----------------------------------------------------------------------
# test_settle.py  settling-time measurement
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau.errors import MeasurementError
from mestau.settle import decay_time, settling_time, worst_decay, worst_settling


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


# ----------------------------------------------------------------------
# Decay after a kick
# ----------------------------------------------------------------------

def kicked(tau, sign=1.0, start=1e-9, length=3e-9, points=30001, baseline=0.2):
    time = np.linspace(0.0, length, points)
    after = np.clip(time - start, 0.0, None)
    values = baseline + sign * 5e-3 * np.where(time > start, np.exp(-after / tau), 0.0)
    return time, values


def test_decay_of_first_order_kick_matches_log_law():
    time, values = kicked(20e-12)
    result = decay_time(time, values, 1e-9, 2e-9, 0.01)
    assert result.settled
    assert result.time == pytest.approx(20e-12 * np.log(100.0), rel=0.02)
    assert result.final == pytest.approx(5e-3, rel=1e-2)


def test_decay_ignores_the_sign_of_the_kick():
    time, up = kicked(40e-12)
    _, down = kicked(40e-12, sign=-1.0)
    assert decay_time(time, up, 1e-9, 2e-9, 0.01).time == pytest.approx(
        decay_time(time, down, 1e-9, 2e-9, 0.01).time, rel=1e-6)


def test_decay_doubles_with_the_time_constant():
    time, fast = kicked(20e-12)
    _, slow = kicked(40e-12)
    ratio = decay_time(time, slow, 1e-9, 2e-9, 0.01).time / decay_time(time, fast, 1e-9, 2e-9, 0.01).time
    assert ratio == pytest.approx(2.0, rel=0.03)


def test_growing_ring_is_not_settled():
    time = np.linspace(0.0, 3e-9, 30001)
    after = np.clip(time - 1e-9, 0.0, None)
    values = np.where(time > 1e-9, 1e-3 * np.exp(after / 0.5e-9) * np.sin(2 * np.pi * 8e9 * after), 0.0)
    result = decay_time(time, values, 1e-9, 2e-9, 0.01)
    assert not result.settled
    assert result.time == pytest.approx(1e-9)


def test_worst_decay_in_both_orders():
    time, fast = kicked(20e-12)
    _, slow = kicked(60e-12)
    for cases in ({"a": (fast, 1e-9, 2e-9), "b": (slow, 1e-9, 2e-9)},
                  {"b": (slow, 1e-9, 2e-9), "a": (fast, 1e-9, 2e-9)}):
        name, result, _ = worst_decay(time, cases, 0.01)
        assert name == "b"
        assert result.time == pytest.approx(60e-12 * np.log(100.0), rel=0.02)


def test_worst_decay_prefers_an_unsettled_node():
    time, fast = kicked(20e-12)
    flat_growth = np.where(time > 1e-9, 1e-3 * (time - 1e-9) / 1e-9, 0.0)
    name, result, _ = worst_decay(time, {"grow": (flat_growth, 1e-9, 2e-9),
                                         "fast": (fast, 1e-9, 2e-9)}, 0.01)
    assert name == "grow" and not result.settled


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (2e-9, 1e-9), (1e-9, 4e-9)])
def test_decay_window_outside_record_fails(start, stop):
    time, values = kicked(20e-12)
    with pytest.raises(MeasurementError):
        decay_time(time, values, start, stop, 0.01)


def test_decay_without_a_kick_fails():
    time = np.linspace(0.0, 3e-9, 3001)
    with pytest.raises(MeasurementError):
        decay_time(time, np.full_like(time, 0.2), 1e-9, 2e-9, 0.01)


def test_decay_of_garbled_record_fails():
    time, values = kicked(20e-12)
    values[100] = np.nan
    with pytest.raises(MeasurementError):
        decay_time(time, values, 1e-9, 2e-9, 0.01)
    with pytest.raises(MeasurementError):
        decay_time(time[:-5], values, 1e-9, 2e-9, 0.01)
    with pytest.raises(MeasurementError):
        worst_decay(time, {}, 0.01)
