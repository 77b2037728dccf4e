# ----------------------------------------------------------------------
# test_settle_post.py  Start-up and supply-step figures of the bias
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "settle_post.py"
NAMES = ("supply", "core", "replica", "tail", "reference")
FINAL = {"core": 400e-6, "replica": 60e-6, "tail": 2e-3, "reference": 40e-6}


def record(path, start_ns, dead=()):
    """Supply ramp to 1.2 V by 10 ns, currents rising after start_ns."""
    time = np.linspace(0, 400e-9, 4001)
    supply = np.clip(time / 10e-9, 0, 1) * 1.2
    columns = [time, supply]
    for name in NAMES[1:]:
        rise = 1 - np.exp(-np.clip(time - start_ns * 1e-9, 0, None) / 5e-9)
        columns.append(np.zeros_like(time) if name in dead else FINAL[name] * rise)
    header = " ".join(f"{name:>15s}" for name in ("time",) + NAMES)
    rows = "\n".join(" ".join(f"{value: .8e}" for value in row) for row in np.array(columns).T)
    path.write_text(header + "\n" + rows + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(POST), "startup"], text=True, capture_output=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figure(text):
    return float(text.split("time_ns =")[1].split()[0])


def test_start_time_known(tmp_path):
    # 2% of final after a 5 ns exponential is 5 ln 50 = 19.6 ns past the
    # start; the ramp reaches 90% at 9 ns
    for name, start in (("startup_fast.txt", 20), ("startup_slow.txt", 60), ("startup_zero.txt", 40)):
        record(tmp_path / name, start)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout) - (60 + 5 * np.log(50) - 9)) < 0.5


def test_worst_in_both_orders(tmp_path):
    for first, second in ((30, 90), (90, 30)):
        record(tmp_path / "startup_fast.txt", first)
        record(tmp_path / "startup_slow.txt", second)
        record(tmp_path / "startup_zero.txt", 10)
        assert abs(figure(run(tmp_path).stdout) - (90 + 5 * np.log(50) - 9)) < 0.5


def test_core_that_never_starts_reports_the_run(tmp_path):
    # a run whose currents never start gives the rest of the record, a
    # lower bound, marked as such, and it outranks every settled run
    record(tmp_path / "startup_fast.txt", 20)
    record(tmp_path / "startup_slow.txt", 60)
    record(tmp_path / "startup_zero.txt", 20, dead=("core", "replica", "tail", "reference"))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "did not start" in result.stdout
    assert abs(figure(result.stdout) - (400 - 9)) < 0.5


def test_missing_record_fails(tmp_path):
    record(tmp_path / "startup_fast.txt", 20)
    result = run(tmp_path)
    assert result.returncode != 0
