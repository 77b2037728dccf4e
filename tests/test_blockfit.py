# ----------------------------------------------------------------------
# test_blockfit.py  model parameters from block responses
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau.blockfit import fit_admittance, section_factors, stage_factors, stage_root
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

def peaked_stage(s, gain=0.92, zero=139 * PS, degeneration=82 * PS, load=22 * PS):
    return gain * (1 + s * zero) / ((1 + s * degeneration) * (1 + s * load))


def test_root_of_an_inverting_cascade_is_one_stage():
    s = 2j * np.pi * FREQ
    stage = peaked_stage(s)
    root = stage_root(FREQ, -stage ** 12, 12)
    assert root == pytest.approx(stage, rel=1e-9)


def test_root_count_and_sign_matter():
    s = 2j * np.pi * FREQ
    stage = peaked_stage(s)
    assert not np.allclose(stage_root(FREQ, -stage ** 12, 6), stage, rtol=1e-3)
    assert not np.allclose(stage_root(FREQ, stage ** 12, 12), stage, rtol=1e-3)


@pytest.mark.parametrize("poles", [[82 * PS, 22 * PS], [22 * PS, 82 * PS]])
def test_stage_splits_degeneration_from_load(poles):
    degeneration, load = stage_factors([139 * PS], poles)
    assert degeneration == pytest.approx((139 * PS, 0.0, 82 * PS, 0.0))
    assert load == pytest.approx((0.0, 0.0, 22 * PS, 0.0))


def test_stage_with_one_pole_has_no_load():
    degeneration, load = stage_factors([139 * PS], [82 * PS])
    assert degeneration[2] == pytest.approx(82 * PS)
    assert load == (0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("zeros, poles, message", [
    ([], [82 * PS], "at least 1"),
    ([139 * PS, 2 * PS], [82 * PS, 22 * PS], "one zero"),
    ([139 * PS], [(20 + 5j) * PS, (20 - 5j) * PS], "complex"),
    ([139 * PS], [-82 * PS, 22 * PS], "stable"),
])
def test_stage_refuses(zeros, poles, message):
    with pytest.raises(MeasurementError, match=message):
        stage_factors(zeros, poles)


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
