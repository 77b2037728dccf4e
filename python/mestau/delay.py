# ----------------------------------------------------------------------
# delay.py  group delay, delay steps and in-band errors
# ----------------------------------------------------------------------

import numpy as np

from .errors import (MeasurementError, check_array, check_increasing,
                     check_same_length, check_scalar)

STATES = 4

# A band edge may sit this far outside the sweep, relative, because
# wrdata prints nine significant digits.
EDGE_TOLERANCE = 1e-6


def group_delay(freq, s21):
    """Group delay -dphi/domega of S21 in seconds.

    s21 is one response (nf) or one response a row (k, nf). The phase is
    unwrapped along frequency and differentiated by central differences
    that allow uneven spacing, one-sided at the two ends. The sweep must be
    fine enough that the phase moves less than pi between points.
    """
    freq = _frequencies(freq, minimum_length=3)
    s21 = check_array("s21", s21, ndim=(1, 2), minimum_length=3, complex_ok=True)
    check_same_length(("freq", "s21"), (freq, s21))
    if np.any(s21 == 0):
        raise MeasurementError("s21: zero response, phase undefined")

    phase = np.unwrap(np.angle(s21), axis=-1)
    omega = 2 * np.pi * freq
    return -np.gradient(phase, omega, axis=-1, edge_order=1)


def delay_at(freq, delay, f0):
    """Delay at f0 by linear interpolation; delay is (nf) or (k, nf)."""
    freq = _frequencies(freq, minimum_length=2)
    delay = check_array("delay", delay, ndim=(1, 2), minimum_length=2)
    check_same_length(("freq", "delay"), (freq, delay))
    f0 = check_scalar("f0", f0)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasurementError(
            f"f0 {f0:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")

    if delay.ndim == 1:
        return float(np.interp(f0, freq, delay))
    return np.array([np.interp(f0, freq, row) for row in delay])


def steps(delays_at_f0):
    """The three steps D1-D0, D2-D1, D3-D2 between the four states."""
    delays = check_array("delays_at_f0", delays_at_f0)
    if delays.size != STATES:
        raise MeasurementError(f"delays_at_f0: expected {STATES} states, got {delays.size}")
    return np.diff(delays)


def step_error(delays_at_f0, step):
    """Largest |step_k - step| over the three steps, in seconds."""
    step = check_scalar("step", step, positive=True)
    return float(np.max(np.abs(steps(delays_at_f0) - step)))


def rms_delay_error(freq, delays, step, fmin, fmax):
    """Worst RMS over the states of D_n - D_0 - n*step within fmin..fmax.

    delays holds state n in row n. The RMS is over all four states, state 0
    included with its zero error. Returns (worst RMS, its frequency).
    """
    freq = _frequencies(freq, minimum_length=1)
    delays = _state_rows("delays", delays)
    check_same_length(("freq", "delays"), (freq, delays))
    step = check_scalar("step", step, positive=True)
    band = _band(freq, fmin, fmax)

    ideal = np.arange(STATES)[:, None] * step
    errors = delays - delays[0] - ideal
    rms = np.sqrt(np.mean(errors[:, band] ** 2, axis=0))
    worst = int(np.argmax(rms))
    return float(rms[worst]), float(freq[band][worst])


def gain_spread(freq, s21, fmin, fmax):
    """Worst max-minus-min of 20 log10 |S21| over the states within fmin..fmax.

    s21 is complex, or a positive magnitude, one state a row. Returns
    (worst spread in dB, its frequency).
    """
    freq = _frequencies(freq, minimum_length=1)
    s21 = _state_rows("s21", s21, complex_ok=True)
    check_same_length(("freq", "s21"), (freq, s21))
    if np.iscomplexobj(s21):
        magnitude = np.abs(s21)
    else:
        if np.any(s21 < 0):
            raise MeasurementError("s21: negative magnitude (pass the complex response instead)")
        magnitude = s21
    if np.any(magnitude == 0):
        raise MeasurementError("s21: zero magnitude, gain undefined")
    band = _band(freq, fmin, fmax)

    gain_db = 20 * np.log10(magnitude[:, band])
    spread = gain_db.max(axis=0) - gain_db.min(axis=0)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(freq[band][worst])


# ----------------------------------------------------------------------
# Shared checks
# ----------------------------------------------------------------------

def _frequencies(freq, minimum_length):
    freq = check_array("freq", freq, minimum_length=minimum_length)
    check_increasing("freq", freq)
    if freq[0] < 0:
        raise MeasurementError(f"freq: negative frequency {freq[0]:.6g} Hz")
    return freq


def _state_rows(name, values, complex_ok=False):
    array = check_array(name, values, ndim=2, complex_ok=complex_ok)
    if array.shape[0] != STATES:
        raise MeasurementError(
            f"{name}: expected {STATES} state rows, got shape {array.shape}")
    return array


def _band(freq, fmin, fmax):
    fmin = check_scalar("fmin", fmin)
    fmax = check_scalar("fmax", fmax)
    if fmin > fmax:
        raise MeasurementError(f"band: fmin {fmin:.6g} Hz is above fmax {fmax:.6g} Hz")
    low = freq[0] * (1 - EDGE_TOLERANCE)
    high = freq[-1] * (1 + EDGE_TOLERANCE)
    if fmin < low or fmax > high:
        raise MeasurementError(
            f"band {fmin:.6g} to {fmax:.6g} Hz reaches outside the sweep "
            f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    band = (freq >= fmin * (1 - EDGE_TOLERANCE)) & (freq <= fmax * (1 + EDGE_TOLERANCE))
    if not np.any(band):
        raise MeasurementError(f"band {fmin:.6g} to {fmax:.6g} Hz holds no frequency point")
    return band
