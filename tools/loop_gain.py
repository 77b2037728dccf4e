#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop_gain.py  Open test loop of the whole chip, gain at the ring
# ----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from mestau.spicedata import read_wrdata  # noqa: E402
from runspice import command_environment  # noqa: E402
import trimmed  # noqa: E402

STATES = (0, 1, 2, 3)
BREAK_INDUCTANCE  = 1.0     # H, open above a few kHz
BREAK_CAPACITANCE = 1.0     # F


def open_loop(source):
    """ttd_loop with its injector gates on break nodes.

    The gates take the drive stage's DC through an inductor, so the
    operating point is that of the closed ring's balance, and an AC
    source through a capacitor. The injector's own gate load is put back
    on the drive nodes by a copy of its pair that carries no current.
    """
    text = source.read_text()
    pair = re.search(r"^XM72\s+tapp\s+drivep\s+tail_injector\s+vss\s+sg13_lv_nmos\s+(w=\S+ l=\S+ ng=\S+)",
                     text, flags=re.MULTILINE)
    if not pair:
        raise SystemExit("loop_gain: injector pair not found in ttd_loop.sp")
    text = re.sub(r"^(XM72\s+tapp\s+)drivep", r"\1injp", text, flags=re.MULTILINE)
    text = re.sub(r"^(XM73\s+tapn\s+)driven", r"\1injn", text, flags=re.MULTILINE)
    extra = "\n".join([
        f"Lbreakp drivep injp {BREAK_INDUCTANCE}",
        f"Lbreakn driven injn {BREAK_INDUCTANCE}",
        f"Cbreakp injp acp {BREAK_CAPACITANCE}",
        f"Cbreakn injn acn {BREAK_CAPACITANCE}",
        "Vbreakp acp 0 dc 0 ac 0.5",
        "Vbreakn acn 0 dc 0 ac -0.5",
        f"XMcopyp tail_copy drivep tail_copy vss sg13_lv_nmos {pair.group(1)}",
        f"XMcopyn tail_copy driven tail_copy vss sg13_lv_nmos {pair.group(1)}",
        "Rcopy tail_copy vss 1k",
    ])
    if text.count("injp") != 1 or text.count("injn") != 1:
        raise SystemExit("loop_gain: injector gates not found in ttd_loop.sp")
    return text.replace(".ends ttd_loop", extra + "\n.ends ttd_loop")


def deck(code, states, source):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f"* open test loop at code {code}", f".include {header}", f".include {netlist}",
             open_loop(source),
             f".include {ROOT / 'benches' / 'fixture.sp'}",
             f".include {ROOT / 'circuit' / 'mestau.sp'}",
             "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vtest test 0 {vdd}", "Vsrc emf 0 0"]
    lets = []
    for state in states:
        name = f"{code}{state}"
        lines.append(f"X{name} emf {trimmed.state_pins(state)} {trimmed.pins(code)} test "
                     f"o{name}p o{name}n d{name} vdd 0 tb_mestau")
        loop = f"x{name}.xdut.xloop"
        lets.append(f"let h{state} = (v({loop}.drivep)-v({loop}.driven))/(v({loop}.injp)-v({loop}.injn))")
    names = " ".join(f"h{state}" for state in states)
    # The 1 H breaks hold the transient fallback of the operating point for
    # hours, so it is cut to 10 ns and a run that needs it is refused.
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "optran 1 1 1 1n 10n 0", "op",
              "ac lin 241 1e9 5.8e9", *lets, f"wrdata loop.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Open-loop gain of the test ring")
    parser.add_argument("corner")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--loop", type=Path, default=ROOT / "circuit" / "ttd_loop.sp")
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    folder = (arguments.folder or ROOT / "build" / "loop_gain" / f"{arguments.corner}-code{arguments.code}").resolve()
    os.environ.update(command_environment(folder, arguments.corner))
    (folder / "run.sp").write_text(deck(arguments.code, STATES, arguments.loop.resolve()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode or re.search(r"^\s*Error", result.stdout, re.MULTILINE):
        raise SystemExit(f"loop_gain: ngspice failed in {folder}")
    if re.search(r"Transient op started", result.stdout):
        raise SystemExit(f"loop_gain: no operating point but by the transient fallback in {folder}")
    data = read_wrdata(folder / "loop.txt", [f"h{state}" for state in STATES])
    freq = data["frequency"]
    for state in STATES:
        h = data[f"h{state}"]
        phase = np.unwrap(np.angle(h))
        # ring where the loop, inverting at DC, has turned through pi more
        turn = phase - phase[0]
        index = np.nonzero(np.abs(turn) >= np.pi)[0]
        if not index.size:
            print(f"state {state}: phase turns only {abs(turn[-1]):.2f} rad by {freq[-1] / 1e9:.2f} GHz")
            continue
        k = index[0]
        fr = np.interp(np.pi, np.abs(turn[k - 1:k + 1]), freq[k - 1:k + 1])
        gain = np.interp(fr, freq, np.abs(h))
        delay = -np.gradient(phase, 2 * np.pi * freq)
        print(f"state {state}: ring {fr / 1e9:.3f} GHz, loop gain {gain:.3f} "
              f"({20 * np.log10(gain):.2f} dB), group delay {np.interp(fr, freq, delay) * 1e12:.1f} ps, "
              f"gain at 2 GHz {np.interp(2e9, freq, np.abs(h)):.3f}")


if __name__ == "__main__":
    main()
