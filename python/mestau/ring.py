# ----------------------------------------------------------------------
# ring.py  ring frequency, divider check and ring fit
# ----------------------------------------------------------------------

import math
import numbers
import tomllib
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from .errors import (MeasurementError, check_array, check_count, check_same_length,
                     check_scalar, check_waveform)
from .section import lag_phase, section_delay

MINIMUM_PERIODS    = 3              # usable ring periods for a frequency
STOPPED_PERIODS    = 2              # silent tail that marks a stopped ring
SCALE_RANGE        = (1e-12, 100e-12)
GRID_POINTS        = 401            # log-spaced scan of the scale range
GOLDEN_ITERATIONS  = 60             # bracket shrinks by 0.618 each step
MINIMUM_STATES     = 3
OFFSET_RANGE       = (-2 * math.pi, 0.0)    # bracket of a solved constant phase, rad
OFFSET_BISECTION   = 60
LAW_VARIABLES      = ("ring0_ghz", "vdd", "temp")


class RingFit(NamedTuple):
    scale: float        # cell time constant scale, s
    t0: float           # pure fixed delay of the loop, s
    residual: float     # RMS phase residual as loop delay, s


class CodeChoice(NamedTuple):
    code: int
    predictions: dict   # trim code to predicted cell delay, s


class TrimSearch(NamedTuple):
    code: int           # chosen trim code
    fit: RingFit        # ring fit at the chosen code
    step: float         # fitted cell delay at f0 at the chosen code, s
    counted: dict       # trim code to its ring frequencies, Hz
    fitted: dict        # trim code to (RingFit, fitted cell delay at f0)


# ----------------------------------------------------------------------
# Waveform crossings
# ----------------------------------------------------------------------

def rising_crossings(time, v, level=0.0):
    """Times where v rises through level, interpolated between samples.

    A sample exactly on the level counts as the end of a rising crossing.
    """
    time, v = check_waveform(time, v, "v")
    level = check_scalar("level", level)
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ring_frequency(time, v, skip):
    """Ring frequency in Hz from the rising zero crossings of v.

    The first `skip` crossings are dropped as start-up, and the frequency is
    the number of whole periods between the first and last remaining
    crossings over their time span. A ring that falls silent for more than
    two periods before the record ends is reported as stopped.
    """
    time, v = check_waveform(time, v, "v")
    skip = check_count("skip", skip, 0)
    if np.ptp(v) == 0:
        raise MeasurementError("v: flat waveform, no ring")

    crossings = rising_crossings(time, v)
    usable = crossings[skip:]
    periods = len(usable) - 1
    if periods < MINIMUM_PERIODS:
        raise MeasurementError(
            f"v: {len(crossings)} rising crossings, {max(periods, 0)} whole periods after "
            f"skipping {skip}, at least {MINIMUM_PERIODS} needed")

    frequency = periods / (usable[-1] - usable[0])
    silent = time[-1] - usable[-1]
    if silent > STOPPED_PERIODS / frequency:
        raise MeasurementError(
            f"v: no rising crossing in the last {silent:.3e} s, "
            f"{silent * frequency:.1f} periods, so the ring stopped")
    return float(frequency)


def steady_start(time, v, start, window, fraction=0.9):
    """First time after `start` from which v keeps its final swing.

    The swing is the peak-to-peak of v over each `window`-long slice, and
    the final swing is that of the last slice. The result is the start of
    the first slice from which every later slice swings at least
    `fraction` of the final one. A ring frequency is taken from there,
    because a ring still growing runs at its small-signal frequency.
    """
    time, v = check_waveform(time, v, "v")
    start = check_scalar("start", start)
    window = check_scalar("window", window, positive=True)
    fraction = check_scalar("fraction", fraction, positive=True)
    if not time[0] <= start < time[-1] - window:
        raise MeasurementError(
            f"start {start:.6g} s leaves no {window:.6g} s window before the record ends at {time[-1]:.6g} s")
    edges = np.arange(start, time[-1] - window / 2, window)
    swings = []
    for edge in edges:
        inside = (time >= edge) & (time < edge + window)
        if inside.sum() < 2:
            raise MeasurementError(f"fewer than two samples in the slice at {edge:.6g} s")
        swings.append(float(np.ptp(v[inside])))
    final = swings[-1]
    if final == 0:
        raise MeasurementError("v: flat at the end of the record, no ring")
    low = [index for index, swing in enumerate(swings) if swing < fraction * final]
    first = low[-1] + 1 if low else 0
    return float(edges[first])


def cycles_per_period(time, ring, divided, mid=None):
    """Rising zero crossings of ring inside each full period of divided.

    A period of divided runs from one rising crossing of mid to the next,
    and a ring crossing on the first edge belongs to that period. mid is
    (max + min) / 2 of divided unless given. Returns one count a period.
    """
    time, ring = check_waveform(time, ring, "ring")
    divided = check_array("divided", divided)
    check_same_length(("time", "divided"), (time, divided))
    low, high = float(divided.min()), float(divided.max())
    if low == high:
        raise MeasurementError("divided: flat waveform, no divider output")
    if mid is None:
        mid = (low + high) / 2
    mid = check_scalar("mid", mid)
    if not low < mid < high:
        raise MeasurementError(f"mid {mid:.6g} lies outside the swing {low:.6g} to {high:.6g}")

    edges = rising_crossings(time, divided, mid)
    if len(edges) < 2:
        raise MeasurementError(
            f"divided: {len(edges)} rising crossings of {mid:.6g}, no full period")
    ring_edges = rising_crossings(time, ring)
    start = np.searchsorted(ring_edges, edges[:-1], side="left")
    end = np.searchsorted(ring_edges, edges[1:], side="left")
    return end - start


# ----------------------------------------------------------------------
# Ring phase law and fit
# ----------------------------------------------------------------------

def loop_phase(omega, state, scale, t0, cell_ratios, fixed_poles, fixed_offset=0.0):
    """Phase lag around the ring in radians for `state` cells in the loop.

    omega*t0 + offset + sum_k atan(omega*p_k) + state * sum_j angle(1 + j*omega*scale*r_j),
    with p_k the fixed path's pole time constants, offset the fixed path's
    constant phase (the lead of its peaking stages across the ring band)
    and scale*r_j the cell's signed lag time constants (section.py), complex
    in conjugate pairs. An inverting ring oscillates where this equals pi.
    """
    omega = check_array("omega", omega, ndim=(0, 1))
    if np.any(omega < 0):
        raise MeasurementError("omega: negative angular frequency")
    state = _states("state", state, ndim=(0, 1))
    scale = check_scalar("scale", scale, positive=True)
    t0 = check_scalar("t0", t0)
    ratios = _cell_ratios(cell_ratios)
    poles = _time_constants("fixed_poles", fixed_poles, allow_empty=True)
    offset = check_scalar("fixed_offset", fixed_offset)

    phase = (omega * t0 + offset + _fixed_phase(omega, poles)
             + state * _cell_phase(omega, scale, ratios))
    return float(phase) if np.ndim(phase) == 0 else phase


def fit_ring(frequencies, states, cell_ratios, fixed_poles, scale_range=SCALE_RANGE,
             fixed_offset=0.0):
    """Least-squares fit of scale and t0 to measured ring frequencies.

    Each (f_n, n) must satisfy loop_phase(2*pi*f_n, n, ...) = pi. t0 is
    solved in closed form for each scale, and scale is found by a log-spaced
    scan of scale_range refined by golden-section search, both of fixed
    length. An optimum on a bound of the range or a t0 that is not positive
    fails. Returns RingFit(scale, t0, residual) with the RMS of the phase
    residuals divided by omega, in seconds of loop delay.
    """
    frequencies = check_array("frequencies", frequencies, minimum_length=MINIMUM_STATES)
    if np.any(frequencies <= 0):
        raise MeasurementError("frequencies: must be positive")
    states = _states("states", states, ndim=1)
    check_same_length(("frequencies", "states"), (frequencies, states))
    distinct = len(np.unique(states))
    if distinct < MINIMUM_STATES:
        raise MeasurementError(
            f"states: {distinct} distinct state(s), at least {MINIMUM_STATES} needed")
    ratios = _cell_ratios(cell_ratios)
    poles = _time_constants("fixed_poles", fixed_poles, allow_empty=True)
    offset = check_scalar("fixed_offset", fixed_offset)
    lowest, highest = _scale_range(scale_range)

    omega = 2 * np.pi * frequencies
    remainder = np.pi - offset - _fixed_phase(omega, poles)

    def solve(scale):
        target = remainder - states * _cell_phase(omega, scale, ratios)
        t0 = np.dot(omega, target) / np.dot(omega, omega)
        residual = omega * t0 - target
        return t0, residual

    def cost(scale):
        return float(np.sum(solve(scale)[1] ** 2))

    # Coarse scan
    grid = np.geomspace(lowest, highest, GRID_POINTS)
    costs = np.array([cost(scale) for scale in grid])
    best = int(np.argmin(costs))
    if best in (0, GRID_POINTS - 1):
        raise MeasurementError(
            f"fit: optimum scale at the bound {grid[best]:.6g} s of the range "
            f"{lowest:.6g} to {highest:.6g} s")

    # Golden-section refinement
    inverse_golden = (math.sqrt(5) - 1) / 2
    a, b = grid[best - 1], grid[best + 1]
    c = b - inverse_golden * (b - a)
    d = a + inverse_golden * (b - a)
    cost_c, cost_d = cost(c), cost(d)
    for _ in range(GOLDEN_ITERATIONS):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - inverse_golden * (b - a)
            cost_c = cost(c)
        else:
            a, c, cost_c = c, d, cost_d
            d = a + inverse_golden * (b - a)
            cost_d = cost(d)
    scale = (a + b) / 2

    t0, residual = solve(scale)
    if t0 <= 0:
        raise MeasurementError(f"fit: loop delay t0 {t0:.6g} s is not positive")
    residual_seconds = math.sqrt(float(np.mean((residual / omega) ** 2)))
    return RingFit(float(scale), float(t0), residual_seconds)


def cell_delay(f, scale, cell_ratios):
    """Group delay of one cell, sum_j Re(scale*r_j / (1 + j*omega*scale*r_j))."""
    f = check_array("f", f, ndim=(0, 1))
    if np.any(f < 0):
        raise MeasurementError("f: negative frequency")
    scale = check_scalar("scale", scale, positive=True)
    ratios = _cell_ratios(cell_ratios)

    delay = section_delay(2 * np.pi * f, scale * ratios)
    return float(delay) if delay.ndim == 0 else delay


def choose_code(scale_at_reference, code_ratios, f0, target, cell_ratios, reference_code):
    """Trim code whose predicted cell delay at f0 is nearest target.

    code_ratios maps each trim code to its time-constant ratio against the
    reference code. Equal errors go to the lower code. Returns
    CodeChoice(code, predictions), predictions in seconds by code.
    """
    scale = check_scalar("scale_at_reference", scale_at_reference, positive=True)
    f0 = check_scalar("f0", f0, positive=True)
    target = check_scalar("target", target, positive=True)
    ratios = _code_ratios(code_ratios)
    if isinstance(reference_code, bool) or not isinstance(reference_code, numbers.Integral):
        raise MeasurementError(f"reference_code: expected a trim code, got {reference_code!r}")
    if reference_code not in ratios:
        raise MeasurementError(f"reference_code {reference_code!r} has no ratio in code_ratios")

    reference = ratios[reference_code]
    predictions = {
        code: cell_delay(f0, scale * ratio / reference, cell_ratios)
        for code, ratio in sorted(ratios.items())
    }
    code = min(predictions, key=lambda key: (abs(predictions[key] - target), key))
    return CodeChoice(code, predictions)


def offset_for(fixed_offset, ring0, conditions=None):
    """Constant phase of the fixed path for a part whose state-0 ring runs at ring0 Hz.

    fixed_offset is a number, the same for every part, or a law: radians
    at a centre plus one coefficient a term, each term a product of the
    variables ring0_ghz, vdd (V) and temp (C) taken about the centre. The
    state-0 ring at the reference code holds no cell, so it tells how fast
    the part's loop runs; conditions gives the supply and temperature
    that the tester applies, and is needed only by a law that reads them.
    """
    ring0 = check_scalar("ring0", ring0, positive=True)
    if not isinstance(fixed_offset, Mapping):
        return check_scalar("fixed_offset", fixed_offset)
    radians, centre, terms, coefficients = _offset_law(fixed_offset)
    values = {"ring0_ghz": ring0 / 1e9}
    needed = sorted({name for term in terms for name in term} - {"ring0_ghz"})
    given = conditions if isinstance(conditions, Mapping) else {}
    missing = [name for name in needed if name not in given]
    if missing:
        raise MeasurementError(
            f"fixed_offset: the law reads {', '.join(missing)}, "
            f"which the conditions {conditions!r} do not give")
    for name in needed:
        values[name] = check_scalar(f"conditions {name}", given[name])
    return radians + sum(coefficient * math.prod(values[name] - centre[name] for name in term)
                         for term, coefficient in zip(terms, coefficients))


def solve_offset(frequencies, states, cell_ratios, fixed_poles, f0, step):
    """Constant phase of the fixed path for which fit_ring reads the cell delay `step` at f0.

    This is the inverse of the tester's fit at a calibration point, where
    step comes from the chain's own S21. The fitted delay falls as the
    constant phase rises, so the phase is found by bisection over
    OFFSET_RANGE, and a step outside what that range gives fails.
    """
    step = check_scalar("step", step, positive=True)
    f0 = check_scalar("f0", f0, positive=True)

    def excess(offset):
        fit = fit_ring(frequencies, states, cell_ratios, fixed_poles, fixed_offset=offset)
        return cell_delay(f0, fit.scale, cell_ratios) - step

    low, high = OFFSET_RANGE
    low_excess, high_excess = excess(low), excess(high)
    if not low_excess > 0 > high_excess:
        raise MeasurementError(
            f"solve_offset: no constant phase from {low:.4g} to {high:.4g} rad gives "
            f"{step * 1e12:.3f} ps (fit reads {(low_excess + step) * 1e12:.3f} to "
            f"{(high_excess + step) * 1e12:.3f} ps)")
    for _ in range(OFFSET_BISECTION):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_offset_law(points, terms, centre):
    """Least-squares law of the constant phase over calibration points.

    Each point maps ring0 (Hz), the variables of its conditions and
    radians, the phase solved there (solve_offset). terms lists products
    of LAW_VARIABLES written "vdd" or "vdd*temp", and centre maps every
    variable used to the value about which it is taken. A law that the
    points cannot pin down (fewer points than constants, or terms that
    do not vary independently over them) fails. Returns the law as
    offset_for reads it.
    """
    law = {"radians": 0.0, "centre": dict(centre), "terms": list(terms),
           "per_term": [0.0] * len(terms)}
    _, centre, parsed, _ = _offset_law(law)
    if not isinstance(points, (list, tuple)) or not all(isinstance(point, Mapping) for point in points):
        raise MeasurementError(f"points: expected a list of calibration points, got {points!r}")
    if len(points) <= len(parsed):
        raise MeasurementError(
            f"points: {len(points)} calibration point(s) for {len(parsed) + 1} constants, more needed")

    rows, radians = [], []
    for index, point in enumerate(points):
        try:
            values = {"ring0_ghz": check_scalar(f"point {index} ring0", point["ring0"], positive=True) / 1e9}
            for name in ("vdd", "temp"):
                if name in centre:
                    values[name] = check_scalar(f"point {index} {name}", point[name])
            radians.append(check_scalar(f"point {index} radians", point["radians"]))
        except KeyError as error:
            raise MeasurementError(f"point {index}: no {error.args[0]}") from None
        rows.append([1.0] + [math.prod(values[name] - centre[name] for name in term) for term in parsed])

    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(
            f"points: the terms {list(terms)} do not vary independently over the calibration points")
    solution, *_ = np.linalg.lstsq(matrix, np.array(radians), rcond=None)
    law["radians"] = float(solution[0])
    law["per_term"] = [float(value) for value in solution[1:]]
    return law


def search_trim(count, law, states, reference_code, f0, target, conditions=None):
    """Tester's trim search from ring counts and the ring-law tables.

    count(code) returns the ring frequencies of `states` at a trim code.
    The rings at reference_code are fitted and a code is chosen from the
    tables. That code is counted and fitted again. Its fitted cell delay
    at f0 tells on which side the target lies, so only the neighbour
    whose table delay moves that way is counted and fitted. The other
    neighbour's delay lies further from the target unless the part's
    trim runs against its table. Of every code counted, the one whose
    fitted cell delay is nearest target is kept, the lower code on a
    tie. law holds cell_ratios, fixed_poles, fixed_offset and
    code_ratios (trim code to ratio). The fixed path's constant phase is
    taken once, from the state-0 ring at reference_code and the supply
    and temperature in conditions (offset_for), and holds for every
    code's fit.
    """
    if not callable(count):
        raise MeasurementError(f"count: expected a function of the trim code, got {count!r}")
    try:
        cell_ratios = law["cell_ratios"]
        fixed_poles = law["fixed_poles"]
        fixed_offset = law["fixed_offset"]
        ratios = _code_ratios(law["code_ratios"])
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"law: missing or garbled table ({error!r})") from None

    def fit_step(frequencies):
        fit = fit_ring(frequencies, states, cell_ratios, fixed_poles, fixed_offset=offset)
        return fit, cell_delay(f0, fit.scale, cell_ratios)

    # count at the reference, take the fixed phase from its state-0 ring,
    # fit, pick a code
    counted = {reference_code: count(reference_code)}
    rings = check_array("reference rings", counted[reference_code], minimum_length=1)
    states_at = list(check_array("states", states, minimum_length=1))
    if 0 not in states_at:
        raise MeasurementError("states: the fixed phase needs the state-0 ring, and state 0 is not counted")
    offset = offset_for(fixed_offset, rings[states_at.index(0)], conditions)
    fitted = {reference_code: fit_step(counted[reference_code])}
    choice = choose_code(fitted[reference_code][0].scale, ratios, f0, target, cell_ratios,
                         reference_code)

    def fit_code(code):
        if code not in counted:
            counted[code] = count(code)
        if code not in fitted:
            fitted[code] = fit_step(counted[code])
        return fitted[code][1]

    # count the pick, then the neighbour on the target's side
    pick = choice.code
    shortfall = target - fit_code(pick)
    for code in (pick - 1, pick + 1):
        if code in ratios and shortfall * (choice.predictions[code] - choice.predictions[pick]) > 0:
            fit_code(code)

    code = min(fitted, key=lambda key: (abs(fitted[key][1] - target), key))
    fit, step = fitted[code]
    return TrimSearch(code, fit, step, counted, fitted)


def read_ring_law(path):
    """The ring-law tables of a TOML file, lags as complex numbers and codes as integers."""
    try:
        with open(path, "rb") as handle:
            law = tomllib.load(handle)
        law["cell_ratios"] = [complex(*pair) for pair in law["cell_ratios"]]
        law["code_ratios"] = {int(code): ratio for code, ratio in law["code_ratios"].items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: not a ring-law table ({error!r})") from None
    missing = {"fixed_poles", "fixed_offset"} - law.keys()
    if missing:
        raise MeasurementError(f"{path}: not a ring-law table, no {', '.join(sorted(missing))}")
    try:
        if isinstance(law["fixed_offset"], Mapping):
            _offset_law(law["fixed_offset"])
        else:
            check_scalar("fixed_offset", law["fixed_offset"])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: not a ring-law table ({error})") from None
    return law


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def _states(name, state, ndim):
    state = check_array(name, state, ndim=ndim)
    if np.any(state < 0) or np.any(state != np.round(state)):
        raise MeasurementError(f"{name}: expected whole numbers from 0, got {state!r}")
    return state


def _offset_law(law):
    """Radians, centre, terms as tuples of variable names and coefficients of a law, checked."""
    if not isinstance(law, Mapping):
        raise MeasurementError(
            f"fixed_offset: expected a law of radians, centre, terms and per_term, got {law!r}")
    missing = {"radians", "centre", "terms", "per_term"} - law.keys()
    if missing:
        raise MeasurementError(f"fixed_offset: no {', '.join(sorted(missing))} in the law")
    radians = check_scalar("fixed_offset radians", law["radians"])
    centre, terms = law["centre"], law["terms"]
    if not isinstance(centre, Mapping):
        raise MeasurementError(f"fixed_offset centre: expected a map of variables, got {centre!r}")
    if not isinstance(terms, (list, tuple)) or not all(isinstance(term, str) for term in terms):
        raise MeasurementError(
            f"fixed_offset terms: expected a list of names such as \"vdd*temp\", got {terms!r}")
    coefficients = check_array("fixed_offset per_term", law["per_term"], minimum_length=0)
    if len(coefficients) != len(terms):
        raise MeasurementError(
            f"fixed_offset: {len(terms)} term(s) and {len(coefficients)} coefficient(s)")

    parsed = []
    for term in terms:
        names = tuple(name.strip() for name in term.split("*"))
        unknown = [name for name in names if name not in LAW_VARIABLES]
        if unknown:
            raise MeasurementError(
                f"fixed_offset term {term!r}: unknown variable(s) {unknown}, known {list(LAW_VARIABLES)}")
        parsed.append(names)
    used = {name for names in parsed for name in names}
    centres = {}
    for name in sorted(used):
        if name not in centre:
            raise MeasurementError(f"fixed_offset centre: no {name}")
        centres[name] = check_scalar(f"fixed_offset centre {name}", centre[name])
    return radians, centres, parsed, [float(value) for value in coefficients]


def _time_constants(name, values, allow_empty):
    array = check_array(name, values, minimum_length=0 if allow_empty else 1)
    if np.any(array <= 0):
        raise MeasurementError(f"{name}: time constants must be positive, got {array!r}")
    return array


def _fixed_phase(omega, poles):
    return np.sum(np.arctan(np.multiply.outer(omega, poles)), axis=-1)


def _cell_phase(omega, scale, ratios):
    return lag_phase(omega, scale * ratios)


def _cell_ratios(values):
    ratios = check_array("cell_ratios", values, minimum_length=1, complex_ok=True).astype(complex)
    if np.sum(ratios).real <= 0:
        raise MeasurementError(f"cell_ratios: the cell must delay, got {ratios!r}")
    return ratios


def _scale_range(scale_range):
    try:
        lowest, highest = scale_range
    except (TypeError, ValueError):
        raise MeasurementError(
            f"scale_range: expected (lowest, highest), got {scale_range!r}") from None
    lowest = check_scalar("scale_range lowest", lowest, positive=True)
    highest = check_scalar("scale_range highest", highest, positive=True)
    if lowest >= highest:
        raise MeasurementError(f"scale_range: {lowest:.6g} is not below {highest:.6g}")
    return lowest, highest


def _code_ratios(code_ratios):
    if not isinstance(code_ratios, Mapping) or not code_ratios:
        raise MeasurementError(
            f"code_ratios: expected a non-empty code-to-ratio map, got {code_ratios!r}")
    ratios = {}
    for code, ratio in code_ratios.items():
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise MeasurementError(f"code_ratios: code {code!r} is not a whole number")
        ratios[int(code)] = check_scalar(f"code_ratios[{code}]", ratio, positive=True)
    return ratios
