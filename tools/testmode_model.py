#!/usr/bin/env python3
# ----------------------------------------------------------------------
# testmode_model.py  Counter words and trim search on the chip model
# ----------------------------------------------------------------------
# The model's parameters and netlists are made in one child process a
# corner, which imports only the model script, because that script puts
# its own package folder on the path. The gates then run through d_cosim
# and the search takes only the counter words, as a tester would.

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "testmode-model"

CORNERS   = ("tt", "slow", "fast")
CODES     = tuple(range(8))
STATES    = (0, 1, 2, 3)
REFERENCE = 3              # trim code of the first count
F0        = 2e9
STEP      = 25e-12
WORKERS   = 3             # default; --workers for a quiet machine


# ----------------------------------------------------------------------
# Model netlists, in a child process
# ----------------------------------------------------------------------

def load_model(path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("model", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_netlists(model_path, folder):
    """Fit, compile and write one netlist a code and state into folder (child process)."""
    model = load_model(model_path)
    parameters = model.fit_parameters()
    osdi = model.compile_model(folder / "osdi")
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, default=str) + "\n")
    (folder / "control.sp").write_text(model.osdi_line(osdi) + "\n")
    for code in CODES:
        for state in STATES:
            text = model.model_netlist(parameters, osdi, code, state)
            (folder / f"model_code{code}_state{state}.sp").write_text(text.rstrip("\n") + "\n")


def prepare_corner(model_path, corner):
    """Environment of the corner, then the child that writes its netlists."""
    sys.path.insert(0, str(ROOT / "tools"))
    from runspice import command_environment

    folder = BUILD / corner
    environment = os.environ | command_environment(folder / "setup", corner)
    command = [sys.executable, str(Path(__file__).resolve()), "--netlists", str(folder),
               "--model", str(model_path)]
    result = subprocess.run(command, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "setup.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-1:] or ["no output"]
        return f"model setup failed ({tail[0]}), see {folder / 'setup.log'}"
    return None


# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------

def gate(corner, code, state):
    """One full gate; returns (word or None, CPU seconds, failure or None)."""
    sys.path.insert(0, str(ROOT / "tools"))
    from cosim_gate import run_gate
    from mestau.errors import MeasurementError

    folder = BUILD / corner
    netlist = (folder / f"model_code{code}_state{state}.sp").read_text().splitlines()
    control = (folder / "control.sp").read_text().splitlines()
    title = f"counter gate on the model at {corner}, code {code}, state {state}"
    try:
        result = run_gate(folder / f"code{code}_state{state}", netlist, title, control)
    except (MeasurementError, OSError) as error:
        return None, 0.0, str(error)
    if result.word == 0:
        return None, result.seconds, "word 0, no ring counted"
    return result.word, result.seconds, None


def decode(corner, code, state):
    """The word of a finished gate from its run folder, checked as run_gate checks it."""
    sys.path.insert(0, str(ROOT / "tools"))
    from cosim_gate import check_gate
    from mestau.errors import MeasurementError

    folder = BUILD / corner / f"code{code}_state{state}"
    try:
        word = check_gate(folder, (folder / "run.log").read_text())
    except (MeasurementError, OSError) as error:
        return None, None, str(error)
    if word == 0:
        return None, None, "word 0, no ring counted"
    return word, None, None


def simulate(model_path, corners, workers=WORKERS):
    """Setups, then every gate, on `workers` processes."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        setups = {corner: pool.submit(prepare_corner, model_path, corner) for corner in corners}
        setup_failures = {corner: future.result() for corner, future in setups.items()}
        runs = {(corner, code, state): pool.submit(gate, corner, code, state)
                for corner in corners if setup_failures[corner] is None
                for code in CODES for state in STATES}
        results = {key: future.result() for key, future in runs.items()}
    return results, setup_failures


# ----------------------------------------------------------------------
# Test procedure on the words
# ----------------------------------------------------------------------

def conditions_of(corner):
    sys.path.insert(0, str(ROOT / "tools"))
    from runspice import corner_of

    point = corner_of(corner)
    return {"vdd": float(point["vdd"]), "temp": float(point["temp"])}


def load_law():
    from mestau.ring import read_ring_law

    return read_ring_law(ROOT / "benches" / "ring_law.toml")


def search(words, law, conditions=None):
    """Chosen code and fitted steps from the words, by the search that benches/trimmed.py runs.

    conditions holds the corner's supply and temperature, which the law
    of the loop's constant phase may read. Returns (code or None,
    {code: fitted step}, failures).
    """
    from mestau.cosim import ring_from_word
    from mestau.errors import MeasurementError
    from mestau.ring import search_trim

    def count(code):
        missing = [state for state in STATES if words.get((code, state)) is None]
        if missing:
            raise MeasurementError(f"code {code}: no word in state(s) {missing}")
        return [ring_from_word(words[(code, state)]) for state in STATES]

    try:
        result = search_trim(count, law, STATES, REFERENCE, F0, STEP, conditions)
    except MeasurementError as error:
        return None, {}, [f"search failed: {error}"]
    return result.code, {code: step for code, (_, step) in result.fitted.items()}, []


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def corner_table(corner, words, code, fitted, failures, seconds):
    lines = [f"### {corner}", "",
             "| Code | State 0 | State 1 | State 2 | State 3 | Fitted step (ps) |",
             "|---|---|---|---|---|---|"]
    for row in CODES:
        cells = [str(words[(row, state)]) if words.get((row, state)) is not None else "no word"
                 for state in STATES]
        step = f"{fitted[row] * 1e12:.3f}" if row in fitted else ""
        lines.append(f"| {row} | " + " | ".join(cells) + f" | {step} |")
    lines.append("")
    if code is None:
        lines.append("No code chosen.")
    else:
        lines.append(f"Chosen code {code}, fitted step {fitted[code] * 1e12:.3f} ps.")
    if seconds is not None:
        lines.append(f"Gate runs took {seconds / 60:.1f} CPU minutes.")
    lines.append("")
    if failures:
        lines.append("Failures:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("No failures.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="counter words and trim search on the chip model")
    parser.add_argument("--model", type=Path, default=ROOT / "benches" / "model.py")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--decode", action="store_true",
                        help="decode the run folders of the last run again, without simulating")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"processes, one ngspice run each (default {WORKERS})")
    parser.add_argument("--netlists", type=Path, help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    if arguments.netlists:
        write_netlists(arguments.model.resolve(), arguments.netlists)
        return
    if not arguments.model.is_file():
        raise SystemExit(f"testmode_model: no model script {arguments.model}")

    sys.path.insert(0, str(ROOT / "python"))
    corners = arguments.corner or list(CORNERS)
    start = time.monotonic()
    law = load_law()

    if arguments.decode:
        setup_failures = {corner: None for corner in corners}
        results = {(corner, code, state): decode(corner, code, state)
                   for corner in corners for code in CODES for state in STATES}
    else:
        if arguments.workers < 1:
            raise SystemExit(f"testmode_model: --workers {arguments.workers}, at least 1 needed")
        results, setup_failures = simulate(arguments.model.resolve(), corners, arguments.workers)

    tables = []
    failed = False
    for corner in corners:
        if setup_failures[corner]:
            tables.append(f"### {corner}\n\n{setup_failures[corner]}\n")
            failed = True
            continue
        words = {(code, state): results[(corner, code, state)][0]
                 for code in CODES for state in STATES}
        failures = [f"code {code} state {state}: {results[(corner, code, state)][2]}"
                    for code in CODES for state in STATES if results[(corner, code, state)][2]]
        code, fitted, search_failures = search(words, law, conditions_of(corner))
        seconds = None if arguments.decode else sum(
            results[(corner, row, state)][1] for row in CODES for state in STATES)
        tables.append(corner_table(corner, words, code, fitted, failures + search_failures, seconds))
        failed = failed or bool(failures or search_failures) or code is None

    if arguments.decode:
        summary = "Decoded again from the run folders, nothing simulated.\n"
    else:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
        summary = (f"Whole target: {cpu / 60:.1f} CPU minutes, {(time.monotonic() - start) / 60:.1f} "
                   f"minutes of wall time on {arguments.workers} processes.\n")
    report = "\n".join(tables) + "\n" + summary
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ("table-decoded.md" if arguments.decode else "table.md")).write_text(report)
    print(report, end="")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
