#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trimmed.py  Test-mode trim on transistors, then S21 at the chosen code
# ----------------------------------------------------------------------
# Each ring run holds four copies of the whole circuit in test mode, one
# a state, at one trim code. The fit and the code search use only what a
# tester would have: the four ring frequencies and the tables in
# ring_law.toml. S21 is then taken at the chosen code.
#
# The pins are held at DC levels from the operating point on, because
# the test-mode bias line takes about 20 ns to charge after test rises,
# far longer than a ring run. The ring is counted at the ring buffer,
# which feeds the divider, because under mismatch the chip output
# carries a DC offset larger than its ring swing. A 1 Tohm shunt on
# every node helps the test-mode operating point converge; three of the
# eight mismatch samples still fail it.

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mestau.delay import gain_spread, group_delay, rms_delay_error, steps  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.ring import (choose_code, cycles_per_period, cell_delay, fit_ring,  # noqa: E402
                         ring_frequency)
from mestau.spicedata import read_wrdata  # noqa: E402

STATES      = (0, 1, 2, 3)
REFERENCE   = 3            # trim code of the first count
F0          = 2e9
STEP        = 25e-12
RING_STOP   = 4e-9         # ring transient length, four periods after start-up at slow
RING_SKIP   = 2            # start-up crossings dropped
RING_STEP   = 4e-12        # largest time step of a ring run
DIVIDE_STOP = 48e-9        # divider check, three divided periods at 1.4 GHz
DIVIDE_SKIP = 0            # periods run from edge to edge, so none is partial
DIVISION    = 16
GATE        = 1024 / 100e6   # counter gate, 1024 cycles of the 100 MHz clock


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
        body,
        ".option method=gear reltol=1e-4 rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def ring_deck(code, states, stop):
    # a 20 ps kick on the source starts every ring at once
    lines = ["Vsrc emf 0 pwl(0 0 10p 50m 30p 50m 40p 0)"]
    for state in states:
        lines.append(f"X{state} emf {state_pins(state)} {pins(code)} hi o{state}p o{state}n "
                     f"d{state} vdd 0 tb_mestau")
        lines.append(f"B{state} y{state} 0 v=v(x{state}.xdut.ringp)-v(x{state}.xdut.ringn)")
    saves = " ".join(f"y{state} d{state}" for state in states)
    control = f"save {saves}\ntran {RING_STEP:g} {stop:g} 0 {RING_STEP:g}\nwrdata ring.txt {saves}"
    return deck(f"ring at trim code {code}", "\n".join(lines), control)


def ac_deck(code):
    lines = ["Vsrc emf 0 dc 0 ac 1"]
    for state in STATES:
        lines.append(f"X{state} emf {state_pins(state)} {pins(code)} 0 o{state}p o{state}n "
                     f"d{state} vdd 0 tb_mestau")
    control = "op\nac lin 141 0.5g 4.5g\n" + "\n".join(
        f"let s{state} = 2*(v(o{state}p)-v(o{state}n))" for state in STATES
    ) + "\nwrdata s21.txt " + " ".join(f"s{state}" for state in STATES)
    return deck(f"S21 at trim code {code}", "\n".join(lines), control)


def run(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.MULTILINE):
        raise MeasurementError(f"ngspice failed in {folder}")
    return folder


# ----------------------------------------------------------------------
# Steps of the procedure
# ----------------------------------------------------------------------

def count_rings(code):
    folder = run(f"ring_code{code}", ring_deck(code, STATES, RING_STOP))
    names = [f"y{state}" for state in STATES]
    data = read_wrdata(folder / "ring.txt", names)
    return [ring_frequency(data["time"], data[name], RING_SKIP) for name in names]


def fit_step(law, frequencies):
    fit = fit_ring(frequencies, STATES, law["cell_ratios"], law["fixed_poles"],
                   fixed_offset=law["fixed_offset"])
    return fit, cell_delay(F0, fit.scale, law["cell_ratios"])


def check_divider():
    """Every full divided period at the fastest and slowest rings spans 16 ring cycles."""
    cases = ((0, 0), (7, 3))
    lines = ["Vsrc emf 0 pwl(0 0 10p 50m 30p 50m 40p 0)"]
    for code, state in cases:
        lines.append(f"X{code}{state} emf {state_pins(state)} {pins(code)} hi o{code}p o{code}n "
                     f"d{code} vdd 0 tb_mestau")
        lines.append(f"B{code} y{code} 0 v=v(x{code}{state}.xdut.ringp)-v(x{code}{state}.xdut.ringn)")
    saves = " ".join(f"y{code} d{code}" for code, _ in cases)
    control = f"save {saves}\ntran 5p {DIVIDE_STOP:g} 0 5p\nwrdata divide.txt {saves}"
    folder = run("divider", deck("divider at the ring extremes", "\n".join(lines), control))
    names = [f"y{code}" for code, _ in cases] + [f"d{code}" for code, _ in cases]
    data = read_wrdata(folder / "divide.txt", names)
    for code, state in cases:
        counts = cycles_per_period(data["time"], data[f"y{code}"], data[f"d{code}"])[DIVIDE_SKIP:]
        print(f"# divider, code {code} state {state}: ring cycles per divided period {counts.tolist()}")
        if len(counts) < 3 or np.any(counts != DIVISION):
            raise MeasurementError(
                f"divider at code {code}, state {state} does not divide by {DIVISION}: {counts.tolist()}")


def s21(code):
    folder = run(f"ac_code{code}", ac_deck(code))
    names = [f"s{state}" for state in STATES]
    data = read_wrdata(folder / "s21.txt", names)
    return data["frequency"], np.array([data[name] for name in names])


def testmode(code):
    """Rings of all four states at one code, each with its divided output."""
    folder = run(f"testmode_code{code}", ring_deck(code, STATES, DIVIDE_STOP))
    names = [f"y{state}" for state in STATES] + [f"d{state}" for state in STATES]
    data = read_wrdata(folder / "ring.txt", names)
    for state in STATES:
        frequency = ring_frequency(data["time"], data[f"y{state}"], RING_SKIP)
        counts = cycles_per_period(data["time"], data[f"y{state}"], data[f"d{state}"])[DIVIDE_SKIP:]
        word = int(frequency / DIVISION * GATE)
        print(f"state {state}: ring {frequency / 1e9:.4f} GHz, divided {frequency / DIVISION / 1e6:.2f} MHz, "
              f"ring cycles per divided period {counts.tolist()}, expected counter word {word}")


def main():
    with open(ROOT / "benches" / "ring_law.toml", "rb") as handle:
        law = tomllib.load(handle)
    ratios = {int(code): ratio for code, ratio in law["code_ratios"].items()}

    # count at code 3, fit, pick a code
    counted = {REFERENCE: count_rings(REFERENCE)}
    fit, _ = fit_step(law, counted[REFERENCE])
    choice = choose_code(fit.scale, ratios, F0, STEP, law["cell_ratios"], REFERENCE)

    # count again around the pick and keep the nearest
    fitted = {}
    for code in (choice.code - 1, choice.code, choice.code + 1):
        if code not in ratios:
            continue
        if code not in counted:
            counted[code] = count_rings(code)
        fitted[code] = fit_step(law, counted[code])
    code = min(fitted, key=lambda key: (abs(fitted[key][1] - STEP), key))
    fit, fitted_step = fitted[code]

    # The divider check runs at each corner. The mismatch samples leave it
    # out to hold the CPU budget, so the divider is not checked under mismatch.
    if not os.environ.get("SIGNOFF_SEED"):
        check_divider()

    # S21 at the chosen code
    freq, response = s21(code)
    delay = group_delay(freq, response)
    at_f0 = np.array([np.interp(F0, freq, row) for row in delay])
    step_list = steps(at_f0)
    rms, rms_frequency = rms_delay_error(freq, delay, STEP, 1e9, 3e9)
    rms_4g, _ = rms_delay_error(freq, delay, STEP, 1e9, 4e9)
    spread, spread_frequency = gain_spread(freq, response, 1e9, 3e9)
    s21_step = (at_f0[-1] - at_f0[0]) / 3

    for key in sorted(counted):
        print(f"# code {key} ring GHz: " + " ".join(f"{f / 1e9:.4f}" for f in counted[key]))
    for key in sorted(fitted):
        print(f"# code {key} fitted step {fitted[key][1] * 1e12:.3f} ps")
    print(f"chosen_code = {code}")
    for index, value in enumerate(step_list, start=1):
        print(f"step{index}_ps = {value * 1e12:.3f}")
    for state, frequency in zip(STATES, counted[code]):
        print(f"ring{state}_ghz = {frequency / 1e9:.4f}")
    print(f"fit_t0_ps = {fit.t0 * 1e12:.3f}")
    print(f"fit_residual_ps = {fit.residual * 1e12:.4f}")
    print(f"fit_step_ps = {fitted_step * 1e12:.3f}")
    print(f"s21_step_ps = {s21_step * 1e12:.3f}")
    print(f"# worst RMS at {rms_frequency / 1e9:.3f} GHz, worst spread at {spread_frequency / 1e9:.3f} GHz")
    print(f"step_error_ps = {max(abs(value - STEP) for value in step_list) * 1e12:.3f}")
    print(f"rms_error_ps = {rms * 1e12:.3f}")
    print(f"rms_error_4g_ps = {rms_4g * 1e12:.3f}")
    print(f"gain_spread_db = {spread:.3f}")
    print(f"fit_error_ps = {abs(fitted_step - s21_step) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--testmode":
            testmode(int(sys.argv[2]))
        elif len(sys.argv) == 1:
            main()
        else:
            raise SystemExit("usage: trimmed.py [--testmode CODE]")
    except (MeasurementError, KeyError, OSError) as error:
        raise SystemExit(f"trimmed: {error}")
