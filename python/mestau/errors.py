# ----------------------------------------------------------------------
# errors.py  measurement error and input checks
# ----------------------------------------------------------------------

import numbers

import numpy as np


class MeasurementError(ValueError):
    """A measurement input is missing, garbled or outside its range."""


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def check_array(name, values, ndim=1, minimum_length=1, complex_ok=False):
    """Return values as a finite float (or complex) array.

    ndim is one dimension count or a tuple of allowed counts (0 for a
    scalar), and minimum_length applies to the last axis.
    """
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not an array of numbers ({error})") from None
    if array.dtype.kind not in "biufc":
        raise MeasurementError(f"{name}: not numeric (dtype {array.dtype})")
    if array.dtype.kind == "c" and not complex_ok:
        raise MeasurementError(f"{name}: complex values where real ones are expected")
    allowed = ndim if isinstance(ndim, tuple) else (ndim,)
    if array.ndim not in allowed:
        expected = " or ".join(str(count) for count in allowed)
        raise MeasurementError(
            f"{name}: expected {expected} dimension(s), got shape {array.shape}")
    if array.ndim > 0 and array.shape[-1] < minimum_length:
        raise MeasurementError(
            f"{name}: needs at least {minimum_length} points, got {array.shape[-1]}")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinite values")
    return array


def check_increasing(name, array):
    """Fail unless a checked 1-D array is strictly increasing."""
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(
            f"{name}: not strictly increasing at index {index + 1} "
            f"({array[index]:.6g} then {array[index + 1]:.6g})")


def check_scalar(name, value, positive=False):
    """Return value as a finite float, optionally strictly positive."""
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iuf":
        raise MeasurementError(f"{name}: expected one real number, got {value!r}")
    number = float(array)
    if not np.isfinite(number):
        raise MeasurementError(f"{name}: is {number}")
    if positive and number <= 0:
        raise MeasurementError(f"{name}: must be positive, got {number:.6g}")
    return number


def check_count(name, value, minimum):
    """Return value as a Python int of at least minimum."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasurementError(f"{name}: expected a whole number, got {value!r}")
    if value < minimum:
        raise MeasurementError(f"{name}: must be at least {minimum}, got {value}")
    return int(value)


def check_same_length(names, arrays):
    """Fail unless every array has the same last-axis length."""
    lengths = [array.shape[-1] for array in arrays]
    if len(set(lengths)) != 1:
        listing = ", ".join(f"{name} {length}" for name, length in zip(names, lengths))
        raise MeasurementError(f"lengths differ: {listing}")


def check_waveform(time, values, name):
    """Return a strictly increasing time axis and its finite waveform."""
    time = check_array("time", time, minimum_length=2)
    values = check_array(name, values, minimum_length=2)
    check_same_length(("time", name), (time, values))
    check_increasing("time", time)
    return time, values


def check_response(freq, h, name="h", minimum_length=3):
    """Return a positive, strictly increasing frequency axis and its non-zero response."""
    freq = check_array("freq", freq, minimum_length=minimum_length)
    h = check_array(name, h, minimum_length=minimum_length, complex_ok=True)
    check_same_length(("freq", name), (freq, h))
    check_increasing("freq", freq)
    if freq[0] <= 0:
        raise MeasurementError("freq: frequencies must be positive")
    if np.any(h == 0):
        raise MeasurementError(f"{name}: zero response")
    return freq, h
