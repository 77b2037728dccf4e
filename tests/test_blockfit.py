# ----------------------------------------------------------------------
# test_blockfit.py  model parameters from block responses
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau.blockfit import (fit_admittance, fit_swing, section_factors, stage_factors,
                             stage_transfer)
from mestau.errors import MeasurementError

PS = 1e-12
FREQ = np.linspace(0.5e9, 10e9, 96)


def product(taus, s):
    result = np.ones_like(s)
    for tau in taus:
        result = result * (1 + s * tau)
    return result


def from_factors(factors, s):
    result = np.ones_like(s)
    for zero_sum, zero_product, pole_sum, pole_product in factors:
        result = result * (1 + s * zero_sum + s ** 2 * zero_product) / (1 + s * pole_sum + s ** 2 * pole_product)
    return result


# ----------------------------------------------------------------------
# Section factors
# ----------------------------------------------------------------------

@pytest.mark.parametrize("zeros, poles", [
    ([-22 * PS, 7 * PS, 1.6 * PS], [14 * PS, (18 - 8j) * PS, (18 + 8j) * PS]),
    ([(-4 - 3j) * PS, (-4 + 3j) * PS], [20 * PS, 3 * PS, 9 * PS]),
    ([], [2.2 * PS]),
    ([5 * PS], [30 * PS, 2 * PS]),
])
def test_factors_rebuild_the_section(zeros, poles):
    s = 2j * np.pi * FREQ
    factors = section_factors(zeros, poles, 2)
    assert len(factors) == 2
    expected = product(zeros, s) / product(poles, s)
    assert from_factors(factors, s) == pytest.approx(expected, rel=1e-9)
    for zero_sum, zero_product, pole_sum, pole_product in factors:
        assert (zero_product != 0) <= (pole_product != 0)


def test_right_half_plane_zero_keeps_its_sign():
    lagging = section_factors([-6 * PS], [20 * PS], 1)[0]
    leading = section_factors([6 * PS], [20 * PS], 1)[0]
    assert lagging[0] == pytest.approx(-6 * PS)
    assert leading[0] == pytest.approx(6 * PS)
    assert lagging[2] == leading[2] == pytest.approx(20 * PS)


@pytest.mark.parametrize("zeros, poles, count, message", [
    ([], [-3 * PS], 2, "right half plane"),
    ([], [(-2 + 5j) * PS, (-2 - 5j) * PS], 2, "right half plane"),
    ([], [1 * PS, 2 * PS, 3 * PS, 4 * PS, 5 * PS], 2, "factors needed"),
    ([1 * PS, 2 * PS], [3 * PS], 2, "no factor left"),
    ([(1 + 1j) * PS, (1 - 1j) * PS], [3 * PS], 2, "no factor left"),
    ([], [(1 + 1j) * PS, 3 * PS], 2, "conjugate pairs"),
    ([], [np.nan], 2, "NaN"),
    ([], [0.0], 2, "zero"),
])
def test_factors_refuse(zeros, poles, count, message):
    with pytest.raises(MeasurementError, match=message):
        section_factors(zeros, poles, count)


# ----------------------------------------------------------------------
# Loop stages
# ----------------------------------------------------------------------

def stage_response(factors, s):
    return from_factors(factors, s)


@pytest.mark.parametrize("poles", [
    [4 * PS, 6 * PS, 28 * PS, 90 * PS],
    [90 * PS, 28 * PS, 6 * PS, 4 * PS],
])
def test_peaked_stage_splits_degeneration_from_load(poles):
    s = 2j * np.pi * FREQ
    zeros = [15 * PS, 140 * PS]
    degeneration, *loads = stage_factors(zeros, poles)
    assert degeneration == pytest.approx((140 * PS, 0.0, 90 * PS, 0.0))
    assert len(loads) == 2
    rest = product([15 * PS], s) / product([4 * PS, 6 * PS, 28 * PS], s)
    assert stage_response(loads, s) == pytest.approx(rest, rel=1e-9)


def test_peaked_stage_with_one_pole_has_a_plain_load():
    degeneration, *loads = stage_factors([139 * PS], [82 * PS])
    assert degeneration == pytest.approx((139 * PS, 0.0, 82 * PS, 0.0))
    assert all(load == (0.0, 0.0, 0.0, 0.0) for load in loads)


def test_plain_stage_keeps_every_root_in_its_load():
    s = 2j * np.pi * FREQ
    zeros = [-5.6 * PS, 17 * PS]
    poles = [1 * PS, (21 + 9j) * PS, (21 - 9j) * PS]
    degeneration, *loads = stage_factors(zeros, poles, peaked=False)
    assert degeneration == (0.0, 0.0, 0.0, 0.0)
    assert stage_response(loads, s) == pytest.approx(product(zeros, s) / product(poles, s), rel=1e-9)


@pytest.mark.parametrize("zeros, poles, peaked, message", [
    ([], [82 * PS], True, "no zero"),
    ([(140 + 20j) * PS, (140 - 20j) * PS], [82 * PS, 22 * PS], True, "real lead"),
    ([-139 * PS], [82 * PS, 22 * PS], True, "real lead"),
    ([139 * PS], [(80 + 5j) * PS, (80 - 5j) * PS, 4 * PS], True, "not a real lag"),
    ([139 * PS], [-82 * PS, 22 * PS], True, "not a real lag"),
    ([139 * PS], [82 * PS, -22 * PS], True, "right half plane"),
    ([60 * PS], [82 * PS, 22 * PS], True, "does not lead"),
    ([], [-3 * PS, 20 * PS], False, "right half plane"),
    ([139 * PS], [np.nan, 22 * PS], True, "NaN"),
])
def test_stage_refuses(zeros, poles, peaked, message):
    with pytest.raises(MeasurementError, match=message):
        stage_factors(zeros, poles, peaked=peaked)


# ----------------------------------------------------------------------
# Stage saturation
# ----------------------------------------------------------------------

SWEEP = np.linspace(-0.4, 0.4, 161)


def test_plain_stage_transfer_is_a_tanh():
    y = stage_transfer(SWEEP, 1.2, 1.0, 0.65)
    assert y == pytest.approx(0.65 * np.tanh(1.2 * SWEEP / 0.65), abs=1e-12)


@pytest.mark.parametrize("degeneration", [1.0, 1.5, 2.5])
def test_transfer_has_the_stage_gain_and_swing(degeneration):
    slope = (stage_transfer(1e-6, 1.2, degeneration, 0.65)
             - stage_transfer(-1e-6, 1.2, degeneration, 0.65)) / 2e-6
    assert slope == pytest.approx(1.2, rel=1e-6)
    assert stage_transfer(100.0, 1.2, degeneration, 0.65) == pytest.approx(0.65, rel=1e-3)
    assert stage_transfer(-100.0, 1.2, degeneration, 0.65) == pytest.approx(-0.65, rel=1e-3)


def test_transfer_solves_the_source_feedback():
    x, gain, degeneration, swing = 0.3, 1.2, 1.5, 0.65
    u = stage_transfer(x, gain, degeneration, swing) / swing
    assert u == pytest.approx(np.tanh(gain * degeneration * x / swing - (degeneration - 1) * u), abs=1e-12)


@pytest.mark.parametrize("swing, offset", [(0.65, 0.03), (0.016, -0.02), (0.3, 0.0)])
def test_swing_is_recovered_about_the_offset(swing, offset):
    y = stage_transfer(SWEEP, 1.2, 1.5, swing)
    fitted, error = fit_swing(SWEEP + offset, y, 1.2, 1.5)
    assert fitted == pytest.approx(swing, rel=1e-5)
    assert error < 1e-6 * swing


def test_swing_fit_reads_the_degeneration():
    y = stage_transfer(SWEEP, 1.2, 1.5, 0.65)
    assert fit_swing(SWEEP, y, 1.2, 1.0)[0] != pytest.approx(0.65, rel=0.02)


@pytest.mark.parametrize("change, message", [
    (lambda x, y: (x, -y), "falls"),
    (lambda x, y: (x, y + 1.0), "does not cross zero"),
    (lambda x, y: (x, 1.2 * x), "bound"),
    (lambda x, y: (x[::-1], y), "not strictly increasing"),
    (lambda x, y: (x, y[:-1]), "lengths differ"),
    (lambda x, y: (x, np.where(np.arange(len(y)) == 7, np.nan, y)), "NaN"),
    (lambda x, y: (x[:3], y[:3]), "at least"),
])
def test_swing_fit_refuses(change, message):
    y = stage_transfer(SWEEP, 1.2, 1.5, 0.65)
    with pytest.raises(MeasurementError, match=message):
        fit_swing(*change(SWEEP, y), 1.2, 1.5)


# ----------------------------------------------------------------------
# Input admittance
# ----------------------------------------------------------------------

def test_admittance_of_resistor_and_capacitor():
    voltage = np.exp(1j * np.linspace(0, 2, len(FREQ)))
    current = voltage * (1 / 102.0 + 2j * np.pi * FREQ * 14e-15)
    resistance, capacitance = fit_admittance(FREQ, voltage, current)
    assert resistance == pytest.approx(102.0, rel=1e-9)
    assert capacitance == pytest.approx(14e-15, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda v, i: (v, -i), "conductance"),
    (lambda v, i: (v, i.conj()), "negative"),
    (lambda v, i: (v, i[:-1]), "points"),
    (lambda v, i: (v, np.where(np.arange(len(i)) == 3, np.nan, i)), "NaN"),
])
def test_admittance_refuses(change, message):
    voltage = np.ones(len(FREQ), dtype=complex)
    current = voltage * (1 / 100.0 + 2j * np.pi * FREQ * 10e-15)
    with pytest.raises(MeasurementError, match=message):
        fit_admittance(FREQ, *change(voltage, current))
