# ----------------------------------------------------------------------
# test_delay.py  group delay, steps and band errors
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau import (MeasurementError, delay_at, gain_spread, group_delay, read_wrdata,
                    rms_delay_error, step_error, steps)

PS = 1e-12
STEP = 25 * PS
BAND = np.linspace(1e9, 3e9, 21)


def pure_delay(freq, delay, gain=0.7):
    return gain * np.exp(-2j * np.pi * freq * delay)


# ----------------------------------------------------------------------
# group_delay
# ----------------------------------------------------------------------

def test_pure_delay_on_uneven_grid():
    freq = np.geomspace(1e9, 3e9, 17)
    np.testing.assert_allclose(group_delay(freq, pure_delay(freq, 80 * PS)), 80 * PS, rtol=1e-9)


def test_advance_is_negative():
    np.testing.assert_allclose(group_delay(BAND, pure_delay(BAND, -30 * PS)), -30 * PS, rtol=1e-9)


def test_phase_unwrapped_over_many_turns():
    freq = np.linspace(1e9, 3e9, 201)
    np.testing.assert_allclose(group_delay(freq, pure_delay(freq, 1e-9)), 1e-9, rtol=1e-9)


def test_first_order_all_pass():
    tau = 10 * PS
    freq = np.linspace(1e9, 3e9, 401)
    omega = 2 * np.pi * freq
    s21 = (1 - 1j * omega * tau) / (1 + 1j * omega * tau)

    expected = 2 * tau / (1 + (omega * tau) ** 2)
    delay = group_delay(freq, s21)
    np.testing.assert_allclose(delay[1:-1], expected[1:-1], rtol=1e-5)
    np.testing.assert_allclose(delay[[0, -1]], expected[[0, -1]], rtol=1e-3)


def test_one_state_a_row():
    delays = np.array([0, 25, 50, 75])[:, None] * PS
    s21 = pure_delay(BAND[None, :], delays)
    np.testing.assert_allclose(group_delay(BAND, s21), np.broadcast_to(delays, s21.shape),
                               rtol=1e-9, atol=1e-24)


def test_ngspice_lag(cases):
    data = read_wrdata(cases / "wrdata_ac.txt", ["v(out)"])
    freq = data["frequency"]
    omega = 2 * np.pi * freq
    rc = 50 * PS

    expected = rc / (1 + (omega * rc) ** 2)
    delay = group_delay(freq, data["v(out)"])
    np.testing.assert_allclose(delay[1:-1], expected[1:-1], rtol=2e-3)


@pytest.mark.parametrize("freq, s21, message", [
    (BAND[:2], pure_delay(BAND[:2], STEP), "at least 3"),
    (BAND[::-1], pure_delay(BAND, STEP), "not strictly increasing"),
    (np.r_[BAND[:5], BAND[4:]], pure_delay(np.r_[BAND[:5], BAND[4:]], STEP), "increasing"),
    (np.r_[np.nan, BAND[1:]], pure_delay(BAND, STEP), "NaN"),
    (BAND, np.r_[np.nan, pure_delay(BAND, STEP)[1:]], "NaN"),
    (BAND, np.r_[0, pure_delay(BAND, STEP)[1:]], "zero response"),
    (BAND, pure_delay(BAND[:-1], STEP), "lengths differ"),
    (BAND, [], "at least 3"),
    (BAND, ["a"] * 21, "not numeric"),
])
def test_group_delay_refuses(freq, s21, message):
    with pytest.raises(MeasurementError, match=message):
        group_delay(freq, s21)


# ----------------------------------------------------------------------
# delay_at
# ----------------------------------------------------------------------

def test_linear_interpolation():
    freq = [1e9, 2e9, 3e9]
    delay = np.array([10, 20, 40]) * PS

    assert delay_at(freq, delay, 2.5e9) == pytest.approx(30 * PS, rel=1e-12, abs=0)
    assert delay_at(freq, delay, 1.5e9) == pytest.approx(15 * PS, rel=1e-12, abs=0)
    assert delay_at(freq, delay, 3e9) == pytest.approx(40 * PS, rel=1e-12, abs=0)
    rows = delay_at(freq, np.vstack([delay, 2 * delay]), 2.5e9)
    np.testing.assert_allclose(rows, [30 * PS, 60 * PS], rtol=1e-12)


@pytest.mark.parametrize("f0", [0.99e9, 3.01e9, np.nan])
def test_delay_at_outside(f0):
    with pytest.raises(MeasurementError, match="outside|NaN|nan"):
        delay_at([1e9, 2e9, 3e9], [1, 2, 3], f0)


def test_delay_at_bad_sweep():
    with pytest.raises(MeasurementError, match="increasing"):
        delay_at([1e9, 3e9, 2e9], [1, 2, 3], 2e9)
    with pytest.raises(MeasurementError, match="lengths differ"):
        delay_at([1e9, 2e9, 3e9], [1, 2], 2e9)


# ----------------------------------------------------------------------
# steps and step_error
# ----------------------------------------------------------------------

def test_steps():
    np.testing.assert_allclose(steps(np.array([5, 30, 56, 79]) * PS),
                               np.array([25, 26, 23]) * PS, rtol=1e-12)


@pytest.mark.parametrize("delays, worst", [
    ([0, 28, 52, 76], 3),     # long first step is worst
    ([0, 24, 48, 71], 2),     # short last step is worst
    ([0, 25, 50, 75], 0),
])
def test_step_error_picks_worst(delays, worst):
    assert step_error(np.array(delays) * PS, STEP) == pytest.approx(worst * PS, abs=1e-18)


@pytest.mark.parametrize("delays", [[0, 25, 50], [0, 25, 50, 75, 100], [0, 25, np.nan, 75], []])
def test_steps_refuses(delays):
    with pytest.raises(MeasurementError):
        step_error(np.array(delays) * PS, STEP)


@pytest.mark.parametrize("step", [0, -STEP, np.nan])
def test_step_must_be_positive(step):
    with pytest.raises(MeasurementError):
        step_error(np.array([0, 25, 50, 75]) * PS, step)


# ----------------------------------------------------------------------
# rms_delay_error
# ----------------------------------------------------------------------

def delays_with_errors(errors_ps, where, offset=40 * PS):
    delays = offset + np.arange(4)[:, None] * STEP * np.ones(len(BAND))
    delays = delays + 0.1 * PS * np.array([0, 1, -1, 1])[:, None]
    delays[:, where] = offset + np.arange(4) * STEP + np.array(errors_ps) * PS
    return delays


@pytest.mark.parametrize("where", [0, len(BAND) - 1])
def test_rms_worst_in_either_order(where):
    delays = delays_with_errors([0, 1, -1, 2], where)

    rms, freq = rms_delay_error(BAND, delays, STEP, 1e9, 3e9)
    assert rms == pytest.approx(np.sqrt(1.5) * PS, rel=1e-9, abs=0)
    assert freq == BAND[where]


def test_rms_counts_state_zero():
    delays = delays_with_errors([3, 3, 3, 3], 5)

    rms, freq = rms_delay_error(BAND, delays, STEP, 1e9, 3e9)
    assert rms == pytest.approx(np.sqrt(0.75) * 0.1 * PS, rel=1e-9, abs=0)


def test_rms_ignores_outside_band():
    delays = delays_with_errors([0, 10, 10, 10], 0)
    delays[:, 10] = 40 * PS + np.arange(4) * STEP + np.array([0, 2, 0, 0]) * PS

    rms, freq = rms_delay_error(BAND, delays, STEP, 1.5e9, 3e9)
    assert rms == pytest.approx(1 * PS, rel=1e-9, abs=0)
    assert freq == BAND[10]


@pytest.mark.parametrize("fmin, fmax, message", [
    (0.5e9, 3e9, "outside the sweep"),
    (1e9, 4e9, "outside the sweep"),
    (2.01e9, 2.05e9, "no frequency point"),
    (3e9, 1e9, "above fmax"),
    (np.nan, 3e9, "nan"),
])
def test_rms_band_refused(fmin, fmax, message):
    with pytest.raises(MeasurementError, match=message):
        rms_delay_error(BAND, delays_with_errors([0, 0, 0, 0], 0), STEP, fmin, fmax)


def test_rms_shape_refused():
    with pytest.raises(MeasurementError, match="at least 1"):
        rms_delay_error([], np.zeros((4, 0)), STEP, 1e9, 3e9)
    delays = delays_with_errors([0, 0, 0, 0], 0)
    with pytest.raises(MeasurementError, match="state rows"):
        rms_delay_error(BAND, delays.T, STEP, 1e9, 3e9)
    with pytest.raises(MeasurementError, match="state rows"):
        rms_delay_error(BAND, delays[:3], STEP, 1e9, 3e9)
    with pytest.raises(MeasurementError, match="lengths differ"):
        rms_delay_error(BAND[:-1], delays, STEP, 1e9, 2e9)
    delays[2, 7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        rms_delay_error(BAND, delays, STEP, 1e9, 3e9)


# ----------------------------------------------------------------------
# gain_spread
# ----------------------------------------------------------------------

def gains_with_spread(spread_db, where):
    magnitude = np.full((4, len(BAND)), 0.9)
    magnitude[1] *= 10 ** (-0.3 / 20)
    magnitude[3, where] = 0.9 * 10 ** (-spread_db / 20)
    return magnitude * np.exp(-2j * np.pi * BAND * np.arange(4)[:, None] * STEP)


@pytest.mark.parametrize("where", [0, len(BAND) - 1])
def test_gain_spread_worst_in_either_order(where):
    s21 = gains_with_spread(2.0, where)

    spread, freq = gain_spread(BAND, s21, 1e9, 3e9)
    assert spread == pytest.approx(2.0, abs=1e-9)
    assert freq == BAND[where]
    spread, freq = gain_spread(BAND, np.abs(s21), 1e9, 3e9)
    assert spread == pytest.approx(2.0, abs=1e-9)


def test_gain_spread_of_voltage_ratio():
    s21 = np.ones((4, len(BAND)), dtype=complex)
    s21[2] = 0.5
    spread, _ = gain_spread(BAND, s21, 1e9, 3e9)
    assert spread == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_gain_spread_refuses():
    s21 = gains_with_spread(2.0, 3)
    with pytest.raises(MeasurementError, match="negative magnitude"):
        gain_spread(BAND, -np.abs(s21), 1e9, 3e9)
    s21[0, 4] = 0
    with pytest.raises(MeasurementError, match="zero magnitude"):
        gain_spread(BAND, s21, 1e9, 3e9)
    with pytest.raises(MeasurementError, match="state rows"):
        gain_spread(BAND, s21[:2], 1e9, 3e9)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_spread(BAND, gains_with_spread(2.0, 3), 1e9, 4e9)
