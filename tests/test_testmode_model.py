# ----------------------------------------------------------------------
# test_testmode_model.py  Trim search on counter words
# ----------------------------------------------------------------------

import functools
import importlib.util
import math
from pathlib import Path

import pytest

from mestau.ring import cell_delay, loop_phase

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "testmode_model.py"
spec = importlib.util.spec_from_file_location("testmode_model", SCRIPT)
testmode_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode_model)

# A law of the form the ring-law tables hold, typed in from one build of
# them with its phase at the tt part as a number, so that rebuilding
# the tables does not move these cases.
LAW = {
    "cell_ratios": [-2.419019, -0.538905, 0.118948, 0.695223 - 0.447544j,
                    0.695223 + 0.447544j, 2.448530],
    "fixed_poles": [2.15059e-11],
    "fixed_offset": -2.38332,
    "code_ratios": {0: 0.85868, 1: 0.90472, 2: 0.94683, 3: 1.00000,
                    4: 1.04971, 5: 1.11276, 6: 1.17406, 7: 1.24853},
}
SCALE = 24.026e-12      # cell scale at code 3, the law's fit of the tt rings
T0 = 258.56e-12         # fixed delay of the same fit
WORD_PER_HZ = 1024 / 100e6 / 16


@functools.lru_cache(maxsize=None)
def ring(scale, state):
    """Ring frequency where the law's loop phase reaches pi, by bisection."""
    def excess(frequency):
        return loop_phase(2 * math.pi * frequency, state, scale, T0, LAW["cell_ratios"],
                          LAW["fixed_poles"], LAW["fixed_offset"]) - math.pi

    low, high = 0.5e9, 10e9
    for _ in range(80):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def code_scale(factor, code):
    ratios = LAW["code_ratios"]
    return SCALE * factor * ratios[code] / ratios[3]


def words_for(factors):
    """Counter words of every code and state, each code at its own scale factor."""
    return {(code, state): int(ring(code_scale(factors[code], code), state) * WORD_PER_HZ)
            for code in range(8) for state in range(4)}


def true_step(factor, code):
    return cell_delay(2e9, code_scale(factor, code), LAW["cell_ratios"])


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def test_words_at_tt():
    # the tt rings at code 3 that the law was solved from, 640 counts a GHz
    words = words_for([1.0] * 8)
    expected = [2016.8, 1858.6, 1719.9, 1601.6]
    assert all(abs(words[(3, state)] - count) <= 3 for state, count in enumerate(expected))


@pytest.mark.parametrize("factor, expected, counted", [
    (1.0, 4, {3, 4}),           # 4 reads long, and 3 below it is counted already
    (0.90, 6, {3, 5, 6}),       # 6 reads long, so 5 and not 7
    (1.10, 2, {1, 2, 3}),       # 2 reads long, so 1
    (0.97, 4, {3, 4, 5}),       # 4 reads short, so 5
])
def test_search_keeps_the_nearest_code(factor, expected, counted):
    code, fitted, failures = testmode_model.search(words_for([factor] * 8), LAW)

    assert failures == []
    assert code == expected
    assert set(fitted) == counted
    for fitted_code, step in fitted.items():
        assert step == pytest.approx(true_step(factor, fitted_code), abs=0.15e-12)


@pytest.mark.parametrize("neighbours, expected, counted", [
    ((1.12, 1.12), 3, {3, 4}),
    ((0.92, 0.92), 5, {3, 4, 5}),
    ((0.9, 1.0), 3, {3, 4, 5}),
])
def test_pick_among_neighbours_both_ways(neighbours, expected, counted):
    # code 3 counts at tt and asks for 4; codes 4 and 5 count at another scale
    factors = [1.0, 1.0, 1.0, 1.0, *neighbours, 1.0, 1.0]
    code, fitted, failures = testmode_model.search(words_for(factors), LAW)

    assert failures == []
    assert set(fitted) == counted
    assert code == expected


def test_neighbour_away_from_the_target_is_not_needed():
    # at tt code 4 reads long, so code 5 is never counted
    words = words_for([1.0] * 8)
    for state in range(4):
        words[(5, state)] = None
    code, fitted, failures = testmode_model.search(words, LAW)

    assert failures == []
    assert code == 4 and set(fitted) == {3, 4}


def test_missing_reference_word():
    words = words_for([1.0] * 8)
    words[(3, 2)] = None
    code, fitted, failures = testmode_model.search(words, LAW)

    assert code is None and fitted == {}
    assert failures == ["search failed: code 3: no word in state(s) [2]"]


def test_missing_neighbour_word_fails_the_search():
    # code 4 reads short here, so code 5 must be counted
    words = words_for([0.97] * 8)
    words[(5, 0)] = None
    code, fitted, failures = testmode_model.search(words, LAW)

    assert code is None and fitted == {}
    assert failures == ["search failed: code 5: no word in state(s) [0]"]


def test_zero_word_fails_the_fit():
    words = words_for([1.0] * 8)
    words[(3, 0)] = 0
    code, _, failures = testmode_model.search(words, LAW)

    assert code is None
    # the state-0 word sets the fixed phase before the fit
    assert len(failures) == 1 and "ring0: must be positive" in failures[0]
