# ----------------------------------------------------------------------
# test_section.py  rational fit of a cell's AC response
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau.errors import MeasurementError
from mestau.section import fit_section, lag_phase, section_delay

FREQ = np.linspace(0.5e9, 6e9, 111)


def response(gain, zero_taus, pole_taus, freq=FREQ):
    s = 2j * np.pi * freq
    h = np.full(len(freq), gain, dtype=complex)
    for tau in zero_taus:
        h *= 1 + s * tau
    for tau in pole_taus:
        h /= 1 + s * tau
    return h


def test_first_order_all_pass_gives_two_lags():
    fit = fit_section(FREQ, response(1.03, [-5e-12], [20e-12]), 1, 1)
    assert fit.gain == pytest.approx(1.03, rel=1e-6)
    assert np.real(fit.lags) == pytest.approx((5e-12, 20e-12), rel=1e-6)
    assert np.imag(fit.lags) == pytest.approx((0, 0), abs=1e-30)
    assert fit.residual < 1e-9


def test_left_half_plane_zero_leads():
    fit = fit_section(FREQ, response(0.9, [-5e-12, 3e-12], [20e-12, 2e-12]), 2, 2)
    assert np.real(fit.lags) == pytest.approx((-3e-12, 2e-12, 5e-12, 20e-12), rel=1e-5)


def test_phase_and_delay_of_the_lags_match_the_response():
    h = response(1.0, [-5e-12, 3e-12], [20e-12, 2e-12])
    fit = fit_section(FREQ, h, 2, 2)
    omega = 2 * np.pi * FREQ
    phase = -np.unwrap(np.angle(h))
    assert lag_phase(omega, fit.lags) == pytest.approx(phase, abs=1e-6)
    delay = -np.gradient(np.unwrap(np.angle(h)), omega)
    assert section_delay(omega, fit.lags)[5:-5] == pytest.approx(delay[5:-5], rel=2e-3)


def test_delay_of_a_single_pole_is_its_time_constant_at_dc():
    assert section_delay(np.array([0.0]), [25e-12])[0] == pytest.approx(25e-12)
    assert section_delay(np.array([1 / 25e-12]), [25e-12])[0] == pytest.approx(12.5e-12)


def test_resonant_pair_gives_conjugate_lags():
    omega_n, damping = 2e10, 0.3
    s = 2j * np.pi * FREQ
    h = 1 / (1 + s * 2 * damping / omega_n + (s / omega_n) ** 2)
    fit = fit_section(FREQ, h, 0, 2)
    assert fit.lags[0] == pytest.approx(np.conj(fit.lags[1]), rel=1e-6)
    assert abs(fit.lags[0].imag) > 0
    product = fit.lags[0] * fit.lags[1]
    assert product.real == pytest.approx(1 / omega_n ** 2, rel=1e-5)
    assert (fit.lags[0] + fit.lags[1]).real == pytest.approx(2 * damping / omega_n, rel=1e-5)
    omega = 2 * np.pi * FREQ
    assert lag_phase(omega, fit.lags) == pytest.approx(-np.unwrap(np.angle(h)), abs=1e-6)
    delay = -np.gradient(np.unwrap(np.angle(h)), omega)
    assert section_delay(omega, fit.lags)[5:-5] == pytest.approx(delay[5:-5], rel=2e-3)


def test_unpaired_complex_lag_fails():
    with pytest.raises(MeasurementError):
        lag_phase(np.array([1e10]), [1e-12 + 1e-12j, 2e-12])
    with pytest.raises(MeasurementError):
        section_delay(np.array([1e10]), [0.0, 2e-12])


@pytest.mark.parametrize("change", ["nan", "short", "order", "zero", "descending"])
def test_garbled_input_fails(change):
    freq, h = FREQ.copy(), response(1.0, [-5e-12], [20e-12])
    if change == "nan":
        h[3] = np.nan
    elif change == "short":
        h = h[:-2]
    elif change == "order":
        with pytest.raises(MeasurementError):
            fit_section(freq, h, 1, 0)
        return
    elif change == "zero":
        h[4] = 0
    elif change == "descending":
        freq = freq[::-1]
    with pytest.raises(MeasurementError):
        fit_section(freq, h, 1, 1)
