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
# Ring at the passive crossings
# ----------------------------------------------------------------------

RING_OUTPUT = """# code 0 state 0: ring 3.1611 GHz, ring cycles per divided period [16, 16, 16]
# code 7 state 3: ring 2.2775 GHz, ring cycles per divided period [16, 16, 16]
ring_fastest_ghz = 3.1611
ring_slowest_ghz = 2.2775
divider_misses = 0
"""
LOOP_OUTPUT = """state 0: ring 3.213 GHz, loop gain 1.763 (4.93 dB), group delay 252.1 ps, gain at 2 GHz 0.601
state 1: ring 3.032 GHz, loop gain 1.738 (4.80 dB), group delay 277.7 ps, gain at 2 GHz 0.591
state 2: ring 2.873 GHz, loop gain 1.606 (4.12 dB), group delay 302.7 ps, gain at 2 GHz 0.582
state 3: ring 2.738 GHz, loop gain 1.678 (4.50 dB), group delay 326.9 ps, gain at 2 GHz 0.573
"""


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    def install(*outputs):
        answers = list(outputs)
        monkeypatch.setattr(crossings, "ROOT", tmp_path)
        monkeypatch.setattr(crossings, "command_environment", lambda folder, corner, seed=None: {})
        monkeypatch.setattr(crossings, "run", lambda command, folder, environment=None: answers.pop(0))
    return install


def test_ring_points_are_the_passive_crossings():
    assert len(crossings.RING_POINTS) == 8
    for name in crossings.RING_POINTS:
        corner = (crossings.CROSSINGS | crossings.PASSIVE_CROSSINGS)[name]
        assert (corner["process"], corner["res"]) in (("ss", "bcs"), ("ff", "wcs"))
    ends = {(crossings.PASSIVE_CROSSINGS | crossings.CROSSINGS)[name]["vdd"] for name in crossings.RING_POINTS}
    assert ends == {1.08, 1.32}


def test_ring_figures_and_lowest_loop_gain(fake_runs):
    fake_runs((0, RING_OUTPUT), (0, LOOP_OUTPUT))
    figures, failure = crossings.ring_bench("slow_passive_bcs_hot")
    assert failure == ""
    assert figures["ring_slowest_ghz"] == 2.2775 and figures["loop_gain_min"] == 1.606
    assert crossings.judge("ring", figures) == []


def test_ring_that_never_starts_misses(fake_runs):
    fake_runs((0, "# code 0 state 0: no ring, v: 0 rising crossings\ndivider_misses = 6\n"),
              (0, LOOP_OUTPUT.replace("1.606", "0.706")))
    figures, failure = crossings.ring_bench("slow_passive_bcs_hot")
    missed = crossings.judged("ring", figures, failure, None)
    assert "ring_fastest_ghz not printed" in missed and "divider_misses 6 over 0" in missed
    assert "loop_gain_min 0.706 under 1" in missed


@pytest.mark.parametrize("name, value, message", [
    ("ring_fastest_ghz", 5.2, "ring_fastest_ghz 5.2 over 5"),
    ("ring_slowest_ghz", 1.98, "ring_slowest_ghz 1.98 under 2"),
])
def test_ring_window_both_ends(name, value, message):
    figures = crossings.figures_of(RING_OUTPUT) | {"loop_gain_min": 1.6, name: value}
    assert crossings.judge("ring", figures) == [message]


def test_garbled_loop_gain_fails(fake_runs):
    fake_runs((0, RING_OUTPUT), (0, LOOP_OUTPUT.splitlines()[0] + "\nstate 1: loop gain\n"))
    _, failure = crossings.ring_bench("slow_passive_bcs_hot")
    assert failure == "loop gain run failed or gave fewer than four states"


def test_failed_ring_run_reported(fake_runs):
    fake_runs((1, "ring_crossing: ngspice failed in build/x\n"))
    _, failure = crossings.ring_bench("fast_passive_wcs_cold")
    assert failure == "ring run failed: ring_crossing: ngspice failed in build/x"


def test_ring_table_rows():
    results = [("slow_passive_bcs_hot", "ring", "loop, divider",
                crossings.figures_of(RING_OUTPUT) | {"loop_gain_min": 1.606}, []),
               ("fast_passive_wcs_cold", "ring", "loop, divider", {}, ["ring run failed: x"])]
    text = crossings.ring_table(results, "commit abc1234")
    assert "circuit of\ncommit abc1234 at" in text
    rows = text.split("   * - ")
    found = [row for row in rows if row.startswith("slow_passive_bcs_hot\n     - 3.161")]
    assert found and found[0].split("\n     - ")[1:5] == ["3.161", "2.277", "0", "1.606"]
    assert any(row.startswith("fast_passive_wcs_cold\n     - none") and "ring run failed: x" in row
               for row in rows)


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
