# ----------------------------------------------------------------------
# test_cellfit.py  all-pass time-constant fit
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau.cellfit import fit_cell, fit_pole, tap_capacitance
from mestau.errors import MeasurementError

FREQ = np.linspace(0.5e9, 4e9, 36)


def response(gain, tau_z, tau_p):
    s = 2j * np.pi * FREQ
    return gain * (1 - s * tau_z) / (1 + s * tau_p)


def test_known_cell():
    fit = fit_cell(FREQ, response(1.03, 9e-12, 17e-12))
    assert fit.gain == pytest.approx(1.03, rel=1e-9)
    assert fit.tau_z == pytest.approx(9e-12, rel=1e-9, abs=0)
    assert fit.tau_p == pytest.approx(17e-12, rel=1e-9, abs=0)
    assert fit.residual < 1e-9


def test_zero_and_pole_are_not_swapped():
    fit = fit_cell(FREQ, response(1.0, 17e-12, 9e-12))
    assert fit.tau_z == pytest.approx(17e-12, rel=1e-9, abs=0)
    assert fit.tau_p == pytest.approx(9e-12, rel=1e-9, abs=0)


def test_left_half_plane_zero_is_negative():
    fit = fit_cell(FREQ, response(1.0, -5e-12, 20e-12))
    assert fit.tau_z == pytest.approx(-5e-12, rel=1e-9, abs=0)


def test_extra_pole_shows_in_residual():
    s = 2j * np.pi * FREQ
    fit = fit_cell(FREQ, response(1.0, 9e-12, 17e-12) / (1 + s * 8e-12))
    assert fit.residual > 1e-3


@pytest.mark.parametrize("freq, h", [
    (FREQ[:2], response(1.0, 1e-12, 1e-12)[:2]),
    (FREQ[::-1], response(1.0, 1e-12, 1e-12)),
    (FREQ, np.zeros(len(FREQ), complex)),
    (FREQ, np.full(len(FREQ), np.nan + 0j)),
    (FREQ[:-1], response(1.0, 1e-12, 1e-12)),
    (-FREQ[::-1], response(1.0, 1e-12, 1e-12)),
])
def test_garbled_input_fails(freq, h):
    with pytest.raises(MeasurementError):
        fit_cell(freq, h)


# ----------------------------------------------------------------------
# Tap capacitance
# ----------------------------------------------------------------------

def tap(conductance, capacitance):
    return conductance + 2j * np.pi * FREQ * capacitance


def test_tap_capacitance_known():
    assert tap_capacitance(FREQ, tap(5e-3, 62e-15), 2e9) == pytest.approx(62e-15, rel=1e-9)


def test_tap_capacitance_keeps_sign():
    assert tap_capacitance(FREQ, tap(5e-3, -8e-15), 1e9) == pytest.approx(-8e-15, rel=1e-9)


def test_tap_capacitance_follows_frequency():
    admittance = 5e-3 + 2j * np.pi * FREQ * np.linspace(80e-15, 40e-15, len(FREQ))
    low = tap_capacitance(FREQ, admittance, FREQ[0])
    high = tap_capacitance(FREQ, admittance, FREQ[-1])
    assert low == pytest.approx(80e-15, rel=1e-9)
    assert high == pytest.approx(40e-15, rel=1e-9)


@pytest.mark.parametrize("freq, admittance, f0", [
    (FREQ, tap(5e-3, 1e-14), 5e9),
    (FREQ[::-1], tap(5e-3, 1e-14), 1e9),
    (FREQ[:-1], tap(5e-3, 1e-14), 1e9),
    (FREQ, np.full(len(FREQ), np.nan + 0j), 1e9),
    (FREQ[:1], tap(5e-3, 1e-14)[:1], 1e9),
])
def test_tap_capacitance_garbled_input_fails(freq, admittance, f0):
    with pytest.raises(MeasurementError):
        tap_capacitance(freq, admittance, f0)


# ----------------------------------------------------------------------
# Line pole
# ----------------------------------------------------------------------

def lowpass(gain, pole):
    return gain / (1 + 1j * FREQ / pole)


def test_pole_known():
    fit = fit_pole(FREQ, lowpass(0.9, 2.8e9))
    assert fit.gain == pytest.approx(0.9, rel=1e-9)
    assert fit.pole == pytest.approx(2.8e9, rel=1e-9)
    assert fit.residual < 1e-9


def test_pole_tells_high_from_low():
    low = fit_pole(FREQ, lowpass(1.0, 3e9))
    high = fit_pole(FREQ, lowpass(1.0, 6e9))
    assert high.pole == pytest.approx(2 * low.pole, rel=1e-9)


def test_right_half_plane_pole_fails():
    with pytest.raises(MeasurementError):
        fit_pole(FREQ, 1.0 / (1 - 1j * FREQ / 3e9))


@pytest.mark.parametrize("freq, h", [
    (FREQ[:2], lowpass(1.0, 3e9)[:2]),
    (FREQ[::-1], lowpass(1.0, 3e9)),
    (FREQ, np.zeros(len(FREQ), complex)),
    (FREQ, np.full(len(FREQ), np.nan + 0j)),
    (FREQ[:-1], lowpass(1.0, 3e9)),
])
def test_pole_garbled_input_fails(freq, h):
    with pytest.raises(MeasurementError):
        fit_pole(freq, h)
