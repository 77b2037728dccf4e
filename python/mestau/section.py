# ----------------------------------------------------------------------
# section.py  rational fit of a cell's whole AC response
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError, check_array, check_count, check_response

ITERATIONS = 12        # Sanathanan-Koerner reweighting passes
REAL       = 1e-9      # imaginary part, relative, below which a root is real


@dataclass(frozen=True)
class SectionFit:
    gain: float        # response at DC
    lags: tuple        # signed lag time constants, seconds, complex in conjugate pairs
    residual: float    # RMS of |fit - data| / |data|
    zeros: tuple = ()  # time constants tau of the numerator's factors (1 + s tau)
    poles: tuple = ()  # time constants tau of the denominator's factors (1 + s tau)


def fit_section(freq, h, zeros, poles):
    """Fit h by a section of `zeros` zeros and `poles` poles.

    Each root becomes a factor (1 + s tau). The result lists every factor
    as a lag time constant: +tau for a pole, -tau for a zero, so a
    right-half-plane zero lags and a left-half-plane zero leads. Complex
    roots come as conjugate pairs of complex lags. The phase lag is
    sum angle(1 + j omega lag), which is atan(omega lag) for a real lag,
    and the group delay sum Re(lag / (1 + j omega lag)).
    """
    freq, h = check_response(freq, h)
    zeros = check_count("zeros", zeros, 0)
    poles = check_count("poles", poles, 1)
    if 2 * len(freq) < zeros + poles + 1:
        raise MeasurementError("too few points for the order")

    # normalised frequency keeps the powers of s near one
    reference = 2 * np.pi * freq[-1]
    s = 1j * freq * 2 * np.pi / reference
    weight = np.ones(len(s))
    for _ in range(ITERATIONS):
        columns = [s ** k / weight for k in range(zeros + 1)]
        columns += [-h * s ** k / weight for k in range(1, poles + 1)]
        matrix = np.column_stack(columns)
        target = h / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))

    if numerator[0] == 0:
        raise MeasurementError("fit gives zero gain at DC")
    zero_taus = _time_constants(numerator, reference, "zero")
    pole_taus = _time_constants(denominator, reference, "pole")
    lags = [-tau for tau in zero_taus] + list(pole_taus)
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    residual = float(np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2)))
    return SectionFit(float(numerator[0]), tuple(sorted(lags, key=lambda lag: (lag.real, lag.imag))),
                      residual, tuple(zero_taus), tuple(pole_taus))


def lag_phase(omega, lags):
    """Phase lag in radians of a section given by its signed lag time constants.

    A lag with a zero real part would leave the phase of its factor
    undefined where it crosses the negative axis, and fails.
    """
    omega = check_array("omega", omega, ndim=(0, 1))
    lags = _lags(lags)
    return np.sum(np.angle(1 + 1j * np.multiply.outer(omega, lags)), axis=-1)


def section_delay(omega, lags):
    """Group delay in seconds of a section given by its signed lag time constants."""
    omega = check_array("omega", omega, ndim=(0, 1))
    lags = _lags(lags)
    return np.sum((lags / (1 + 1j * np.multiply.outer(omega, lags))).real, axis=-1)


def _lags(lags):
    lags = check_array("lags", lags, minimum_length=1, complex_ok=True).astype(complex)
    if np.any(lags.real == 0):
        raise MeasurementError("lags: a lag with no real part")
    pairs = lags[np.abs(lags.imag) > REAL * np.abs(lags)]
    if not np.allclose(np.sort_complex(pairs), np.sort_complex(pairs.conj()), rtol=1e-9, atol=0):
        raise MeasurementError("lags: complex lags must come in conjugate pairs")
    return lags


def _time_constants(coefficients, reference, kind):
    """Time constants tau of the factors (1 + s tau) of a polynomial in s / reference."""
    if len(coefficients) == 1:
        return []
    if coefficients[-1] == 0:
        raise MeasurementError(f"the highest {kind} coefficient is zero, the order is too high")
    roots = np.roots(coefficients[::-1])
    if np.any(roots == 0):
        raise MeasurementError(f"a {kind} at DC")
    taus = -1.0 / (roots * reference)
    return [complex(tau.real) if abs(tau.imag) <= REAL * abs(tau) else complex(tau) for tau in taus]
