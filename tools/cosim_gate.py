#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cosim_gate.py  Full counter gate through d_cosim on a ring netlist
# ----------------------------------------------------------------------
# The divider and counter run in Icarus inside ngspice through the
# d_cosim code model and its Icarus shim (simulation="ivlng"), set up as
# in the Icarus Verilog examples that come with ngspice. The shim's
# source shows that each port is one vector with its first node the MSB,
# that inputs start at 0, and that its time tick is the Verilog time
# precision, so the wrapper carries a timescale of 1 ns / 1 ps.

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mestau.cosim import decode_word, read_vcd, ring_from_word  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402

SOURCES = [ROOT / "model" / "ttd_testmode.sv", ROOT / "logic" / "ttd_counter.sv"]
TOP     = "ttd_testmode"

# Sequence
CLOCK_PERIOD    = 10e-9
RESET_RELEASE   = 100e-9
START_RISE      = 200e-9
START_FALL      = 250e-9
SEQUENCE_CYCLES = 4 + 4 + 1024 + 8 + 8 + 14    # clear, arm, gate, settle, reads, shift
STOP            = START_FALL + (SEQUENCE_CYCLES + 6) * CLOCK_PERIOD
GATE_WINDOW     = (START_FALL, START_FALL + (4 + 4 + 1024 + 2) * CLOCK_PERIOD)

# Analog steps and bridges
# The step limit reads a ring slow, roughly as the square of step times
# frequency. On the model ring at 2.98 GHz (tt, code 3, state 0) gear at
# 1 ps gives a word of 1910, the trapezoidal rule at 5 ps 2 less and
# gear at 5 ps 7 less, so the gates run trapezoidal.
RING_CEILING      = 5e9     # top of the ring window
POINTS_PER_PERIOD = 40
MAX_STEP          = 1 / (RING_CEILING * POINTS_PER_PERIOD)
BRIDGE_DELAY      = 2e-12
PIN_LEVEL         = 1.2
PIN_EDGE          = 100e-12
PIN_RESISTANCE    = 50
PIN_LOAD          = 10e-15

# Ring stand-in
STAND_IN_FREQUENCY  = 2.5e9
STAND_IN_AMPLITUDE  = 0.2
STAND_IN_RESISTANCE = 100
STAND_IN_LOAD       = 10e-15


class Gate(NamedTuple):
    word: int
    frequency: float     # ring frequency the word stands for, Hz
    seconds: float       # CPU time of the ngspice run, s
    folder: Path


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def pin(name, wave):
    return [
        f"V{name} {name}_source 0 {wave}",
        f"R{name} {name}_source {name}_pin {PIN_RESISTANCE}",
        f"C{name} {name}_pin 0 {PIN_LOAD:g}",
    ]


def gate_deck(title, netlist, vvp, control=()):
    """The ring netlist with the comparator, the cosimulated counter and its pins.

    control holds lines that must open the .control section, such as the
    pre_osdi line of a compiled model.
    """
    high, edge = PIN_LEVEL, PIN_EDGE
    half = CLOCK_PERIOD / 2 - edge
    lines = [f"* {title}", *netlist, ""]

    lines.append("* counter pins")
    lines += pin("counter_clk", f"pulse(0 {high} {CLOCK_PERIOD / 2:g} {edge:g} {edge:g} "
                                f"{half:g} {CLOCK_PERIOD:g})")
    lines += pin("counter_rst", f"pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + edge:g} {high})")
    lines += pin("counter_start", f"pwl(0 0 {START_RISE:g} 0 {START_RISE + edge:g} {high} "
                                  f"{START_FALL:g} {high} {START_FALL + edge:g} 0)")
    lines += [
        "Apins [counter_clk_pin counter_rst_pin counter_start_pin] "
        "[counter_clk counter_rst_n counter_start] pin_bridge",
        f".model pin_bridge adc_bridge in_low={high / 2:g} in_high={high / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        "",
        "* ring comparator, divider and counter",
        "Aring [%vd(ringp ringn)] [counter_ring] ring_comparator",
        f".model ring_comparator adc_bridge in_low=0 in_high=0 "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        "Acounter [counter_clk counter_rst_n counter_start counter_ring] "
        "[counter_sdo counter_frame counter_busy] counter_logic",
        f'.model counter_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] '
        f"delay={BRIDGE_DELAY:g}",
        "",
        ".option method=trap reltol=1e-4",
        ".control",
        *control,
        "set num_threads=1",
        "save counter_clk_pin",
        f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        "eprvcd counter_clk counter_sdo counter_frame counter_busy > counter.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def compile_counter(folder):
    """Compile the divider and counter with iverilog into the run folder."""
    vvp = folder / "testmode.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", TOP, *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        raise MeasurementError(f"iverilog failed in {folder}, see iverilog.log")
    return vvp


def reversals(log):
    """Times of the Icarus shim's time reversals in an ngspice log."""
    pattern = r"^\s*Error: time reversal \(([-+0-9.eE]+)->[-+0-9.eE]+\) in Icarus Shim VPI!"
    return [float(time) for time in re.findall(pattern, log, re.MULTILINE)]


def check_gate(folder, log):
    """The word of a finished run, refused on any ngspice error or a reversal inside the gate.

    The Icarus shim reports a time reversal when ngspice cuts a step back
    after the counter has run ahead, by about a picosecond in these runs,
    at clock edges where the counter drives an output. Outside the gate
    no ring edge is counted, so a reversal there is accepted.
    """
    inside = [time for time in reversals(log) if GATE_WINDOW[0] <= time <= GATE_WINDOW[1]]
    if inside:
        raise MeasurementError(f"time reversal inside the gate at {inside[0] * 1e9:.3f} ns in {folder}")
    rest = "\n".join(line for line in log.splitlines() if "in Icarus Shim VPI!" not in line)
    if re.search(r"^\s*Error", rest, re.MULTILINE):
        raise MeasurementError(f"ngspice error in {folder}")

    # A vvp file the shim cannot load leaves d_cosim without ports, which
    # ngspice reports only as a warning before it runs on.
    if re.search(r"Unable to open input file|mismatched XSPICE/co-simulator", log):
        raise MeasurementError(f"the counter did not load into d_cosim in {folder}")
    if re.search(r"Transient op started", log):
        raise MeasurementError(f"operating point only by the transient fallback in {folder}")

    record = read_vcd(folder / "counter.vcd", ["counter_clk", "counter_sdo", "counter_frame"])
    return decode_word(record["counter_clk"], record["counter_sdo"], record["counter_frame"])


def run_gate(folder, netlist, title, control=()):
    """One full gate on a netlist that drives ringp and ringn, decoded from sdo."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("counter.vcd", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    vvp = compile_counter(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(gate_deck(title, netlist, vvp, control))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} in {folder}")
    word = check_gate(folder, result.stdout)
    return Gate(word, ring_from_word(word), seconds, folder)


def stand_in_netlist(frequency=STAND_IN_FREQUENCY):
    """A differential sine behind a resistor a side, in place of the ring."""
    amplitude = STAND_IN_AMPLITUDE
    return [
        f"Vringp ringp_source 0 sin(0.9 {amplitude:g} {frequency:g})",
        f"Vringn ringn_source 0 sin(0.9 {-amplitude:g} {frequency:g})",
        f"Rringp ringp_source ringp {STAND_IN_RESISTANCE}",
        f"Rringn ringn_source ringn {STAND_IN_RESISTANCE}",
        f"Cringp ringp 0 {STAND_IN_LOAD:g}",
        f"Cringn ringn 0 {STAND_IN_LOAD:g}",
    ]


def main():
    parser = argparse.ArgumentParser(description="full counter gate on a sine stand-in for the ring")
    parser.add_argument("--frequency", type=float, default=STAND_IN_FREQUENCY, help="Hz")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "cosim" / "stand-in")
    arguments = parser.parse_args()

    title = f"counter gate on a {arguments.frequency / 1e9:g} GHz sine stand-in"
    try:
        gate = run_gate(arguments.folder, stand_in_netlist(arguments.frequency), title)
    except MeasurementError as error:
        raise SystemExit(f"cosim_gate: {error}")
    print(f"# run folder {gate.folder}")
    print(f"word = {gate.word}")
    print(f"ring_ghz = {gate.frequency / 1e9:.4f}")
    print(f"cpu_seconds = {gate.seconds:.1f}")


if __name__ == "__main__":
    main()
