# ----------------------------------------------------------------------
# cellfit.py  all-pass time constants from a cell's AC response
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError, check_response


@dataclass(frozen=True)
class CellFit:
    gain: float        # low-frequency gain, gm RL
    tau_z: float       # right-half-plane zero, seconds
    tau_p: float       # pole, seconds
    residual: float    # RMS of |fit - data| / |data|


def fit_cell(freq, h):
    """Fit h = K (1 - s tau_z) / (1 + s tau_p) by linear least squares.

    Multiplying out gives h = K - s K tau_z - s tau_p h, which is linear in
    K, K tau_z and tau_p. A zero in the left half plane comes back as a
    negative tau_z.
    """
    freq, h = check_response(freq, h)

    s = 2j * np.pi * freq
    columns = np.column_stack([np.ones_like(s), -s, -s * h])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([h.real, h.imag])
    (gain, gain_tau_z, tau_p), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if gain == 0:
        raise MeasurementError("fit gives zero gain")
    tau_z = gain_tau_z / gain
    model = gain * (1 - s * tau_z) / (1 + s * tau_p)
    residual = float(np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2)))
    return CellFit(float(gain), float(tau_z), float(tau_p), residual)


def tap_capacitance(freq, admittance, f0):
    """Capacitance Im(Y) / w of a tap admittance at f0, by interpolation.

    A negative figure means the equaliser has more than cancelled the
    tap's own capacitance.
    """
    freq, admittance = check_response(freq, admittance, "admittance", 2)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasurementError(f"f0: {f0:.4g} Hz lies outside {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    capacitance = np.imag(admittance) / (2 * np.pi * freq)
    return float(np.interp(f0, freq, capacitance))


@dataclass(frozen=True)
class PoleFit:
    gain: float        # low-frequency gain
    pole: float        # pole frequency, Hz
    residual: float    # RMS of |fit - data| / |data|


def fit_pole(freq, h):
    """Fit h = K / (1 + s / wp) by linear least squares in K and 1/wp."""
    freq, h = check_response(freq, h)

    s = 2j * np.pi * freq
    columns = np.column_stack([np.ones_like(s), -s * h])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([h.real, h.imag])
    (gain, inverse_pole), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if inverse_pole <= 0:
        raise MeasurementError("fit gives no pole in the left half plane")
    model = gain / (1 + s * inverse_pole)
    residual = float(np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2)))
    return PoleFit(float(gain), float(1 / (2 * np.pi * inverse_pole)), residual)
