# ----------------------------------------------------------------------
# test_cosim_gate.py  Log checks of the d_cosim gate runs
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from mestau.errors import MeasurementError
from vcd_record import record

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "cosim_gate.py"
spec = importlib.util.spec_from_file_location("cosim_gate", SCRIPT)
cosim_gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim_gate)

CLEAN_LOG = """\
Circuit: * counter gate
No. of Data Rows : 2211658
Note: Simulation executed from .control section
"""


def reversal(time):
    return f"Error: time reversal ({time:.8g}->{time - 1.2e-12:.10g}) in Icarus Shim VPI!\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "counter.vcd").write_text(record(f"{1600:014b}"))
    return tmp_path


def test_clean_log(folder):
    assert cosim_gate.check_gate(folder, CLEAN_LOG) == 1600


def test_reversal_times():
    log = CLEAN_LOG + reversal(2.05054e-7) + reversal(1.0745056e-5)
    assert cosim_gate.reversals(log) == pytest.approx([2.05054e-7, 1.0745056e-5])


@pytest.mark.parametrize("time", [2.05054e-7, 1.0615056e-5, 1.0755055e-5])
def test_reversal_outside_the_gate_accepted(folder, time):
    assert cosim_gate.check_gate(folder, CLEAN_LOG + reversal(time)) == 1600


@pytest.mark.parametrize("time", [3e-7, 5e-6, 1.05e-5])
def test_reversal_inside_the_gate_refused(folder, time):
    with pytest.raises(MeasurementError, match="inside the gate"):
        cosim_gate.check_gate(folder, CLEAN_LOG + reversal(2.05e-7) + reversal(time))


@pytest.mark.parametrize("line, message", [
    ("Error: no data saved for Transient analysis; analysis not run\n", "ngspice error"),
    ("build/run/testmode.vvp: Unable to open input file.\n", "did not load"),
    ("Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n", "did not load"),
    ("Transient op started\n", "transient fallback"),
])
def test_bad_log_refused(folder, line, message):
    with pytest.raises(MeasurementError, match=message):
        cosim_gate.check_gate(folder, CLEAN_LOG + line)


def test_missing_record(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        cosim_gate.check_gate(tmp_path, CLEAN_LOG)
