# ----------------------------------------------------------------------
# test_trim_record.py  Tables of the trim record
# ----------------------------------------------------------------------

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("trim_record", ROOT / "tools" / "trim_record.py")
trim_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_record)

MET = {"chosen_code": 2, "step1_ps": 24.1, "step2_ps": 24.6, "step3_ps": 25.0,
       "step_error_ps": 0.9, "rms_error_ps": 1.4, "gain_spread_db": 0.7,
       "fit_step_ps": 24.8, "s21_step_ps": 24.57, "fit_error_ps": 0.23}


@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_record, "ROOT", tmp_path)
    return tmp_path


def store(job, figures, failure="", commit="commit abc1234"):
    folder = trim_record.folder_of(job)
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"figures": figures, "failure": failure,
                                                    "commit": commit}))


def test_met_point_has_no_miss(folders):
    store(("tt_hot_low", None), MET)
    job, figures, missed = trim_record.stored(("tt_hot_low", None))
    assert missed == [] and figures["chosen_code"] == 2


@pytest.mark.parametrize("key, value", [("step_error_ps", 3.04), ("rms_error_ps", 4.321)])
def test_row_over_its_limit_is_missed(folders, key, value):
    store(("tt", 20003), MET | {key: value})
    _, _, missed = trim_record.stored(("tt", 20003))
    assert len(missed) == 1 and missed[0].startswith(key.removesuffix("_ps"))


def test_point_not_run_and_failed_run_are_missed(folders):
    store(("slow_hot", None), {}, "trimmed run failed: no ring")
    assert trim_record.stored(("fast", None))[2] == ["not run"]
    assert trim_record.stored(("slow_hot", None))[2] == ["trimmed run failed: no ring"]


def test_missing_figure_is_printed_as_none_and_missed(folders):
    figures = {key: value for key, value in MET.items() if key != "rms_error_ps"}
    store(("tt", 20001), figures)
    result = trim_record.stored(("tt", 20001))
    text = trim_record.table([], [result])
    assert "rms_error_ps not printed" in text
    assert "     - none\n" in text


def test_table_names_the_point_the_seed_and_the_run(folders):
    store(("tt_hot_low", None), MET)
    store(("tt", 20009), MET | {"step_error_ps": 2.6}, commit="commit def5678")
    ends = [trim_record.stored(("tt_hot_low", None))]
    samples = [trim_record.stored(("tt", 20009))]
    text = trim_record.table(ends, samples)
    assert "table (commit abc1234)" in text and "table (commit def5678)" in text
    assert "tt_hot_low (tt, 1.08 V, 85 C, passives typ)" in text
    assert "   * - 20009" in text and "step_error_ps 2.6 over 2.5" in text
    assert "24.10, 24.60, 25.00" in text


HELD = {"held_code": 4, "step1_ps": 27.9, "step2_ps": 28.1, "step3_ps": 28.0,
        "step_error_ps": 3.1, "rms_error_ps": 2.2, "gain_spread_db": 0.8, "s21_step_ps": 28.0}


def store_held(point, figures, failure=""):
    folder = trim_record.held_folder(point)
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"figures": figures, "failure": failure,
                                                    "commit": "commit abc1234"}))


@pytest.mark.parametrize("point, room", [("tt_hot_low", "tt@1.2@27"), ("slow_hot", "ss-wcs@1.2@27"),
                                         ("fast_cold_high", "ff-bcs@1.2@27")])
def test_end_holds_the_code_of_its_own_process_and_passives(point, room):
    assert trim_record.room_point(point) == room


def test_held_code_is_judged_without_a_fit(folders):
    store_held("tt_hot_low", HELD)
    store_held("tt_cold_low", HELD | {"step_error_ps": 0.4, "rms_error_ps": 3.3})
    assert trim_record.stored_held("tt_hot_low")[2] == ["step_error_ps 3.1 over 2.5"]
    assert trim_record.stored_held("tt_cold_low")[2] == ["rms_error_ps 3.3 over 3"]


def test_held_run_not_made_or_failed_is_missed(folders):
    store_held("slow_hot", {}, "no code kept at ss-wcs@1.2@27")
    assert trim_record.stored_held("fast")[2] == ["not run"]
    assert trim_record.stored_held("slow_hot")[2] == ["no code kept at ss-wcs@1.2@27"]
    assert trim_record.held_result("fast")["failure"] == "not run"
    assert trim_record.held_result("slow_hot")["failure"] == "no code kept at ss-wcs@1.2@27"


def test_held_limit_miss_is_no_run_failure(folders):
    store_held("tt_hot_low", HELD)
    assert trim_record.held_result("tt_hot_low")["failure"] == ""
    assert trim_record.stored_held("tt_hot_low")[2] == ["step_error_ps 3.1 over 2.5"]


def test_held_room_search_without_a_code_gives_no_run(folders, monkeypatch):
    calls = []
    monkeypatch.setattr(trim_record, "trimmed_bench", lambda *args: calls.append(args))
    store(("tt@1.2@27", None), {}, "trimmed run failed: no ring")
    _, _, missed = trim_record.one_held("tt_hot_low", "commit abc1234")
    assert missed == ["no code kept at tt@1.2@27"] and calls == []


def test_held_table_gives_both_codes(folders):
    store(("tt_hot_low", None), MET)
    store(("tt@1.2@27", None), MET | {"chosen_code": 4})
    store_held("tt_hot_low", HELD)
    ends = [trim_record.stored(("tt_hot_low", None))]
    rooms = [trim_record.stored(("tt@1.2@27", None))]
    held = [trim_record.stored_held("tt_hot_low")]
    text = trim_record.table(ends, [], rooms, held)
    section = text[text.index("held at each range end"):]
    assert "tt@1.2@27 (tt, 1.2 V, 27 C, passives typ)" in text
    assert "   * - tt_hot_low (tt, 1.08 V, 85 C, passives typ)\n     - 4\n     - 2\n" \
           "     - 27.90, 28.10, 28.00\n     - 3.100\n     - 2.200\n     - 0.800\n" \
           "     - step_error_ps 3.1 over 2.5\n" in section
