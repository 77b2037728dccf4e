#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tap_kick_post.py  Worst tap decay after a current kick
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from mestau.errors import MeasurementError  # noqa: E402
from mestau.settle import worst_decay  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402

CODES    = (0, 7)
TAPS     = (0, 1, 2, 3, 4)
FIRST    = 1e-9        # kick on tap 0
SPACING  = 1e-9        # between kicks
FRACTION = 0.01        # decay to 1% of the peak


def main(folder):
    names = [f"code{code}_tap{tap}" for code in CODES for tap in TAPS]
    data = read_wrdata(os.path.join(folder, "tap_kick.txt"), names)
    cases = {}
    for code in CODES:
        for tap in TAPS:
            start = FIRST + tap * SPACING
            cases[f"code{code}_tap{tap}"] = (data[f"code{code}_tap{tap}"], start, start + SPACING)
    name, worst, results = worst_decay(data["time"], cases, FRACTION)
    for key, value in results.items():
        state = "decayed" if value.settled else "still ringing at the end of its window"
        print(f"# {key}: {value.time * 1e12:.1f} ps, peak {value.final * 1e3:.2f} mV, {state}")
    if not worst.settled:
        print(f"# {name} did not decay; the figure is its whole window, a lower bound")
    print(f"decay_ps = {worst.time * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        raise SystemExit(f"tap_kick_post: {error}")
