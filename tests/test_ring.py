# ----------------------------------------------------------------------
# test_ring.py  ring frequency, divider count and ring fit
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from mestau import (MeasurementError, cell_delay, choose_code, cycles_per_period, fit_ring,
                    loop_phase, ring_frequency, rising_crossings, steady_start)
from mestau.ring import fit_offset_law, offset_for, read_ring_law, search_trim, solve_offset

PS = 1e-12
STATES = [0, 1, 2, 3]
CELL_RATIOS = [1.0, 1.6]
FIXED_POLES = [6 * PS, 4 * PS]
DESIGN_TABLE = {0: 0.82, 1: 0.88, 2: 0.94, 3: 1.00, 4: 1.06, 5: 1.12, 6: 1.18, 7: 1.24}


def uneven_time(stop, step, seed=7):
    """Time points with steps from 0.5 to 1.5 times step, fixed seed."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def ring_frequencies(scale, t0, cell_ratios=CELL_RATIOS, fixed_poles=FIXED_POLES, offset=0.0):
    """Solve loop_phase = pi for each state by bisection."""
    result = []
    for state in STATES:
        low, high = 2 * np.pi * 0.1e9, 2 * np.pi * 50e9
        for _ in range(200):
            middle = (low + high) / 2
            if loop_phase(middle, state, scale, t0, cell_ratios, fixed_poles, offset) < np.pi:
                low = middle
            else:
                high = middle
        result.append(low / (2 * np.pi))
    return np.array(result)


# ----------------------------------------------------------------------
# Crossings and ring frequency
# ----------------------------------------------------------------------

def test_rising_crossings_of_sine():
    time = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 3e9 * time - 0.5)

    expected = (0.5 + 2 * np.pi * np.arange(3)) / (2 * np.pi * 3e9)
    np.testing.assert_allclose(rising_crossings(time, v), expected, atol=1e-15)
    assert rising_crossings(time, v, level=0.99).size == 3


@pytest.mark.parametrize("frequency", [2.1e9, 4.7e9])
def test_ring_frequency_after_start_up(frequency):
    time = uneven_time(6e-9, 4 * PS)
    growth = 1 - np.exp(-time / 0.6e-9)
    start_up = 0.4 * np.sin(2 * np.pi * 1.3e9 * time) * (time < 1e-9)
    v = growth * np.tanh(4 * np.sin(2 * np.pi * frequency * time + 0.3)) + start_up

    assert ring_frequency(time, v, skip=5) == pytest.approx(frequency, rel=2e-4, abs=0)


def test_skip_drops_start_up():
    time = uneven_time(4e-9, 4 * PS)
    slow = np.sin(2 * np.pi * 1e9 * time)
    fast = np.sin(2 * np.pi * 3e9 * (time - 2e-9))
    v = np.where(time < 2e-9, slow, fast)

    assert ring_frequency(time, v, skip=2) == pytest.approx(3e9, rel=2e-4, abs=0)
    assert ring_frequency(time, v, skip=0) < 2.5e9


def test_stopped_ring():
    time = uneven_time(4e-9, 4 * PS)
    v = np.where(time < 2e-9, np.sin(2 * np.pi * 3e9 * time), -0.5)
    with pytest.raises(MeasurementError, match="ring stopped"):
        ring_frequency(time, v, skip=0)


TIME = np.linspace(0, 4e-9, 1000)
SINE = np.sin(2 * np.pi * 3e9 * TIME)


@pytest.mark.parametrize("v, skip, message", [
    (np.zeros(1000), 0, "flat"),
    (np.full(1000, 0.8), 0, "flat"),
    (np.sin(2 * np.pi * 0.8e9 * TIME), 0, "2 whole periods"),
    (SINE, 9, "1 whole periods"),
    (SINE, 12, "0 whole periods"),
    (np.r_[np.nan, SINE[1:]], 0, "NaN"),
    (SINE, -1, "at least 0"),
    (SINE, 1.0, "whole number"),
    (SINE[:-1], 0, "lengths differ"),
])
def test_ring_frequency_refuses(v, skip, message):
    with pytest.raises(MeasurementError, match=message):
        ring_frequency(TIME, v, skip=skip)


def test_ring_frequency_needs_increasing_time():
    time = np.linspace(0, 4e-9, 1000)
    time[500] = time[498]
    with pytest.raises(MeasurementError, match="increasing"):
        ring_frequency(time, np.sin(2 * np.pi * 3e9 * time), skip=0)


def test_empty_inputs():
    with pytest.raises(MeasurementError, match="at least 2"):
        ring_frequency([], [], skip=0)
    with pytest.raises(MeasurementError, match="at least 2"):
        cycles_per_period([], [], [])
    with pytest.raises(MeasurementError, match="at least 3"):
        fit_ring([], [], CELL_RATIOS, FIXED_POLES)
    with pytest.raises(MeasurementError, match="at least 1"):
        cell_delay(2e9, 10 * PS, [])


# ----------------------------------------------------------------------
# Divider count
# ----------------------------------------------------------------------

def divider_waveforms(ratio, ring_frequency_hz=4e9, phase=0.7):
    time = uneven_time(40e-9, 3 * PS, seed=11)
    ring = 0.3 * np.sin(2 * np.pi * ring_frequency_hz * time)
    divided_phase = 2 * np.pi * ring_frequency_hz / ratio * time + phase
    divided = 0.6 + 0.6 * np.tanh(30 * np.sin(divided_phase))
    return time, ring, divided


@pytest.mark.parametrize("ratio", [16, 15])
def test_cycles_per_period(ratio):
    time, ring, divided = divider_waveforms(ratio)
    counts = cycles_per_period(time, ring, divided)

    assert len(counts) == 40e-9 * 4e9 // ratio - 1
    assert np.all(counts == ratio)
    np.testing.assert_array_equal(cycles_per_period(time, ring, divided, mid=0.3), counts)


def test_divider_edge_on_ring_edge():
    index = np.arange(128 * 6)
    time = index * 2 * PS
    ring = np.array([0, 1, 2, 1, 0, -1, -2, -1], dtype=float)[index % 8]
    divided = np.where(index % 128 < 64, 1.2, 0.0)
    divided[index % 64 == 0] = 0.6

    assert rising_crossings(time, ring)[0] == time[8]
    assert rising_crossings(time, divided, 0.6)[0] == time[128]
    np.testing.assert_array_equal(cycles_per_period(time, ring, divided), [16, 16, 16, 16])


def test_default_mid_ignores_low_glitch():
    time, ring, divided = divider_waveforms(16)
    low_phase = np.sin(2 * np.pi * 4e9 / 16 * time + 0.7) < -0.9
    glitch = low_phase & (np.sin(2 * np.pi * 4e9 * time) > 0.5)
    divided = divided + 0.1 * glitch

    assert np.all(cycles_per_period(time, ring, divided) == 16)
    assert not np.all(cycles_per_period(time, ring, divided, mid=0.05) == 16)


def test_divider_refuses():
    time, ring, divided = divider_waveforms(16)
    with pytest.raises(MeasurementError, match="flat"):
        cycles_per_period(time, ring, np.full(len(time), 1.2))
    with pytest.raises(MeasurementError, match="outside the swing"):
        cycles_per_period(time, ring, divided, mid=1.3)
    with pytest.raises(MeasurementError, match="no full period"):
        cycles_per_period(time[:2000], ring[:2000], divided[:2000])
    with pytest.raises(MeasurementError, match="lengths differ"):
        cycles_per_period(time, ring, divided[:-1])
    ring[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        cycles_per_period(time, ring, divided)


# ----------------------------------------------------------------------
# Phase law and cell delay
# ----------------------------------------------------------------------

def test_loop_phase_terms():
    omega = 2 * np.pi * 2e9
    scale, t0 = 10 * PS, 100 * PS
    expected = (omega * t0 + math.atan(omega * 5 * PS)
                + 2 * (math.atan(omega * scale) + math.atan(omega * 1.5 * scale)))

    phase = loop_phase(omega, 2, scale, t0, [1, 1.5], [5 * PS])
    assert phase == pytest.approx(expected, rel=1e-12, abs=0)
    phase = loop_phase(omega, 0, scale, t0, [1, 1.5], [])
    assert phase == pytest.approx(omega * t0, rel=1e-12, abs=0)
    phases = loop_phase([omega, omega], [0, 3], scale, t0, [1, 1.5], [5 * PS])
    assert phases[1] - phases[0] == pytest.approx(
        3 * (math.atan(omega * scale) + math.atan(omega * 1.5 * scale)), rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments, message", [
    ((-1.0, 0, PS, PS, [1], []), "negative"),
    ((1e10, -1, PS, PS, [1], []), "whole numbers"),
    ((1e10, 1.5, PS, PS, [1], []), "whole numbers"),
    ((1e10, 1, 0.0, PS, [1], []), "positive"),
    ((1e10, 1, PS, PS, [], []), "at least 1"),
    ((1e10, 1, PS, PS, [1, -1], []), "must delay"),
    ((1e10, 1, PS, PS, [1, 0], []), "no real part"),
    ((1e10, 1, PS, PS, [1, 1 + 1j], []), "conjugate pairs"),
    ((1e10, 1, PS, PS, [1], [0.0]), "positive"),
    ((1e10, 1, PS, np.nan, [1], []), "nan"),
])
def test_loop_phase_refuses(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        loop_phase(*arguments)


# an equalised cell: lead from a left-half-plane zero, a resonant pole pair
SECTION = [-0.4, 0.12, 0.64 - 0.36j, 0.64 + 0.36j]


def test_loop_phase_of_a_leading_zero_and_a_pole_pair():
    omega = 2 * np.pi * 3e9
    scale = 25 * PS
    pair = 1 + 1j * omega * scale * np.array(SECTION[2:])
    expected = (-math.atan(omega * 0.4 * scale) + math.atan(omega * 0.12 * scale)
                + float(np.sum(np.angle(pair))))
    assert loop_phase(omega, 1, scale, 0.0, SECTION, []) == pytest.approx(expected, rel=1e-12)
    flipped = [-value for value in SECTION[:2]] + SECTION[2:]
    assert loop_phase(omega, 1, scale, 0.0, flipped, []) != pytest.approx(expected, rel=1e-3)


def test_cell_delay_of_a_section_is_its_phase_slope():
    scale = 25 * PS
    f = np.linspace(1e9, 5e9, 401)
    phase = loop_phase(2 * np.pi * f, np.ones(len(f)), scale, 0.0, SECTION, [])
    slope = np.gradient(phase, 2 * np.pi * f)
    np.testing.assert_allclose(cell_delay(f, scale, SECTION)[2:-2], slope[2:-2], rtol=1e-4)
    assert cell_delay(0.0, scale, SECTION) == pytest.approx(scale * sum(SECTION).real)


def test_fit_recovers_scale_and_t0_with_a_section():
    frequencies = ring_frequencies(25 * PS, 120 * PS, cell_ratios=SECTION)
    fit = fit_ring(frequencies, STATES, SECTION, FIXED_POLES)
    assert fit.scale == pytest.approx(25 * PS, rel=1e-6)
    assert fit.t0 == pytest.approx(120 * PS, rel=1e-6)


def test_cell_delay():
    scale = 10 * PS
    assert cell_delay(0.0, scale, [1]) == pytest.approx(scale, rel=1e-12, abs=0)
    corner = 1 / (2 * np.pi * scale)
    assert cell_delay(corner, scale, [1]) == pytest.approx(scale / 2, rel=1e-12, abs=0)
    omega = 2 * np.pi * 2e9
    expected = sum(tau / (1 + (omega * tau) ** 2) for tau in (9 * PS, 15 * PS))
    assert cell_delay(2e9, 9 * PS, [1, 15 / 9]) == pytest.approx(expected, rel=1e-12, abs=0)
    delays = cell_delay([0.0, 2e9], 9 * PS, [1, 15 / 9])
    np.testing.assert_allclose(delays, [24 * PS, expected], rtol=1e-12)


# ----------------------------------------------------------------------
# Ring fit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("scale, t0", [(9 * PS, 120 * PS), (14 * PS, 90 * PS)])
def test_fit_recovers_scale_and_t0(scale, t0):
    frequencies = ring_frequencies(scale, t0)
    assert np.all(np.diff(frequencies) < 0)

    fit = fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES)
    assert fit.scale == pytest.approx(scale, rel=1e-7, abs=0)
    assert fit.t0 == pytest.approx(t0, rel=1e-7, abs=0)
    assert fit.residual < 1e-18


@pytest.mark.parametrize("offset", [-0.8, 0.5])
def test_fit_with_a_fixed_phase_offset(offset):
    frequencies = ring_frequencies(9 * PS, 120 * PS, offset=offset)
    fit = fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES, fixed_offset=offset)
    assert fit.scale == pytest.approx(9 * PS, rel=1e-7, abs=0)
    assert fit.t0 == pytest.approx(120 * PS, rel=1e-7, abs=0)


def test_offset_left_out_biases_the_scale():
    frequencies = ring_frequencies(9 * PS, 120 * PS, offset=-0.8)
    fit = fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES)
    assert abs(fit.scale - 9 * PS) > 0.5 * PS


def test_offset_adds_to_the_phase():
    omega = 2 * np.pi * 3e9
    plain = loop_phase(omega, 1, 9 * PS, 120 * PS, CELL_RATIOS, FIXED_POLES)
    assert loop_phase(omega, 1, 9 * PS, 120 * PS, CELL_RATIOS, FIXED_POLES, -0.3) == \
        pytest.approx(plain - 0.3, rel=1e-12, abs=0)


def test_fit_in_any_state_order():
    frequencies = ring_frequencies(9 * PS, 120 * PS)
    order = [2, 0, 3, 1]
    fit = fit_ring(frequencies[order], np.array(STATES)[order], CELL_RATIOS, FIXED_POLES)
    assert fit.scale == pytest.approx(9 * PS, rel=1e-7, abs=0)


def test_fit_residual_in_seconds():
    frequencies = ring_frequencies(9 * PS, 120 * PS) * (1 + 1e-3 * np.array([1, -1, 1, -1]))
    fit = fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES)

    omega = 2 * np.pi * frequencies
    phases = loop_phase(omega, STATES, fit.scale, fit.t0, CELL_RATIOS, FIXED_POLES)
    expected = np.sqrt(np.mean(((phases - np.pi) / omega) ** 2))
    assert fit.residual == pytest.approx(expected, rel=1e-9, abs=0)
    assert 0.01 * PS < fit.residual < 1 * PS
    assert fit.scale == pytest.approx(9 * PS, rel=0.02, abs=0)


def test_fit_is_a_least_squares_minimum():
    frequencies = ring_frequencies(9 * PS, 120 * PS) * (1 + 1e-3 * np.array([1, -1, 1, -1]))
    fit = fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES)
    omega = 2 * np.pi * frequencies

    def cost(scale, t0):
        phases = loop_phase(omega, STATES, scale, t0, CELL_RATIOS, FIXED_POLES)
        return np.sum((phases - np.pi) ** 2)

    best = cost(fit.scale, fit.t0)
    for scale_factor, t0_factor in [(1.001, 1), (0.999, 1), (1, 1.001), (1, 0.999)]:
        assert cost(fit.scale * scale_factor, fit.t0 * t0_factor) > best

    # normal equation of t0
    residual = loop_phase(omega, STATES, fit.scale, fit.t0, CELL_RATIOS, FIXED_POLES) - np.pi
    assert abs(np.dot(omega, residual)) < 1e-9 * np.linalg.norm(omega) * np.linalg.norm(residual)


@pytest.mark.parametrize("scale_range", [(20 * PS, 100 * PS), (1 * PS, 5 * PS)])
def test_fit_optimum_on_bound(scale_range):
    frequencies = ring_frequencies(9 * PS, 120 * PS)
    with pytest.raises(MeasurementError, match="bound"):
        fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES, scale_range=scale_range)


def test_fit_negative_t0():
    frequencies = ring_frequencies(9 * PS, 120 * PS)
    with pytest.raises(MeasurementError, match="not positive"):
        fit_ring(frequencies, STATES, CELL_RATIOS, [60 * PS] * 4)


@pytest.mark.parametrize("states, change, message", [
    ([0, 0, 1, 1], None, "distinct"),
    ([0, 1, 2], None, "lengths differ"),
    ([0, 1, 2, 3], lambda f: f * np.r_[1, 1, 1, np.nan], "NaN"),
    ([0, 1, 2, 3], lambda f: f * np.r_[1, 1, 1, -1], "positive"),
    ([0, 1, 2.5, 3], None, "whole numbers"),
])
def test_fit_refuses(states, change, message):
    frequencies = ring_frequencies(9 * PS, 120 * PS)
    if change:
        frequencies = change(frequencies)
    with pytest.raises(MeasurementError, match=message):
        fit_ring(frequencies, states, CELL_RATIOS, FIXED_POLES)


def test_fit_refuses_bad_range():
    frequencies = ring_frequencies(9 * PS, 120 * PS)
    with pytest.raises(MeasurementError, match="not below"):
        fit_ring(frequencies, STATES, CELL_RATIOS, FIXED_POLES, scale_range=(50 * PS, 5 * PS))


# ----------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------

def target_for(ratio, scale=10 * PS):
    return cell_delay(2e9, scale * ratio, CELL_RATIOS)


def test_code_for_increasing_ratios():
    choice = choose_code(10 * PS, DESIGN_TABLE, 2e9, target_for(1.12), CELL_RATIOS, 3)

    assert choice.code == 5
    reference = cell_delay(2e9, 10 * PS, CELL_RATIOS)
    assert choice.predictions[3] == pytest.approx(reference, rel=1e-12, abs=0)
    assert choice.predictions[5] > choice.predictions[3] > choice.predictions[0]


def test_code_for_decreasing_ratios():
    reversed_table = {code: DESIGN_TABLE[7 - code] for code in range(8)}
    choice = choose_code(10 * PS, reversed_table, 2e9, target_for(1.12), CELL_RATIOS, 4)

    assert choice.code == 2
    assert choice.predictions[0] > choice.predictions[7]


def test_code_relative_to_reference():
    table = dict(reversed(list(DESIGN_TABLE.items())))
    choice = choose_code(10 * PS, table, 2e9, target_for(1.06 / 0.88), CELL_RATIOS, 1)
    assert choice.code == 4
    assert list(choice.predictions) == list(range(8))


def test_code_nearest_not_first():
    table = {0: 0.9, 1: 1.0, 2: 1.1}
    low, middle, high = (target_for(ratio) for ratio in (0.9, 1.0, 1.1))
    below_half = middle + 0.4 * (high - middle)
    above_half = middle + 0.6 * (high - middle)
    assert choose_code(10 * PS, table, 2e9, below_half, CELL_RATIOS, 1).code == 1
    assert choose_code(10 * PS, table, 2e9, above_half, CELL_RATIOS, 1).code == 2
    assert choose_code(10 * PS, table, 2e9, low - 1 * PS, CELL_RATIOS, 1).code == 0


def test_code_tie_goes_to_lower_code():
    table = {6: 1.1, 2: 1.1, 4: 1.0}
    choice = choose_code(10 * PS, table, 2e9, target_for(1.1), CELL_RATIOS, 4)
    assert choice.code == 2


@pytest.mark.parametrize("table, reference, message", [
    ({}, 3, "non-empty"),
    ({0: 0.9, 1: 1.0}, 3, "no ratio"),
    ({0: 0.9, 1: 0.0}, 1, "positive"),
    ({0: 0.9, 1: np.nan}, 1, "nan"),
    ({0: 0.9, "1": 1.0}, 0, "whole number"),
    ({0: 0.9, 1: 1.0}, 1.0, "trim code"),
])
def test_code_refuses(table, reference, message):
    with pytest.raises(MeasurementError, match=message):
        choose_code(10 * PS, table, 2e9, 25 * PS, CELL_RATIOS, reference)


# ----------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------

LAW = {"cell_ratios": CELL_RATIOS, "fixed_poles": FIXED_POLES, "fixed_offset": 0.0,
       "code_ratios": DESIGN_TABLE}


def part(scales, t0=120 * PS):
    """A count function for a part whose cell scale at each code is given, and its log."""
    log = []

    def count(code):
        log.append(code)
        return ring_frequencies(scales[code], t0)
    return count, log


def test_search_keeps_the_table_code_on_a_part_as_designed():
    scales = {code: 10 * PS * ratio for code, ratio in DESIGN_TABLE.items()}
    count, log = part(scales)
    search = search_trim(count, LAW, STATES, 3, 2e9, target_for(1.12))

    # code 5 fits the target to the fit's own precision, so at most one
    # neighbour is counted, on whichever side that leaves
    assert search.code == 5
    assert log[:2] == [3, 5] and len(log) <= 3 and set(log) <= {3, 4, 5, 6}
    assert search.fit.scale == pytest.approx(11.2 * PS, rel=1e-6)
    assert search.step == pytest.approx(target_for(1.12), rel=1e-6)
    assert sorted(search.fitted) == sorted(log)


@pytest.mark.parametrize("slope, expected, counted", [(0.5, 6, [3, 5, 6]), (2.0, 4, [3, 5, 4])])
def test_search_recount_moves_off_the_table_code(slope, expected, counted):
    # The part's trim is shallower or steeper than the table, so the code
    # picked from the count at code 3 (5) reads short or long, and only
    # the neighbour on the target's side is counted. The shallow part
    # stops at 6 although 7 would be nearer.
    scales = {code: 10 * PS * (1 + slope * (ratio - 1)) for code, ratio in DESIGN_TABLE.items()}
    count, log = part(scales)
    search = search_trim(count, LAW, STATES, 3, 2e9, target_for(1.12))
    assert search.code == expected
    assert log == counted
    assert search.fit.scale == pytest.approx(scales[expected], rel=1e-6)


@pytest.mark.parametrize("pick, neighbour, counted, expected", [
    (11.5, 11.0, [3, 5, 4], 4),     # long pick, nearer lower neighbour
    (11.3, 10.9, [3, 5, 4], 5),     # long pick, lower neighbour further
    (10.9, 11.4, [3, 5, 6], 6),     # short pick, nearer upper neighbour
    (11.1, 11.5, [3, 5, 6], 5),     # short pick, upper neighbour further
    (11.0, 11.0, [3, 5, 6], 5),     # equal errors go to the lower code
])
def test_search_keeps_the_nearer_of_pick_and_neighbour(pick, neighbour, counted, expected):
    # The count at code 3 picks code 5. Its fitted step says which side
    # the target lies on, and only that neighbour is counted.
    scales = {code: 10 * PS * ratio for code, ratio in DESIGN_TABLE.items()}
    scales[5] = pick * PS
    scales[counted[-1]] = neighbour * PS
    count, log = part(scales)
    search = search_trim(count, LAW, STATES, 3, 2e9, target_for(1.12))
    assert log == counted
    assert search.code == expected
    assert sorted(search.fitted) == sorted(counted)


def test_search_keeps_the_reference_when_nearest():
    # The table asks for code 4, which reads long, and its lower
    # neighbour is code 3, counted already and nearer.
    scales = {code: 10 * PS * ratio for code, ratio in DESIGN_TABLE.items()}
    scales[4] = 11.0 * PS
    count, log = part(scales)
    search = search_trim(count, LAW, STATES, 3, 2e9, target_for(1.04))
    assert log == [3, 4]
    assert search.code == 3


def test_search_follows_a_falling_table():
    # Delay falls as the code rises, so the short pick (1) counts the
    # code below it.
    table = {code: DESIGN_TABLE[7 - code] for code in range(8)}
    scales = {code: 10 * PS * (1 + 0.5 * (ratio - 1)) for code, ratio in table.items()}
    count, log = part(scales)
    search = search_trim(count, LAW | {"code_ratios": table}, STATES, 3, 2e9, target_for(1.12))
    assert log == [3, 1, 0]
    assert search.code == 0


@pytest.mark.parametrize("change, message", [
    (lambda law: {key: value for key, value in law.items() if key != "fixed_poles"}, "missing"),
    (lambda law: law | {"code_ratios": {}}, "non-empty"),
    (lambda law: law | {"cell_ratios": [np.nan]}, "NaN"),
])
def test_search_refuses_a_garbled_law(change, message):
    count, _ = part({code: 10 * PS * ratio for code, ratio in DESIGN_TABLE.items()})
    with pytest.raises(MeasurementError, match=message):
        search_trim(count, change(LAW), STATES, 3, 2e9, 25 * PS)


def test_search_refuses_a_count_that_is_not_a_function():
    with pytest.raises(MeasurementError, match="function"):
        search_trim([3e9, 2.8e9, 2.6e9, 2.5e9], LAW, STATES, 3, 2e9, 25 * PS)


TT_CENTRE = {"ring0_ghz": 3.0, "vdd": 1.2, "temp": 27.0}
FULL_LAW = {"radians": -2.4, "centre": TT_CENTRE,
            "terms": ["ring0_ghz", "vdd", "temp", "vdd*temp", "temp*temp"],
            "per_term": [0.5, -1.0, 0.002, 0.01, 1e-5]}
RING_LAW = {"radians": -2.4, "centre": {"ring0_ghz": 3.0}, "terms": ["ring0_ghz"], "per_term": [0.5]}


def test_search_takes_the_fixed_phase_from_the_state_0_ring_and_conditions():
    # Two parts whose loops run at different speeds, at different supplies,
    # and whose fixed paths lead by the constant phases that the law gives:
    # the search reads each part's phase from its own state-0 ring and
    # conditions and recovers its scale. A search that held one phase for
    # both reads the other part's cell wrongly.
    parts = [(160 * PS, -0.4, {"vdd": 1.1, "temp": 27.0}), (120 * PS, 0.3, {"vdd": 1.3, "temp": 27.0})]
    rings = [ring_frequencies(10 * PS, t0, offset=offset)[0] for t0, offset, _ in parts]

    # a law through both parts: per GHz of ring and per volt
    slope = (parts[1][1] - parts[0][1]) / 2
    law = {"radians": (parts[0][1] + parts[1][1]) / 2,
           "centre": {"ring0_ghz": (rings[0] + rings[1]) / 2e9, "vdd": 1.2},
           "terms": ["ring0_ghz", "vdd"],
           "per_term": [slope / ((rings[1] - rings[0]) / 2e9) / 2, slope / 0.1 / 2]}
    for (t0, offset, conditions), ring in zip(parts, rings):
        assert offset_for(law, ring, conditions) == pytest.approx(offset, abs=1e-9)
        scales = {code: 10 * PS * ratio for code, ratio in DESIGN_TABLE.items()}

        def count(code, t0=t0, offset=offset):
            return ring_frequencies(scales[code], t0, offset=offset)
        search = search_trim(count, LAW | {"fixed_offset": law}, STATES, 3, 2e9, target_for(1.12),
                             conditions)
        assert search.code == 5
        assert search.fit.scale == pytest.approx(11.2 * PS, rel=1e-5)
        assert search.fit.t0 == pytest.approx(t0, rel=1e-5)

    held = search_trim(lambda code: ring_frequencies(10 * PS * DESIGN_TABLE[code], parts[0][0],
                                                     offset=parts[0][1]),
                       LAW | {"fixed_offset": parts[1][1]}, STATES, 3, 2e9, target_for(1.12))
    assert abs(held.fit.scale / (11.2 * PS) - 1) > 0.02


def test_search_needs_the_conditions_that_the_law_reads():
    count, _ = part({code: 10 * PS * ratio for code, ratio in DESIGN_TABLE.items()})
    with pytest.raises(MeasurementError, match="vdd"):
        search_trim(count, LAW | {"fixed_offset": FULL_LAW}, STATES, 3, 2e9, 25 * PS)


def test_search_needs_the_state_0_ring():
    with pytest.raises(MeasurementError, match="state 0"):
        search_trim(lambda code: ring_frequencies(10 * PS, 120 * PS)[1:], LAW | {"fixed_offset": RING_LAW},
                    [1, 2, 3], 3, 2e9, 25 * PS)


# ----------------------------------------------------------------------
# Constant-phase law
# ----------------------------------------------------------------------

def test_offset_law_known_answer():
    # -2.4 + 0.5*0.2 - 1.0*(-0.1) + 0.002*50 + 0.01*(-0.1*50) + 1e-5*50**2
    conditions = {"vdd": 1.1, "temp": 77.0}
    assert offset_for(FULL_LAW, 3.2e9, conditions) == pytest.approx(-2.125, abs=1e-12)
    assert offset_for(FULL_LAW, 3.0e9, {"vdd": 1.2, "temp": 27.0}) == pytest.approx(-2.4, abs=1e-12)


@pytest.mark.parametrize("ring, expected", [
    (3.5e9, -2.15),         # faster loop, less lag
    (2.5e9, -2.65),         # slower loop, more lag
])
def test_offset_law_of_the_ring_alone(ring, expected):
    assert offset_for(RING_LAW, ring) == pytest.approx(expected, abs=1e-12)


def test_offset_as_a_number():
    assert offset_for(-2.7, 3e9) == -2.7


@pytest.mark.parametrize("conditions, message", [
    (None, "vdd"),
    ({"vdd": 1.2}, "temp"),
    ({"vdd": 1.2, "temp": np.nan}, "temp"),
    ({"vdd": "1.2", "temp": 27.0}, "vdd"),
])
def test_offset_law_refuses_missing_conditions(conditions, message):
    with pytest.raises(MeasurementError, match=message):
        offset_for(FULL_LAW, 3e9, conditions)


@pytest.mark.parametrize("change, message", [
    (lambda law: {key: value for key, value in law.items() if key != "per_term"}, "per_term"),
    (lambda law: law | {"per_term": law["per_term"][:-1]}, "coefficient"),
    (lambda law: law | {"per_term": [0.5, np.nan, 0.0, 0.0, 0.0]}, "NaN"),
    (lambda law: law | {"terms": ["ring0_ghz", "vdd", "temp", "vdd*pressure", "temp*temp"]}, "pressure"),
    (lambda law: law | {"terms": "vdd"}, "list"),
    (lambda law: law | {"centre": {"ring0_ghz": 3.0, "vdd": 1.2}}, "centre: no temp"),
    (lambda law: law | {"centre": 3.0}, "centre"),
    (lambda law: law | {"radians": "-2.4"}, "radians"),
    (lambda law: [law["radians"]], "fixed_offset"),
])
def test_offset_law_refuses_a_garbled_law(change, message):
    with pytest.raises(MeasurementError, match=message):
        offset_for(change(FULL_LAW), 3e9, {"vdd": 1.2, "temp": 27.0})


def test_offset_refuses_a_bad_ring():
    with pytest.raises(MeasurementError):
        offset_for(RING_LAW, -1.0)


def calibration(law, grid):
    return [{"ring0": ring, "vdd": vdd, "temp": temp,
             "radians": offset_for(law, ring, {"vdd": vdd, "temp": temp})} for ring, vdd, temp in grid]


GRID = [(ring, vdd, temp) for ring in (2.8e9, 3.1e9, 3.5e9) for vdd in (1.14, 1.26) for temp in (-10.0, 55.0)]
GRID += [(3.05e9, 1.14, 85.0), (3.2e9, 1.26, 85.0)]


def test_fit_offset_law_recovers_a_known_law():
    law = fit_offset_law(calibration(FULL_LAW, GRID), FULL_LAW["terms"], TT_CENTRE)
    assert law["radians"] == pytest.approx(-2.4, abs=1e-9)
    np.testing.assert_allclose(law["per_term"], FULL_LAW["per_term"], rtol=1e-6, atol=1e-12)
    assert law["terms"] == FULL_LAW["terms"] and law["centre"] == TT_CENTRE


def test_fit_offset_law_in_any_point_order():
    points = calibration(FULL_LAW, GRID)
    forward = fit_offset_law(points, FULL_LAW["terms"], TT_CENTRE)
    backward = fit_offset_law(points[::-1], FULL_LAW["terms"], TT_CENTRE)
    np.testing.assert_allclose(backward["per_term"], forward["per_term"], rtol=1e-9, atol=1e-15)


def test_fit_offset_law_is_least_squares():
    # two points at each of three rings, phases 0.1 rad either side of a
    # line, so the line is the fit
    points = [{"ring0": ring, "radians": -2.4 + 0.5 * (ring / 1e9 - 3.0) + sign * 0.1}
              for ring in (2.8e9, 3.0e9, 3.4e9) for sign in (1, -1)]
    law = fit_offset_law(points, ["ring0_ghz"], {"ring0_ghz": 3.0})
    assert law["radians"] == pytest.approx(-2.4, abs=1e-12)
    assert law["per_term"] == pytest.approx([0.5], abs=1e-12)


@pytest.mark.parametrize("points, message", [
    (calibration(FULL_LAW, GRID[:5]), "more needed"),
    (calibration(FULL_LAW, [(ring, 1.2, temp) for ring in (2.8e9, 3.1e9, 3.5e9)
                            for temp in (-10.0, 55.0, 85.0)]), "independently"),
    ([{"ring0": 3e9, "vdd": 1.2, "temp": 27.0}] * 8, "radians"),
    ([{"ring0": 3e9, "vdd": 1.2, "temp": 27.0, "radians": np.nan}] * 8, "nan"),
    ([{"ring0": -3e9, "vdd": 1.2, "temp": 27.0, "radians": -2.4}] * 8, "positive"),
    ("points", "list"),
])
def test_fit_offset_law_refuses(points, message):
    with pytest.raises(MeasurementError, match=message):
        fit_offset_law(points, FULL_LAW["terms"], TT_CENTRE)


@pytest.mark.parametrize("offset", [-2.6, -0.4])
def test_solve_offset_inverts_the_fit(offset):
    # rings of a part whose fixed path leads by `offset`; the phase for
    # which the fit reads the part's own cell is that offset
    frequencies = ring_frequencies(10 * PS, 150 * PS, offset=offset)
    step = cell_delay(2e9, 10 * PS, CELL_RATIOS)
    solved = solve_offset(frequencies, STATES, CELL_RATIOS, FIXED_POLES, 2e9, step)
    assert solved == pytest.approx(offset, abs=1e-6)

    # a longer step needs more lag
    longer = solve_offset(frequencies, STATES, CELL_RATIOS, FIXED_POLES, 2e9, 1.1 * step)
    assert longer < solved - 0.05


def test_solve_offset_refuses_a_step_out_of_reach():
    frequencies = ring_frequencies(10 * PS, 150 * PS, offset=-1.0)
    with pytest.raises(MeasurementError, match="no constant phase"):
        solve_offset(frequencies, STATES, CELL_RATIOS, FIXED_POLES, 2e9, 1000 * PS)
    with pytest.raises(MeasurementError):
        solve_offset(frequencies, STATES, CELL_RATIOS, FIXED_POLES, 2e9, -10 * PS)


def test_committed_ring_law_reads():
    law = read_ring_law(Path(__file__).resolve().parent.parent / "benches" / "ring_law.toml")
    assert sorted(law["code_ratios"]) == list(range(8))
    assert law["code_ratios"][3] == pytest.approx(1.0)
    assert all(isinstance(ratio, complex) for ratio in law["cell_ratios"])
    phase = offset_for(law["fixed_offset"], 3.15e9, {"vdd": 1.2, "temp": 27.0})
    assert -math.pi < phase < 0


def test_ring_law_refuses_an_unknown_law_variable(tmp_path):
    committed = Path(__file__).resolve().parent.parent / "benches" / "ring_law.toml"
    lines = committed.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("terms"))
    lines[index] = lines[index].replace('"vdd"', '"pressure"', 1)
    (tmp_path / "law.toml").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="pressure"):
        read_ring_law(tmp_path / "law.toml")


@pytest.mark.parametrize("name", ["garbled_empty.txt", "garbled_no_header.txt", "missing.toml"])
def test_ring_law_refuses(cases, name):
    with pytest.raises(MeasurementError, match="ring-law"):
        read_ring_law(cases / name)


# ----------------------------------------------------------------------
# Steady ring
# ----------------------------------------------------------------------

def growing_ring(grown_at, stop=10e-9, frequency=2.5e9):
    """A ring whose swing rises linearly until `grown_at`, then holds."""
    time = uneven_time(stop, 2 * PS)
    envelope = np.clip(time / grown_at, 0.01, 1.0)
    return time, 0.4 * envelope * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("grown_at", [3e-9, 6e-9])
def test_steady_start_after_growth(grown_at):
    time, v = growing_ring(grown_at)
    start = steady_start(time, v, 1e-9, 1e-9)
    # 90% of the swing is reached at 0.9 grown_at; slices are 1 ns from 1 ns
    assert 0.9 * grown_at - 1e-9 <= start <= 0.9 * grown_at + 1e-9
    assert start < 7e-9


def test_steady_start_later_for_a_later_ring():
    early = steady_start(*growing_ring(3e-9), 1e-9, 1e-9)
    late = steady_start(*growing_ring(6e-9), 1e-9, 1e-9)
    assert late - early == pytest.approx(3e-9, abs=1.01e-9)


def test_steady_start_of_a_settled_ring_is_the_start():
    time, v = growing_ring(0.5e-9)
    assert steady_start(time, v, 2e-9, 1e-9) == pytest.approx(2e-9)


def test_steady_start_refuses():
    time, v = growing_ring(3e-9)
    with pytest.raises(MeasurementError):
        steady_start(time, v, 9.5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        steady_start(time, np.zeros_like(v), 1e-9, 1e-9)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        steady_start(time, bad, 1e-9, 1e-9)
