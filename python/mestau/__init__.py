# ----------------------------------------------------------------------
# __init__.py  mestau measurement package
# ----------------------------------------------------------------------

from .compression import (crossing_delay, dbm_from_peak, input_p1db, peak_from_dbm,
                          tone_amplitude)
from .cosim import Trace, decode_word, read_vcd, ring_from_word
from .delay import delay_at, gain_spread, group_delay, rms_delay_error, step_error, steps
from .errors import MeasurementError
from .ring import (CodeChoice, RingFit, cell_delay, choose_code, cycles_per_period,
                   fit_ring, loop_phase, ring_frequency, rising_crossings, steady_start)
from .spicedata import read_wrdata

__all__ = [
    "CodeChoice", "MeasurementError", "RingFit", "Trace", "cell_delay", "choose_code",
    "crossing_delay", "cycles_per_period", "dbm_from_peak", "decode_word", "delay_at",
    "fit_ring", "gain_spread", "group_delay", "input_p1db", "loop_phase", "peak_from_dbm",
    "read_vcd", "read_wrdata", "ring_frequency", "ring_from_word", "rising_crossings",
    "rms_delay_error", "steady_start", "step_error", "steps", "tone_amplitude",
]
