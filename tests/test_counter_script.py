# ----------------------------------------------------------------------
# test_counter_script.py  Parsing and failure paths of counter.py
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "counter.py"
spec = importlib.util.spec_from_file_location("counter", SCRIPT)
counter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter)

GOOD_LOG = """\
pass 2.0 GHz: word 1280, accepted 1280 to 1280
pass 5.0 GHz: word 3200, accepted 3200 to 3200
failures = 0
logic/tb/ttd_counter_tb.sv:248: $finish called at 139530000 (1ps)
"""

FAILED_LOG = """\
FAIL at 32.300 us: 5.0 GHz: word 3197, accepted 3200 to 3200
FAIL at 85.850 us: 5.0 GHz, back-to-back: word 3197, accepted 3200 to 3200
failures = 2
"""


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

def test_good_log():
    assert counter.summary_line(GOOD_LOG, "failures") == "failures = 0"


def test_failures_pass_through_unchanged():
    assert counter.summary_line(FAILED_LOG, "failures") == "failures = 2"


def test_reset_figure():
    log = "output checks: 3145\nunknown_outputs = 3\n"
    assert counter.summary_line(log, "unknown_outputs") == "unknown_outputs = 3"


@pytest.mark.parametrize("log", [
    "pass 2.0 GHz: word 1280, accepted 1280 to 1280\n",
    "",
    "failures: 0\n",
    "unknown_outputs = 0\n",
])
def test_missing_summary_fails(log):
    with pytest.raises(counter.BenchError):
        counter.summary_line(log, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_unparsable_summary_fails(line):
    with pytest.raises(counter.BenchError):
        counter.summary_line(f"pass\n{line}\n", "failures")


def test_two_summaries_fail():
    with pytest.raises(counter.BenchError):
        counter.summary_line("failures = 0\nfailures = 1\n", "failures")


# ----------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------

def write_bench(folder, body):
    path = folder / "probe_tb.sv"
    path.write_text("`timescale 1ns / 1ps\nmodule probe_tb;\n" + body + "\nendmodule\n")
    return path


def test_run_reports_figure(tmp_path):
    source = write_bench(tmp_path, 'initial begin $display("failures = 4"); $finish; end')
    line, _ = counter.run_bench([source], "probe_tb", "failures", tmp_path)
    assert line == "failures = 4"


def test_compile_error_fails(tmp_path):
    source = write_bench(tmp_path, "initial begin undeclared = ; end")
    with pytest.raises(counter.BenchError, match="iverilog"):
        counter.run_bench([source], "probe_tb", "failures", tmp_path)


def test_run_without_summary_fails(tmp_path):
    source = write_bench(tmp_path, 'initial begin $display("PRECONDITION"); $finish; end')
    with pytest.raises(counter.BenchError):
        counter.run_bench([source], "probe_tb", "failures", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(counter.BenchError):
        counter.run_bench([tmp_path / "absent.sv"], "probe_tb", "failures", tmp_path)


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    broken = write_bench(tmp_path, "initial begin undeclared = ; end")
    monkeypatch.setattr(counter, "DESIGN", [broken])
    assert counter.main(["counter.py", "bench"]) == 1
    assert capsys.readouterr().out == ""
    assert counter.main(["counter.py", "frequency"]) == 2
