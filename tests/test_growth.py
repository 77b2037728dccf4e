# ----------------------------------------------------------------------
# test_growth.py  time for a ring to reach its full swing
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from mestau import MeasurementError
from mestau.growth import full_swing_time, latest_full_swing, swing_envelope

NS     = 1e-9
RING   = 2.5e9
WINDOW = 0.5 * NS
TAIL   = 2 * NS
FLOOR  = 0.2


def growing_ring(middle, rise=0.4 * NS, amplitude=0.6, offset=0.05, stop=12 * NS, step=2e-12):
    """A ring whose envelope is a logistic step centred at `middle`."""
    time = np.arange(0, stop, step)
    envelope = amplitude / (1 + np.exp(-(time - middle) / rise))
    return time, offset + envelope * np.sin(2 * np.pi * RING * time)


def logistic_crossing(middle, rise, fraction):
    """Time where the logistic envelope reaches `fraction` of its top."""
    return middle + rise * math.log(fraction / (1 - fraction))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_envelope_of_steady_sine():
    time, v = growing_ring(-10 * NS)
    ends, swings = swing_envelope(time, v, WINDOW)
    assert ends[0] == pytest.approx(WINDOW, abs=2e-12)
    np.testing.assert_allclose(swings, 1.2, rtol=2e-3)


@pytest.mark.parametrize("middle", [2 * NS, 4.5 * NS])
def test_full_swing_of_growing_ring(middle):
    time, v = growing_ring(middle)
    start = 0.1 * NS
    expected = logistic_crossing(middle, 0.4 * NS, 0.9) - start

    measured = full_swing_time(time, v, start, WINDOW, TAIL, FLOOR)

    # each swing is read over the window ending at its sample, so the
    # time is late by at most one window
    assert expected - 0.02 * NS <= measured <= expected + WINDOW
    assert measured == pytest.approx(expected, rel=0.25)


def test_full_swing_follows_fraction():
    time, v = growing_ring(4 * NS)
    half = full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR, fraction=0.5)
    full = full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR, fraction=0.9)
    assert full - half == pytest.approx(0.4 * NS * math.log(9), abs=0.15 * NS)


def test_ring_full_from_the_start():
    time, v = growing_ring(-10 * NS)
    assert full_swing_time(time, v, 1 * NS, WINDOW, TAIL, FLOOR) == pytest.approx(0, abs=1e-12)


def test_dip_after_growth_counts():
    time, v = growing_ring(2 * NS)
    dip = (time > 6 * NS) & (time < 6.5 * NS)
    v = np.where(dip, 0.3 * v, v)
    assert full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR) > 6.5 * NS


# ----------------------------------------------------------------------
# Worst of several rings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_latest_ring_in_both_orders(order):
    middles = {"early": 2 * NS, "late": 5 * NS}
    records = {name: growing_ring(middles[name]) for name in order}
    name, seconds = latest_full_swing(records, 0, WINDOW, TAIL, FLOOR)
    assert name == "late"
    assert seconds == pytest.approx(logistic_crossing(5 * NS, 0.4 * NS, 0.9), abs=WINDOW)


def test_latest_ring_fails_on_one_bad_record():
    time, v = growing_ring(2 * NS)
    records = {"good": (time, v), "flat": (time, np.zeros_like(v))}
    with pytest.raises(MeasurementError):
        latest_full_swing(records, 0, WINDOW, TAIL, FLOOR)


@pytest.mark.parametrize("records", [{}, [], None, {"ring": (1, 2, 3)}])
def test_latest_ring_refuses_garbled_map(records):
    with pytest.raises(MeasurementError):
        latest_full_swing(records, 0, WINDOW, TAIL, FLOOR)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_flat_record_fails():
    time = np.arange(0, 10 * NS, 2e-12)
    with pytest.raises(MeasurementError, match="floor"):
        full_swing_time(time, np.zeros_like(time), 0, WINDOW, TAIL, FLOOR)


def test_ring_under_the_floor_fails():
    time, v = growing_ring(2 * NS, amplitude=0.05)
    with pytest.raises(MeasurementError, match="floor"):
        full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR)


def test_ring_still_growing_fails():
    time, v = growing_ring(9 * NS, stop=10 * NS)
    with pytest.raises(MeasurementError, match="too short"):
        full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR)


def test_short_record_fails():
    time, v = growing_ring(0.5 * NS, stop=2 * NS)
    with pytest.raises(MeasurementError, match="too short"):
        full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR)


def test_nan_fails():
    time, v = growing_ring(2 * NS)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR)


@pytest.mark.parametrize("garble", ["reversed time", "short v", "text", "start after end"])
def test_garbled_record_fails(garble):
    time, v = growing_ring(2 * NS)
    start = 0.0
    if garble == "reversed time":
        time = time[::-1]
    elif garble == "short v":
        v = v[:-5]
    elif garble == "text":
        v = np.array(["0.1"] * len(time))
    elif garble == "start after end":
        start = 20 * NS
    with pytest.raises(MeasurementError):
        full_swing_time(time, v, start, WINDOW, TAIL, FLOOR)


def test_fraction_inside_the_steady_band_fails():
    time, v = growing_ring(2 * NS)
    with pytest.raises(MeasurementError, match="fraction"):
        full_swing_time(time, v, 0, WINDOW, TAIL, FLOOR, fraction=0.97)
