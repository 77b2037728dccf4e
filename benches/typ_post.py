#!/usr/bin/env python3
# ----------------------------------------------------------------------
# typ_post.py  Group delay and tone delay of one state
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from mestau.cellfit import fit_pole  # noqa: E402
from mestau.compression import crossing_delay  # noqa: E402
from mestau.delay import delay_at, group_delay  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402


def main(folder, state):
    tap = f"tap{state}"
    ac = read_wrdata(folder / "typ_ac.txt", ["s21", "line", tap])
    freq, s21 = ac["frequency"], ac["s21"]
    delay = group_delay(freq, s21)
    for ghz in (1, 2, 3):
        gain = 20 * np.log10(np.abs(np.interp(ghz * 1e9, freq, np.abs(s21))))
        print(f"group delay at {ghz} GHz: {delay_at(freq, delay, ghz * 1e9) * 1e12:7.2f} ps, "
              f"|S21| {gain:6.2f} dB")
    line = fit_pole(freq, ac["line"] / ac[tap])
    print(f"line pole, tap {state} to the shared line: {line.pole / 1e9:.2f} GHz, "
          f"gain {line.gain:.3f}, fit residual {line.residual:.4f}")
    tran = read_wrdata(folder / "typ_tran.txt", ["emf", "y"])
    window = tran["time"] >= 2e-9
    tone = crossing_delay(tran["time"][window], tran["emf"][window], tran["y"][window], 2e9, 4)
    print(f"tone delay, source to output, modulo one period: {tone * 1e12:.2f} ps")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3 or sys.argv[2] not in ("0", "1", "2", "3"):
            raise SystemExit("usage: typ_post.py FOLDER STATE")
        main(Path(sys.argv[1]), int(sys.argv[2]))
    except (MeasurementError, IndexError) as error:
        raise SystemExit(f"typ_post: {error}")
