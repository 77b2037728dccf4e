# ----------------------------------------------------------------------
# growth.py  time for a ring to reach its full swing
# ----------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError, check_array, check_scalar, check_waveform

STEADY_TOLERANCE = 0.05     # spread of the swing over the tail, of its median


def swing_envelope(time, v, window):
    """Peak-to-peak of v over the window that ends at each sample.

    Returns (ends, swings) for every sample at least one window after the
    record's first sample. The window should hold a whole period of the
    slowest ring, or the swing reads low.
    """
    time, v = check_waveform(time, v, "v")
    window = check_scalar("window", window, positive=True)
    if time[-1] - time[0] < window:
        raise MeasurementError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than one {window:.6g} s window")
    first = np.searchsorted(time, time[0] + window, side="left")
    begins = np.searchsorted(time, time[first:] - window, side="left")
    swings = np.array([np.ptp(v[begin:end + 1])
                       for begin, end in zip(begins, range(first, len(time)))])
    return time[first:], swings


def full_swing_time(time, v, start, window, tail, floor, fraction=0.9,
                    tolerance=STEADY_TOLERANCE):
    """Time after `start` from which v keeps `fraction` of its final swing.

    The final swing is the median swing over the last `tail` of the
    record. It must hold there within `tolerance` of itself, or the record
    is too short to show it, and it must reach `floor`, or no ring is
    there. Each swing is taken over the window ending at its sample, so
    the time read is late by at most one window.
    """
    time, v = check_waveform(time, v, "v")
    start = check_scalar("start", start)
    window = check_scalar("window", window, positive=True)
    tail = check_scalar("tail", tail, positive=True)
    floor = check_scalar("floor", floor, positive=True)
    fraction = check_scalar("fraction", fraction, positive=True)
    tolerance = check_scalar("tolerance", tolerance, positive=True)
    if fraction >= 1 - tolerance:
        raise MeasurementError(
            f"fraction {fraction:.6g} must lie below the steady band 1 - {tolerance:.6g}")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(
            f"start {start:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    if time[-1] - max(start, time[0] + window) < tail:
        raise MeasurementError(
            f"record ends {time[-1] - start:.6g} s after the start, too short for a "
            f"{window:.6g} s window and a {tail:.6g} s tail")

    ends, swings = swing_envelope(time, v, window)
    inside = ends >= start
    ends, swings = ends[inside], swings[inside]

    # final swing
    last = swings[ends >= ends[-1] - tail]
    final = float(np.median(last))
    if final < floor:
        raise MeasurementError(f"v: final swing {final:.6g} under the floor {floor:.6g}, no ring")
    spread = float(np.ptp(last)) / final
    if spread > tolerance:
        raise MeasurementError(
            f"v: swing moves by {spread:.1%} over the last {tail:.6g} s, so the record "
            f"is too short to show its final swing")

    low = np.nonzero(swings < fraction * final)[0]
    first = low[-1] + 1 if low.size else 0
    return float(ends[first] - start)


def latest_full_swing(records, start, window, tail, floor, fraction=0.9):
    """The ring of `records` that reaches its full swing last.

    records maps a name to (time, v). Every ring is measured, so one that
    fails raises. Returns (name, seconds after start).
    """
    if not hasattr(records, "items") or not records:
        raise MeasurementError(f"records: expected a non-empty map of rings, got {records!r}")
    times = {}
    for name, record in records.items():
        try:
            time, v = record
        except (TypeError, ValueError):
            raise MeasurementError(f"{name}: expected (time, v), got {record!r}") from None
        times[name] = full_swing_time(check_array("time", time, minimum_length=2), v,
                                      start, window, tail, floor, fraction)
    name = max(times, key=lambda key: (times[key], str(key)))
    return name, times[name]
