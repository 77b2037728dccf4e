#!/usr/bin/env python3
# ----------------------------------------------------------------------
# p1db_post.py  Input 1 dB compression from the stepped tone
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from mestau.compression import dbm_from_peak, input_p1db, tone_amplitude  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402

FREQUENCY = 2e9
DWELL     = 1.5e-9   # one amplitude step
STEPS     = 14
PERIODS   = 2        # the last two periods of each step
STATES    = 4


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = ["emf"] + [f"y{state}" for state in range(STATES)]
    data = read_wrdata(os.path.join(folder, "p1db.txt"), names)
    time = data["time"]
    if time[-1] < STEPS * DWELL * (1 - 1e-6):
        raise MeasurementError(f"record ends at {time[-1]:.4g} s, before the last step")

    pin, pout = [], [[] for _ in range(STATES)]
    for step in range(STEPS):
        inside = (time >= step * DWELL) & (time <= (step + 1) * DWELL)
        window = time[inside]
        # available power: the open-circuit peak halves into a matched load
        pin.append(dbm_from_peak(tone_amplitude(window, data["emf"][inside], FREQUENCY, PERIODS) / 2))
        for state in range(STATES):
            peak = tone_amplitude(window, data[f"y{state}"][inside], FREQUENCY, PERIODS)
            pout[state].append(dbm_from_peak(peak))

    points = []
    for state in range(STATES):
        gain = np.array(pout[state]) - np.array(pin)
        print("# state %d gain dB: %s" % (state, " ".join(f"{value:.2f}" for value in gain)))
        points.append(input_p1db(pin, pout[state]))
        print(f"p1db_state{state}_dbm = {points[-1]:.3f}")
    print(f"ip1db_dbm = {min(points):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"p1db_post: {error}")
