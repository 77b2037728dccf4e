#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trimmed.py  Test-mode trim on transistors, then S21 at the chosen code
# ----------------------------------------------------------------------
# Each ring run and each S21 run holds one copy of the whole circuit, in
# one state at one trim code. The kit's mismatch models draw every device
# instance anew, in the order of the instances, so four copies in one
# deck would be four dice, and a sample's states would come from
# different parts. One copy a run is the same die in every run of a
# sample. The fit and the code search use only what a tester would have:
# the four ring frequencies, the supply and temperature, and the tables
# in ring_law.toml. S21 is then taken at the chosen code.
#
# Every ring run starts from the operating point with test low, where no
# loop or divider current flows, and test then rises through the pin's
# own 1 kohm source. The closed ring has only an unstable balance point,
# which no operating point solver should be asked to find. The ring is
# counted at the ring buffer, which feeds the divider, because under
# mismatch the chip output carries a DC offset larger than its ring swing.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mestau.delay import gain_spread, group_delay, rms_delay_error, steps  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.ring import (cycles_per_period, read_ring_law, ring_frequency,  # noqa: E402
                         search_trim, steady_start)
from mestau.spicedata import read_wrdata  # noqa: E402

STATES      = (0, 1, 2, 3)
REFERENCE   = 3            # trim code of the first count
F0          = 2e9
STEP        = 25e-12
TEST_RISE   = 100e-12      # test pin edge, after the operating point
RING_START  = 2e-9         # local bias settled
RING_WINDOW = 0.5e-9       # slice for the ring's swing, a period at 2 GHz
RING_STOP   = 8e-9         # ring transient length, every ring steady by 5 ns after test rises
RING_SKIP   = 1            # crossings after the steady start dropped
RING_STEP   = 4e-12        # largest time step of a ring run
DIVIDE_STOP = 46e-9        # divider check, five divided periods at 2 GHz after 5.15 ns
DIVIDE_SKIP = 1            # first divided period, while the later stages start
DIVISION    = 16
GATE        = 1024 / 100e6   # counter gate, 1024 cycles of the 100 MHz clock
EXTREMES    = ((0, 0), (7, 3))   # fastest and slowest ring, (code, state)

# last line of every .control section, for tools/bench_times.py
CPU_REPORT  = f"shell python3 {ROOT / 'tools' / 'spice_cpu.py'}"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def pins(code):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return " ".join("hi" if bit else "0" for bit in bits)


def state_pins(state):
    return f"{'hi' if state & 1 else '0'} {'hi' if state & 2 else '0'}"


def deck(title, body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        f".include {ROOT / 'circuit' / 'mestau.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vhi hi  0 {vdd}",
        f"Vtest test 0 pwl(0 0 {TEST_RISE:g} 0 {TEST_RISE + 50e-12:g} {{vdd}})",
        body,
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        CPU_REPORT,
        ".endc",
        ".end",
    ]) + "\n"


def ring_deck(cases, stop, step=RING_STEP):
    """One circuit for each (code, state) in cases, test rising after the operating point."""
    lines = ["Vsrc emf 0 0"]
    saves = []
    for code, state in cases:
        name = f"{code}{state}"
        lines.append(f"X{name} emf {state_pins(state)} {pins(code)} test o{name}p o{name}n "
                     f"d{name} vdd 0 tb_mestau")
        lines.append(f"B{name} y{name} 0 v=v(x{name}.xdut.ringp)-v(x{name}.xdut.ringn)")
        saves += [f"y{name}", f"d{name}"]
    saves = " ".join(saves)
    control = f"save {saves}\ntran {step:g} {stop:g} 0 {step:g}\nwrdata ring.txt {saves}"
    title = ", ".join(f"code {code} state {state}" for code, state in cases)
    return deck(f"rings at {title}", "\n".join(lines), control)


def settled(time, ring, *others):
    """The part of a ring record from where the ring keeps its final swing.

    A ring still growing runs nearer its small-signal frequency, and a
    ring can take up to 5 ns after test rises to grow, so the start is
    found for each ring and not fixed.
    """
    keep = time >= steady_start(time, ring, RING_START, RING_WINDOW)
    return (time[keep], ring[keep]) + tuple(values[keep] for values in others)


def ac_deck(code, state):
    lines = ["Vsrc emf 0 dc 0 ac 1",
             f"X{state} emf {state_pins(state)} {pins(code)} 0 o{state}p o{state}n "
             f"d{state} vdd 0 tb_mestau"]
    control = (f"op\nac lin 141 0.5g 4.5g\nlet s{state} = 2*(v(o{state}p)-v(o{state}n))\n"
               f"wrdata s21.txt s{state}")
    return deck(f"S21 at trim code {code}, state {state}", "\n".join(lines), control)


def conditions():
    """Supply and temperature of the run, which a tester sets and so may read, from the model header."""
    path = os.environ["SIGNOFF_HEADER"]
    text = Path(path).read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not vdd or not temp:
        raise MeasurementError(f"{path}: no .param vdd or no .temp line")
    return {"vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


def run(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.MULTILINE):
        raise MeasurementError(f"ngspice failed in {folder}")

    # A ring started from a transient operating point may start from an
    # unsettled node, so its figures are not taken.
    if re.search(r"Transient op started", result.stdout):
        raise MeasurementError(f"operating point only by the transient fallback in {folder}")
    return folder


# ----------------------------------------------------------------------
# Steps of the procedure
# ----------------------------------------------------------------------

def ring_record(code, state, stop, step=RING_STEP, prefix="ring"):
    """Ring and divided output of one state at one code, from a run of its own."""
    folder = run(f"{prefix}_code{code}_state{state}", ring_deck([(code, state)], stop, step))
    return read_wrdata(folder / "ring.txt", [f"y{code}{state}", f"d{code}{state}"])


def count_rings(code):
    frequencies = []
    for state in STATES:
        data = ring_record(code, state, RING_STOP)
        frequencies.append(ring_frequency(*settled(data["time"], data[f"y{code}{state}"]), RING_SKIP))
    return frequencies


def check_extremes():
    """Fastest and slowest rings of the window, and divided periods that are not 16 rings.

    A divider that misses is counted, not raised, so the rows that do not
    depend on it still get their figures. Fewer than three divided periods
    count as misses too. The run is long enough for a ring at the
    window's 2 GHz floor (8 ns a divided period) that keeps its swing
    from 5.15 ns: up to one period before the first divided edge, the
    skipped period and three counted ones.
    """
    frequencies, misses = [], 0
    for code, state in EXTREMES:
        data = ring_record(code, state, DIVIDE_STOP, 5e-12, "extremes")

        # A ring that never starts gives no frequency, and its divider
        # counts as three missed periods.
        try:
            time, ring, divided = settled(data["time"], data[f"y{code}{state}"], data[f"d{code}{state}"])
            frequencies.append(ring_frequency(time, ring, RING_SKIP))
        except MeasurementError as error:
            print(f"# code {code} state {state}: no ring, {error}")
            frequencies.append(None)
            misses += 3
            continue
        try:
            counts = cycles_per_period(time, ring, divided)[DIVIDE_SKIP:]
        except MeasurementError as error:
            print(f"# code {code} state {state}: no divided period, {error}")
            counts = np.array([], dtype=int)
        misses += int(np.count_nonzero(counts != DIVISION)) + max(0, 3 - len(counts))
        shown = counts.tolist() if len(counts) <= 12 else counts[:12].tolist() + ["..."]
        print(f"# code {code} state {state}: ring {frequencies[-1] / 1e9:.4f} GHz, "
              f"ring cycles per divided period {shown}")
    return frequencies, misses


def ac_name(code, state):
    return f"ac_code{code}_state{state}"


def read_s21(folders):
    """Frequency and S21 of every state, one run folder a state in state order."""
    frequency, response = None, []
    for state, folder in zip(STATES, folders, strict=True):
        data = read_wrdata(folder / "s21.txt", [f"s{state}"])
        if frequency is not None and not np.array_equal(frequency, data["frequency"]):
            raise MeasurementError(f"{folder}: S21 frequencies differ from state 0's")
        frequency = data["frequency"]
        response.append(data[f"s{state}"])
    return frequency, np.array(response)


def s21(code):
    """Frequency and S21 of every state at one code, each state from a run of its own."""
    return read_s21([run(ac_name(code, state), ac_deck(code, state)) for state in STATES])


def testmode(code):
    """Rings of all four states at one code, each with its divided output."""
    for state in STATES:
        data = ring_record(code, state, DIVIDE_STOP, prefix="testmode")
        time, ring, divided = settled(data["time"], data[f"y{code}{state}"], data[f"d{code}{state}"])
        frequency = ring_frequency(time, ring, RING_SKIP)
        counts = cycles_per_period(time, ring, divided)[DIVIDE_SKIP:]
        word = int(frequency / DIVISION * GATE)
        print(f"state {state}: ring {frequency / 1e9:.4f} GHz, divided {frequency / DIVISION / 1e6:.2f} MHz, "
              f"ring cycles per divided period {counts.tolist()}, expected counter word {word}")


def main(extremes=True):
    law = read_ring_law(ROOT / "benches" / "ring_law.toml")
    search = search_trim(count_rings, law, STATES, REFERENCE, F0, STEP, conditions())
    counted, fitted, code, fit, fitted_step = (search.counted, search.fitted, search.code,
                                               search.fit, search.step)

    # The window and divider check runs at each corner. The mismatch samples
    # leave it out to hold the CPU budget, so neither is checked under mismatch.
    if extremes and not os.environ.get("SIGNOFF_SEED"):
        extremes = check_extremes()
    else:
        extremes = None

    s21_step = s21_figures(code)

    for key in sorted(counted):
        print(f"# code {key} ring GHz: " + " ".join(f"{f / 1e9:.4f}" for f in counted[key]))
    for key in sorted(fitted):
        print(f"# code {key} fitted step {fitted[key][1] * 1e12:.3f} ps")
    if extremes:
        (fastest, slowest), misses = extremes
        if fastest is not None:
            print(f"ring_fastest_ghz = {fastest / 1e9:.4f}")
        if slowest is not None:
            print(f"ring_slowest_ghz = {slowest / 1e9:.4f}")
        print(f"divider_misses = {misses}")
    print(f"chosen_code = {code}")
    for state, frequency in zip(STATES, counted[code]):
        print(f"ring{state}_ghz = {frequency / 1e9:.4f}")
    print(f"fit_t0_ps = {fit.t0 * 1e12:.3f}")
    print(f"fit_residual_ps = {fit.residual * 1e12:.4f}")
    print(f"fit_step_ps = {fitted_step * 1e12:.3f}")
    print(f"fit_error_ps = {abs(fitted_step - s21_step) * 1e12:.3f}")


def s21_figures(code):
    """Print the chain's figures from S21 at one code, and return its mean step at 2 GHz."""
    freq, response = s21(code)
    delay = group_delay(freq, response)
    at_f0 = np.array([np.interp(F0, freq, row) for row in delay])
    step_list = steps(at_f0)
    rms, rms_frequency = rms_delay_error(freq, delay, STEP, 1e9, 3e9)
    rms_4g, _ = rms_delay_error(freq, delay, STEP, 1e9, 4e9)
    spread, spread_frequency = gain_spread(freq, response, 1e9, 3e9)
    s21_step = (at_f0[-1] - at_f0[0]) / 3

    for index, value in enumerate(step_list, start=1):
        print(f"step{index}_ps = {value * 1e12:.3f}")
    print(f"s21_step_ps = {s21_step * 1e12:.3f}")
    print(f"# worst RMS at {rms_frequency / 1e9:.3f} GHz, worst spread at {spread_frequency / 1e9:.3f} GHz")
    print(f"step_error_ps = {max(abs(value - STEP) for value in step_list) * 1e12:.3f}")
    print(f"rms_error_ps = {rms * 1e12:.3f}")
    print(f"rms_error_4g_ps = {rms_4g * 1e12:.3f}")
    print(f"gain_spread_db = {spread:.3f}")
    return s21_step


def held(code):
    """S21 figures at a code kept from a search made elsewhere, with no search here."""
    print(f"held_code = {code}")
    s21_figures(code)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--testmode":
            testmode(int(sys.argv[2]))
        elif len(sys.argv) == 3 and sys.argv[1] == "--held":
            held(int(sys.argv[2]))
        elif len(sys.argv) == 1:
            main()
        else:
            raise SystemExit("usage: trimmed.py [--testmode CODE | --held CODE]")
    except (MeasurementError, KeyError, OSError) as error:
        raise SystemExit(f"trimmed: {error}")
