# ----------------------------------------------------------------------
# compression.py  tone amplitude, tone delay and 1 dB compression
# ----------------------------------------------------------------------

import numpy as np

from .errors import (MeasurementError, check_array, check_count, check_increasing,
                     check_same_length, check_scalar, check_waveform)
from .ring import rising_crossings

SAMPLES_PER_PERIOD = 256    # uniform resampling for the single-bin DFT
COARSEST_STEP      = 20     # largest time step allowed is 1/(20 f0)
PERIOD_TOLERANCE   = 0.01   # reference crossings one period apart within 1%
LENGTH_TOLERANCE   = 1e-9   # relative, for a record cut to whole periods
COMPRESSION_DB     = 1.0


def tone_amplitude(time, v, f0, periods):
    """Peak amplitude of the f0 component over the last `periods` periods.

    The end of the record is resampled uniformly by linear interpolation
    and one DFT bin is taken at f0, so DC and harmonics drop out. The
    record must span that many periods with no time step above 1/(20 f0).
    """
    time, v = check_waveform(time, v, "v")
    f0 = check_scalar("f0", f0, positive=True)
    periods = check_count("periods", periods, 1)
    window = periods / f0
    span = time[-1] - time[0]
    if span < window * (1 - LENGTH_TOLERANCE):
        raise MeasurementError(
            f"record spans {span:.6g} s, shorter than {periods} periods ({window:.6g} s)")
    start = max(time[-1] - window, time[0])
    _check_resolution(time, start, f0)

    samples = periods * SAMPLES_PER_PERIOD
    offsets = np.arange(samples) * (window / samples)
    values = np.interp(start + offsets, time, v)
    component = np.sum(values * np.exp(-2j * np.pi * f0 * offsets))
    return float(2 * np.abs(component) / samples)


def crossing_delay(time, reference, delayed, f0, periods):
    """Mean time from a rising zero crossing of reference to the next of delayed.

    The last `periods` rising crossings of reference that are followed by a
    crossing of delayed are each paired with the first delayed crossing at
    or after them. The result therefore always lies in [0, 1/f0). A delay
    longer than one period comes back reduced by whole periods, and a
    delayed signal that leads by x comes back as 1/f0 - x, never as a
    negative number. Fails if the reference crossings are not one period
    of f0 apart, if a delayed crossing is missing, or if the delays spread
    over more than half a period, as they do when the true delay sits near
    a whole period.
    """
    time, reference = check_waveform(time, reference, "reference")
    delayed = check_array("delayed", delayed, minimum_length=2)
    check_same_length(("time", "delayed"), (time, delayed))
    f0 = check_scalar("f0", f0, positive=True)
    periods = check_count("periods", periods, 2)
    period = 1 / f0

    reference_edges = rising_crossings(time, reference)
    delayed_edges = rising_crossings(time, delayed)
    following = np.searchsorted(delayed_edges, reference_edges, side="left")
    paired = following < len(delayed_edges)
    if np.count_nonzero(paired) < periods:
        raise MeasurementError(
            f"{np.count_nonzero(paired)} reference crossings with a following delayed "
            f"crossing, {periods} needed")
    starts = reference_edges[paired][-periods:]
    ends = delayed_edges[following[paired]][-periods:]
    _check_resolution(time, starts[0], f0)

    spacing = np.diff(starts) * f0
    if np.any(np.abs(spacing - 1) > PERIOD_TOLERANCE):
        raise MeasurementError(
            f"reference crossings are {spacing.min():.3f} to {spacing.max():.3f} "
            "periods of f0 apart, expected 1")
    delays = ends - starts
    if np.any(delays >= period):
        raise MeasurementError("delayed misses a rising crossing within one period")
    if np.ptp(delays) > period / 2:
        raise MeasurementError(
            f"delays spread from {delays.min():.6g} to {delays.max():.6g} s, "
            "straddling a whole period")
    return float(np.mean(delays))


def input_p1db(pin_dbm, pout_dbm):
    """Input power in dBm where the gain is 1 dB below its small-signal value.

    The small-signal gain is taken at the lowest input, and the first pair
    of points that straddles 1 dB of compression is interpolated linearly.
    """
    pin = check_array("pin_dbm", pin_dbm, minimum_length=2)
    pout = check_array("pout_dbm", pout_dbm, minimum_length=2)
    check_same_length(("pin_dbm", "pout_dbm"), (pin, pout))
    check_increasing("pin_dbm", pin)

    gain = pout - pin
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= COMPRESSION_DB)[0]
    if beyond.size == 0:
        raise MeasurementError(
            f"gain falls by at most {compression.max():.3f} dB up to {pin[-1]:.6g} dBm, "
            f"never by {COMPRESSION_DB} dB")
    upper = int(beyond[0])
    lower = upper - 1
    fraction = (COMPRESSION_DB - compression[lower]) / (compression[upper] - compression[lower])
    return float(pin[lower] + fraction * (pin[upper] - pin[lower]))


def dbm_from_peak(v_peak_diff, r_ohm=100.0):
    """Power in dBm of a differential sine of peak v_peak_diff into r_ohm."""
    peak = check_array("v_peak_diff", v_peak_diff, ndim=(0, 1))
    if np.any(peak <= 0):
        raise MeasurementError("v_peak_diff: peak voltage must be positive")
    r_ohm = check_scalar("r_ohm", r_ohm, positive=True)
    power_dbm = 10 * np.log10(peak ** 2 / (2 * r_ohm) / 1e-3)
    return float(power_dbm) if power_dbm.ndim == 0 else power_dbm


def peak_from_dbm(p_dbm, r_ohm=100.0):
    """Differential peak voltage of a sine that delivers p_dbm into r_ohm."""
    power_dbm = check_array("p_dbm", p_dbm, ndim=(0, 1))
    r_ohm = check_scalar("r_ohm", r_ohm, positive=True)
    peak = np.sqrt(2 * r_ohm * 1e-3 * 10 ** (power_dbm / 10))
    return float(peak) if peak.ndim == 0 else peak


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def _check_resolution(time, start, f0):
    first = int(np.searchsorted(time, start, side="right")) - 1
    first = min(max(first, 0), len(time) - 2)
    largest = float(np.max(np.diff(time[first:])))
    if largest > 1 / (COARSEST_STEP * f0):
        raise MeasurementError(
            f"time step {largest:.6g} s is coarser than 1/{COARSEST_STEP} of a period "
            f"({1 / (COARSEST_STEP * f0):.6g} s), so the transient needs a smaller maximum step")
