# ----------------------------------------------------------------------
# settle.py  settling time of bias currents
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError, check_scalar, check_waveform


@dataclass(frozen=True)
class Settling:
    time: float        # seconds after start, or the rest of the record if not settled
    settled: bool      # False when the final value is below the floor
    final: float


def settling_time(time, values, tolerance, start, floor):
    """Time after `start` until `values` stays within `tolerance` of its final value.

    The final value is the last sample. A final value whose magnitude is
    below `floor` means the current never reached its operating point:
    the result is then not settled, and its time is the rest of the
    record after `start`, a lower bound on the real figure.
    """
    time, values = check_waveform(time, values, "values")
    tolerance = check_scalar("tolerance", tolerance, positive=True)
    start = check_scalar("start", start)
    floor = check_scalar("floor", floor, positive=True)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(
            f"start {start:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")

    final = float(values[-1])
    if abs(final) < floor:
        return Settling(time[-1] - start, False, final)

    outside = np.abs(values - final) > tolerance * abs(final)
    outside &= time >= start
    if not outside.any():
        return Settling(0.0, True, final)

    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= len(time):
        raise MeasurementError("the waveform is still outside its band at the last sample")

    # interpolate where it re-enters the band
    band = tolerance * abs(final)
    before, after = values[last] - final, values[last + 1] - final
    edge = band if before > 0 else -band
    fraction = (before - edge) / (before - after) if before != after else 0.0
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return Settling(max(entry - start, 0.0), True, final)


def worst_settling(time, waveforms, tolerance, start, floors):
    """The slowest of several currents, with the name that set it."""
    if not waveforms:
        raise MeasurementError("no waveforms to judge")
    if set(waveforms) != set(floors):
        raise MeasurementError("every waveform needs its own floor")
    results = {name: settling_time(time, values, tolerance, start, floors[name])
               for name, values in waveforms.items()}
    name = max(results, key=lambda key: (not results[key].settled, results[key].time))
    return name, results[name], results


def decay_time(time, values, start, stop, fraction):
    """Time after `start` until a kicked node stays within `fraction` of its peak deviation.

    The deviation is taken from the value at `start`, just before the
    kick, up to `stop`. A deviation still above the band at `stop` is a
    ring that has not died: the result is then not settled and its time
    is the whole window, a lower bound.
    """
    time, values = check_waveform(time, values, "values")
    fraction = check_scalar("fraction", fraction, positive=True)
    start = check_scalar("start", start)
    stop = check_scalar("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")

    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError("fewer than three samples in the decay window")
    window_time = time[inside]
    deviation = np.abs(values[inside] - np.interp(start, time, values))
    peak = float(deviation.max())
    if peak == 0.0:
        raise MeasurementError("the kick left no trace in the window")

    outside = deviation > fraction * peak
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= len(window_time) or window_time[last + 1] > stop - 0.2 * (stop - start):
        return Settling(stop - start, False, peak)
    return Settling(float(window_time[last + 1] - start), True, peak)


def worst_decay(time, cases, fraction):
    """The slowest decay of several kicked nodes, with the name that set it.

    `cases` maps a name to (values, start, stop).
    """
    if not cases:
        raise MeasurementError("no kicked nodes to judge")
    results = {name: decay_time(time, values, start, stop, fraction)
               for name, (values, start, stop) in cases.items()}
    name = max(results, key=lambda key: (not results[key].settled, results[key].time))
    return name, results[name], results
