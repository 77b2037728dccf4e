# ----------------------------------------------------------------------
# test_model_loop.py  Loop stages of the model bench
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from mestau.errors import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

PS = 1e-12


def test_stages_of_the_committed_loop():
    assert model.loop_stages() == ["limiter", *(f"gain{number}" for number in range(1, 10)), "drive"]


@pytest.mark.parametrize("text, message", [
    ("limiterp gain1p gain2p gain4p drivep", "not numbered from 1"),
    ("limiterp drivep", "not numbered from 1"),
    ("limiterp gain1p gain2p", "no node drivep"),
    ("gain1p drivep", "no node limiterp"),
])
def test_garbled_loop_is_refused(tmp_path, monkeypatch, text, message):
    loop = tmp_path / "ttd_loop.sp"
    loop.write_text(text + "\n")
    monkeypatch.setattr(model, "LOOP", loop)
    with pytest.raises(MeasurementError, match=message):
        model.loop_stages()


@pytest.mark.parametrize("factors, expected", [
    ([(140 * PS, 0.0, 90 * PS, 0.0), (0.0, 0.0, 20 * PS, 0.0)], 140 / 90),
    ([(90 * PS, 0.0, 140 * PS, 0.0), (0.0, 0.0, 20 * PS, 0.0)], 90 / 140),
    ([(0.0, 0.0, 0.0, 0.0), (0.0, 0.0, 20 * PS, 0.0)], 1.0),
])
def test_degeneration_is_zero_over_pole(factors, expected):
    assert model.degeneration(factors) == pytest.approx(expected, rel=1e-12)


def test_open_netlist_breaks_at_dc_only_when_asked():
    ac = model.open_netlist()
    dc = model.open_netlist(dc=True)
    assert "Lbreakp selp lsp 1k" in ac and "Vbreak " not in ac
    assert "Vbreak breakd vss dc 0" in dc and "Lbreak" not in dc
    assert "Xloop lsp lsn " in ac and "Xloop lsp lsn " in dc
