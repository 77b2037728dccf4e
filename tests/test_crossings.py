# ----------------------------------------------------------------------
# test_crossings.py  Cell budgets and trimmed runs at the crossings
# ----------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

REFERENCE = {"gm_rl": 1.046, "gain_2g_db": 0.14, "delay_2g_ps": 24.02}
TRIMMED_OUTPUT = """# code 3 ring GHz: 3.0760 2.8529 2.6536 2.4828
ring_fastest_ghz = 3.1030
divider_misses = 0
chosen_code = 4
step1_ps = 24.100
step_error_ps = 1.179
rms_error_ps = 1.321
gain_spread_db = 0.651
fit_error_ps = 0.095
"""


# ----------------------------------------------------------------------
# Cell budgets
# ----------------------------------------------------------------------

def test_cell_within_budgets():
    figures = {"gm_rl": 1.046 * 1.029, "gain_2g_db": 0.14 - 0.24}
    assert crossings.cell_budget_misses(figures, REFERENCE) == []


@pytest.mark.parametrize("gm_rl, sign", [(1.046 * 1.04, "+4.0%"), (1.046 * 0.96, "-4.0%")])
def test_gm_rl_outside_budget_both_ways(gm_rl, sign):
    missed = crossings.cell_budget_misses({"gm_rl": gm_rl, "gain_2g_db": 0.14}, REFERENCE)
    assert len(missed) == 1 and missed[0].startswith("gm_rl") and sign in missed[0]


def test_gm_rl_budget_is_relative_not_absolute():
    # 0.03 absolute on 1.046 is 2.9%, inside; 0.884 at slow and hot is 15.5% low
    assert crossings.cell_budget_misses({"gm_rl": 1.076, "gain_2g_db": 0.14}, REFERENCE) == []
    missed = crossings.cell_budget_misses({"gm_rl": 0.884, "gain_2g_db": 0.14}, REFERENCE)
    assert "-15.5%" in missed[0]


@pytest.mark.parametrize("gain, sign", [(0.14 + 0.3, "+0.300"), (0.14 - 0.3, "-0.300")])
def test_gain_outside_budget_both_ways(gain, sign):
    missed = crossings.cell_budget_misses({"gm_rl": 1.046, "gain_2g_db": gain}, REFERENCE)
    assert len(missed) == 1 and missed[0].startswith("gain_2g_db") and sign in missed[0]


def test_gain_budget_in_db_not_relative():
    # -1.43 dB at slow and hot against 0.14 dB at tt
    missed = crossings.cell_budget_misses({"gm_rl": 1.046, "gain_2g_db": -1.43}, REFERENCE)
    assert len(missed) == 1 and "-1.570" in missed[0]


@pytest.mark.parametrize("figures, reference, message", [
    ({"gm_rl": 1.0, "gain_2g_db": 0.1}, None, "no tt reference"),
    ({"gm_rl": 1.0, "gain_2g_db": 0.1}, {}, "no tt reference"),
    ({"gm_rl": 1.0, "gain_2g_db": 0.1}, {"gain_2g_db": 0.1}, "gm_rl not in the tt reference"),
    ({"gain_2g_db": 0.1}, REFERENCE, "gm_rl not printed"),
    ({"gm_rl": 1.046}, REFERENCE, "gain_2g_db not printed"),
    ({"gm_rl": 1.0, "gain_2g_db": 0.1}, {"gm_rl": 0.0, "gain_2g_db": 0.1}, "not positive"),
])
def test_missing_reference_or_figure_misses(figures, reference, message):
    missed = crossings.cell_budget_misses(figures, reference)
    assert any(message in item for item in missed)


def test_cell_run_judged_on_limits_and_budgets():
    figures = {"delay_1g_ps": 24, "delay_2g_ps": 24.5, "delay_3g_ps": 25.0, "flatness_ps": 1.0,
               "gm_rl": 1.2, "gain_2g_db": 0.14}
    missed = crossings.judged("cell_ac", figures, "", REFERENCE)
    assert any(item.startswith("flatness_ps") for item in missed)
    assert any(item.startswith("gm_rl") for item in missed)
    assert crossings.judged("cell_ac", figures, "ngspice failed", REFERENCE) == ["ngspice failed"]


# ----------------------------------------------------------------------
# Trimmed runs
# ----------------------------------------------------------------------

@pytest.fixture
def fake_run(monkeypatch, tmp_path):
    def install(code, text):
        monkeypatch.setattr(crossings, "ROOT", tmp_path)
        monkeypatch.setattr(crossings, "command_environment", lambda folder, corner, seed=None: {})
        monkeypatch.setattr(crossings, "run", lambda command, folder, environment=None: (code, text))
    return install


def test_trimmed_figures_read(fake_run):
    fake_run(0, TRIMMED_OUTPUT)
    figures, failure = crossings.trimmed_bench("slow_hot")
    assert failure == ""
    assert figures["chosen_code"] == 4 and figures["rms_error_ps"] == 1.321
    assert crossings.judge("trimmed", figures) == []


def test_trimmed_failure_reported(fake_run):
    fake_run(1, "# code 3 ring GHz: 2.1 2.0 1.9 1.8\ntrimmed: ngspice failed in build/x\n")
    figures, failure = crossings.trimmed_bench("slow_passive_bcs")
    assert failure == "trimmed run failed: trimmed: ngspice failed in build/x"


def test_trimmed_missing_figure_fails(fake_run):
    fake_run(0, TRIMMED_OUTPUT.replace("fit_error_ps = 0.095\n", ""))
    _, failure = crossings.trimmed_bench("slow_hot")
    assert failure == "trimmed run printed no fit_error_ps"


@pytest.mark.parametrize("name, value, message", [
    ("step_error_ps", 2.6, "step_error_ps 2.6 over 2.5"),
    ("rms_error_ps", 3.2, "rms_error_ps 3.2 over 3"),
    ("gain_spread_db", 2.4, "gain_spread_db 2.4 over 2"),
    ("fit_error_ps", 2.1, "fit_error_ps 2.1 over 2"),
])
def test_trimmed_limits(name, value, message):
    figures = crossings.figures_of(TRIMMED_OUTPUT) | {name: value}
    assert crossings.judge("trimmed", figures) == [message]


def test_trimmed_limits_match_the_locked_rows():
    import tomllib
    with open(ROOT / "signoff" / "mestau.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    for key, (low, high) in crossings.LIMITS.items():
        if not key.startswith("trimmed."):
            continue
        locked = [row for row in rows if row["figure"] == key and "samples" not in row]
        assert locked and locked[0].get("min") == low and locked[0].get("max") == high


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def test_table_has_a_trimmed_table_with_failures():
    results = [
        ("slow_hot", "cell_ac", "core", {"gm_rl": 0.884, "gain_2g_db": -1.43}, ["gm_rl low"]),
        ("slow_hot", "trimmed", "whole chip", crossings.figures_of(TRIMMED_OUTPUT), []),
        ("fast_cold", "trimmed", "whole chip", {}, ["trimmed run failed: no ring"]),
    ]
    text = crossings.table(results, REFERENCE)
    block, trimmed = text.split("The whole trimmed bench")
    assert "gm RL 1.046" in block and "gain_2g_db -1.43" in block and "- trimmed" not in block
    rows = trimmed.split("   * - ")[1:]
    assert rows[1].split("\n     - ")[:3] == ["slow_hot", "4", "1.179"]
    assert "trimmed run failed: no ring" in rows[2]


def test_table_without_reference_says_so():
    text = crossings.table([("slow_hot", "tone", "input", {"delay_ps": 50.0}, [])], None)
    assert "failed or was not run" in text and "Fit error" not in text


def test_stored_result_judged_against_the_stored_reference(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / "build" / "crossings" / "slow_hot-cell_ac"
    folder.mkdir(parents=True)
    figures = {"delay_1g_ps": 24.0, "delay_2g_ps": 24.1, "delay_3g_ps": 24.2, "flatness_ps": 0.2,
               "gm_rl": 0.9, "gain_2g_db": 0.14}
    (folder / "result.json").write_text(json.dumps({"figures": figures, "failure": "", "missed": []}))
    job = ("slow_hot", crossings.CELL_AC)
    assert crossings.stored(job, None)[4] == ["no tt reference for the cell budgets"]
    missed = crossings.stored(job, REFERENCE)[4]
    assert len(missed) == 1 and missed[0].startswith("gm_rl")
    assert crossings.stored(("fast_cold", crossings.CELL_AC), REFERENCE)[4] == ["not run"]


def test_reference_run_is_not_judged_against_itself(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "build" / "crossings" / "tt-cell_ac").mkdir(parents=True)
    monkeypatch.setattr(crossings, "deck_bench", lambda *arguments: (dict(REFERENCE), ""))
    assert crossings.reference_run() == REFERENCE
    assert crossings.stored_reference() == REFERENCE

    monkeypatch.setattr(crossings, "deck_bench", lambda *arguments: ({}, "ngspice failed"))
    assert crossings.reference_run() is None
    assert crossings.stored_reference() is None


def test_stored_result_without_its_failure_field_is_not_trusted(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / "build" / "crossings" / "slow_hot-cell_ac"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"figures": {"gm_rl": 0.9}, "missed": []}))
    missed = crossings.stored(("slow_hot", crossings.CELL_AC), REFERENCE)[4]
    assert missed == ["left by an older crossings run, run it again"]
