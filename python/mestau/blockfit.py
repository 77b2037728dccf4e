# ----------------------------------------------------------------------
# blockfit.py  Model parameters from block AC and DC responses
# ----------------------------------------------------------------------

import numpy as np

from .errors import (MeasurementError, check_array, check_count, check_increasing, check_response,
                     check_same_length, check_scalar)

REAL              = 1e-9            # imaginary part, relative, below which a time constant is real
LOAD_FACTORS      = 2               # second-order factors of a loop stage's load
BISECTIONS        = 60              # halvings of the stage current's bracket
SWING_RANGE       = (1e-4, 10.0)    # saturation swings scanned, V
GRID_POINTS       = 241             # log-spaced scan of the swing range
GOLDEN_ITERATIONS = 40              # bracket shrinks by 0.618 each step
GRID_MINIMUM      = 5               # points of a DC transfer


def section_factors(zeros, poles, count):
    """Second-order factors of a section, as the model's blocks take them.

    zeros and poles are the time constants tau of the factors (1 + s tau),
    complex ones in conjugate pairs. Each of the `count` factors is
    (zero_sum, zero_product, pole_sum, pole_product), the sum and product
    of its two time constants (a single one has a product of zero), so
    (1 + s zero_sum + s^2 zero_product) / (1 + s pole_sum + s^2 pole_product).
    No factor has more zeros than poles. A pole in the right half plane
    fails, because the model would grow.
    """
    count = check_count("count", count, 1)
    zero_groups = _groups("zeros", zeros)
    pole_groups = _groups("poles", poles)
    for group in pole_groups:
        if any(tau.real <= 0 for tau in group):
            raise MeasurementError(f"poles: {group!r} lies in the right half plane")
    if len(pole_groups) > count:
        raise MeasurementError(f"poles: {len(pole_groups)} factors needed, {count} given")

    factors = [([], list(group)) for group in pole_groups]
    factors += [([], []) for _ in range(count - len(factors))]
    for group in zero_groups:
        pair = group[0].imag != 0
        parts = [group] if pair else [[tau] for tau in group]
        for part in parts:
            if pair:
                free = [factor for factor in factors if not factor[0] and len(factor[1]) == 2]
            else:
                free = [factor for factor in factors if len(factor[0]) < len(factor[1])]
            if not free:
                raise MeasurementError(f"zeros: no factor left for {part!r} with {count} factors")
            free[0][0].extend(part)

    return [_sums(zeros_of) + _sums(poles_of) for zeros_of, poles_of in factors]


def stage_factors(zeros, poles, peaked=True):
    """A loop stage's degeneration factor and its two load factors.

    A peaked stage's degeneration factor holds its slowest zero and the
    pole nearest it on a log scale, both of which must be real and in
    the left half plane, the zero the slower. The load factors hold the other zeros and
    poles, as section_factors arranges them. A plain stage (the injector
    pair) has no degeneration, so its first factor is (0, 0, 0, 0). Each
    factor is (zero_sum, zero_product, pole_sum, pole_product). A stage
    saturates between its degeneration and its load, where its current
    does.
    """
    zeros = check_array("zeros", zeros, minimum_length=0, complex_ok=True).astype(complex)
    poles = check_array("poles", poles, complex_ok=True).astype(complex)
    if not peaked:
        return [(0.0, 0.0, 0.0, 0.0), *section_factors(zeros, poles, LOAD_FACTORS)]
    if not zeros.size:
        raise MeasurementError("stage: no zero, not a peaked stage")
    slowest = int(np.argmax(zeros.real))
    zero = zeros[slowest]
    if abs(zero.imag) > REAL * abs(zero) or zero.real <= 0:
        raise MeasurementError(f"stage: slowest zero {zero:.6g} s is not a real lead")
    nearest = int(np.argmin(np.abs(np.log(np.abs(poles) / zero.real))))
    pole = poles[nearest]
    if abs(pole.imag) > REAL * abs(pole) or pole.real <= 0:
        raise MeasurementError(
            f"stage: pole {pole:.6g} s nearest the zero {zero.real:.6g} s is not a real lag")
    if pole.real >= zero.real:
        raise MeasurementError(f"stage: zero {zero.real:.6g} s does not lead its pole {pole.real:.6g} s")
    load = section_factors(np.delete(zeros, slowest), np.delete(poles, nearest), LOAD_FACTORS)
    return [(float(zero.real), 0.0, float(poles[nearest].real), 0.0), *load]


def stage_transfer(x, gain, degeneration, swing):
    """DC output of a loop stage of the model for the input x.

    The stage's current is swing tanh(gain degeneration (x - source) / swing),
    and its source voltage is that current times (degeneration - 1) /
    (gain degeneration), so u = current / swing solves
    u = tanh(gain degeneration x / swing - (degeneration - 1) u), which
    has one root in (-1, 1). It is found by bisection of fixed length.
    """
    x = check_array("x", x, ndim=(0, 1))
    gain = check_scalar("gain", gain, positive=True)
    degeneration = check_scalar("degeneration", degeneration, positive=True)
    swing = check_scalar("swing", swing, positive=True)
    drive = gain * degeneration * x / swing
    low, high = -np.ones_like(drive), np.ones_like(drive)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = middle - np.tanh(drive - (degeneration - 1) * middle) >= 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    current = swing * (low + high) / 2
    return float(current) if current.ndim == 0 else current


def fit_swing(x, y, gain, degeneration, swing_range=SWING_RANGE):
    """Saturation swing of a loop stage from its DC transfer y(x).

    The stage's own offset is taken out by moving x to where y crosses
    zero, so y must rise through zero and never fall. The swing is the
    least-squares fit of stage_transfer with the stage's AC gain and
    degeneration, found by a log-spaced scan of swing_range refined by
    golden-section search, both of fixed length. An optimum on a bound
    fails. Returns (swing, RMS error of the fit in the units of y).
    """
    x = check_array("x", x, minimum_length=GRID_MINIMUM)
    y = check_array("y", y, minimum_length=GRID_MINIMUM)
    check_same_length(("x", "y"), (x, y))
    check_increasing("x", x)
    lowest, highest = swing_range
    if np.any(np.diff(y) < 0):
        raise MeasurementError("y: the stage's DC transfer falls somewhere")
    if not y[0] < 0 < y[-1]:
        raise MeasurementError(f"y: {y[0]:.6g} to {y[-1]:.6g}, does not cross zero")
    x = x - np.interp(0.0, y, x)

    def cost(swing):
        return float(np.sum((stage_transfer(x, gain, degeneration, swing) - y) ** 2))

    grid = np.geomspace(lowest, highest, GRID_POINTS)
    costs = [cost(swing) for swing in grid]
    best = int(np.argmin(costs))
    if best in (0, GRID_POINTS - 1):
        raise MeasurementError(
            f"swing: optimum at the bound {grid[best]:.6g} of {lowest:.6g} to {highest:.6g} V")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    inverse_golden = (np.sqrt(5) - 1) / 2
    for _ in range(GOLDEN_ITERATIONS):
        left = high - inverse_golden * (high - low)
        right = low + inverse_golden * (high - low)
        if cost(np.exp(left)) < cost(np.exp(right)):
            high = right
        else:
            low = left
    swing = float(np.exp((low + high) / 2))
    return swing, float(np.sqrt(cost(swing) / len(x)))


def fit_admittance(freq, voltage, current):
    """Resistance and capacitance of a port, Y = current / voltage = 1/R + s C.

    Fitted by least squares over the sweep. A resistance or capacitance
    that is not positive fails.
    """
    freq, voltage = check_response(freq, voltage, "voltage")
    current = check_array("current", current, complex_ok=True).astype(complex)
    if current.shape != voltage.shape:
        raise MeasurementError(f"current: {current.shape} points against {voltage.shape}")
    admittance = current / voltage
    omega = 2 * np.pi * freq
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    if conductance <= 0:
        raise MeasurementError(f"admittance: conductance {conductance:.6g} S is not positive")
    if capacitance < 0:
        raise MeasurementError(f"admittance: capacitance {capacitance:.6g} F is negative")
    return 1 / conductance, capacitance


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def _groups(name, values):
    """Time constants in groups: each conjugate pair, then the real ones two by two."""
    taus = check_array(name, values, minimum_length=0, complex_ok=True).astype(complex)
    if np.any(taus == 0):
        raise MeasurementError(f"{name}: a time constant of zero")
    real = [complex(tau.real) for tau in taus if abs(tau.imag) <= REAL * abs(tau)]
    upper = [tau for tau in taus if tau.imag > REAL * abs(tau)]
    lower = [tau for tau in taus if tau.imag < -REAL * abs(tau)]
    if len(upper) != len(lower) or not np.allclose(sorted(upper, key=lambda tau: tau.real),
                                                   sorted(np.conj(lower), key=lambda tau: tau.real),
                                                   rtol=1e-6, atol=0):
        raise MeasurementError(f"{name}: complex time constants must come in conjugate pairs")
    real.sort(key=lambda tau: -tau.real)
    groups = [[tau, tau.conjugate()] for tau in upper]
    groups += [real[index:index + 2] for index in range(0, len(real), 2)]
    return groups


def _sums(group):
    if not group:
        return (0.0, 0.0)
    if len(group) == 1:
        return (float(group[0].real), 0.0)
    return (float((group[0] + group[1]).real), float((group[0] * group[1]).real))
