#!/usr/bin/env python3
# ----------------------------------------------------------------------
# settle_post.py  Bias settling figures from startup and bias_step
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from mestau.errors import MeasurementError  # noqa: E402
from mestau.settle import worst_settling  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402

CURRENTS = ("core", "replica", "tail", "reference")

# A current under a tenth of its slowest-corner value has not started.
FLOORS = {"core": 30e-6, "replica": 7e-6, "tail": 60e-6, "reference": 4e-6}


def judge(path, tolerance, start_of):
    data = read_wrdata(path, ("supply",) + CURRENTS)
    time, supply = data["time"], data["supply"]
    start = start_of(time, supply)
    waveforms = {name: data[name] for name in CURRENTS}
    name, result, results = worst_settling(time, waveforms, tolerance, start, FLOORS)
    for key, value in results.items():
        state = "settled" if value.settled else "never reached its operating point"
        print(f"# {os.path.basename(path)} {key}: {value.time * 1e9:.2f} ns, "
              f"final {value.final * 1e6:.1f} uA, {state}")
    return name, result


def ramp_end(time, supply):
    """Time at which the supply first reaches 90% of its final value."""
    above = supply >= 0.9 * supply[-1]
    if not above.any():
        raise MeasurementError("the supply never reaches 90% of its final value")
    return float(time[above.argmax()])


def step_time(time, supply):
    """Time at which the supply first moves 25 mV above its start."""
    moved = supply >= supply[0] + 0.025
    if not moved.any():
        raise MeasurementError("no supply step found")
    return float(time[moved.argmax()])


def main(mode):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if mode == "startup":
        worst = max((judge(os.path.join(folder, name), 0.02, ramp_end)
                     for name in ("startup_fast.txt", "startup_slow.txt", "startup_zero.txt")),
                    key=lambda pair: (not pair[1].settled, pair[1].time))
        if not worst[1].settled:
            print(f"# {worst[0]} did not start; the figure is the rest of the run, a lower bound")
        print(f"time_ns = {worst[1].time * 1e9:.3f}")
    elif mode == "bias_step":
        name, result = judge(os.path.join(folder, "bias_step.txt"), 0.01, step_time)
        if not result.settled:
            print(f"# {name} lost its operating point; the figure is the rest of the run")
        print(f"settle_ns = {result.time * 1e9:.3f}")
    else:
        raise SystemExit(f"unknown mode {mode!r}, expected startup or bias_step")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: settle_post.py startup|bias_step")
    try:
        main(sys.argv[1])
    except MeasurementError as error:
        raise SystemExit(f"settle_post: {error}")
