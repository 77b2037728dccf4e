# ----------------------------------------------------------------------
# blockfit.py  Model parameters from block AC responses
# ----------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError, check_array, check_count, check_response

REAL = 1e-9            # imaginary part, relative, below which a time constant is real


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


def stage_factors(zeros, poles):
    """A peaked stage's degeneration factor and load factor.

    The degeneration factor holds the real zero and the pole nearest it
    on a log scale, and the load factor the other pole, if any, as
    (zero_sum, zero_product, pole_sum, pole_product) each. A stage
    saturates between the two, where its current does.
    """
    zeros = check_array("zeros", zeros, complex_ok=True).astype(complex)
    poles = check_array("poles", poles, complex_ok=True).astype(complex)
    if len(zeros) != 1 or not 1 <= len(poles) <= 2:
        raise MeasurementError(f"stage: one zero and one or two poles expected, got {len(zeros)} and {len(poles)}")
    if np.any(np.abs(zeros.imag) > REAL * np.abs(zeros)) or np.any(np.abs(poles.imag) > REAL * np.abs(poles)):
        raise MeasurementError("stage: complex time constants, not a peaked stage")
    zero, poles = zeros[0].real, poles.real
    if zero == 0 or np.any(poles <= 0):
        raise MeasurementError(f"stage: zero {zero:.6g} s or poles {poles!r} not a stable stage")
    nearest = int(np.argmin(np.abs(np.log(poles / abs(zero)))))
    load = [pole for index, pole in enumerate(poles) if index != nearest]
    return [(float(zero), 0.0, float(poles[nearest]), 0.0),
            (0.0, 0.0, float(load[0]) if load else 0.0, 0.0)]


def stage_root(freq, h, count):
    """Response of one of `count` equal stages whose cascade inverts to h.

    The magnitude is |h|^(1/count) and the phase that of -h, unwrapped
    from the lowest frequency, over count. The lowest frequency must lie
    where -h is within a half turn of its DC phase.
    """
    freq, h = check_response(freq, h)
    count = check_count("count", count, 1)
    phase = np.unwrap(np.angle(-h))
    return np.abs(h) ** (1 / count) * np.exp(1j * phase / count)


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
