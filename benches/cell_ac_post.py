#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cell_ac_post.py  Time constants, delay and gain of one cell
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from mestau.cellfit import fit_cell, tap_capacitance  # noqa: E402
from mestau.delay import delay_at, group_delay  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402


def main(folder):
    data = read_wrdata(os.path.join(folder, "cell_ac.txt"), ["h", "ytap", "gm_pair", "gx"])
    freq, h = data["frequency"], data["h"]
    fit = fit_cell(freq, h)
    print(f"gm_rl = {fit.gain:.4f}")

    # gx RL through the load that the fitted gain implies
    if data["gm_pair"][0] <= 0 or data["gx"][0] <= 0:
        raise MeasurementError("pair or equaliser transconductance not positive")
    print(f"gx_rl = {fit.gain * data['gx'][0] / data['gm_pair'][0]:.4f}")
    for ghz in (1, 3):
        print(f"tap_c_{ghz}g_ff = {tap_capacitance(freq, data['ytap'], ghz * 1e9) * 1e15:.2f}")
    print(f"tau_z_ps = {fit.tau_z * 1e12:.3f}")
    print(f"tau_p_ps = {fit.tau_p * 1e12:.3f}")
    print(f"fit_residual = {fit.residual:.4f}")
    delay = group_delay(freq, h)
    gain_db = 20 * np.log10(np.abs(h))
    for ghz in (1, 2, 3):
        print(f"delay_{ghz}g_ps = {delay_at(freq, delay, ghz * 1e9) * 1e12:.3f}")
        print(f"gain_{ghz}g_db = {np.interp(ghz * 1e9, freq, gain_db):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        raise SystemExit(f"cell_ac_post: {error}")
