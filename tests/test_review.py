# ----------------------------------------------------------------------
# test_review.py  Cell review budgets against tt
# ----------------------------------------------------------------------

import pytest

from mestau.errors import MeasurementError
from mestau.review import judge

TAILS = {"tail_vds_cell": 0.2, "tail_vds_input": 0.3, "follower_vds": 0.4,
         "tail_vds_eq": 0.35, "tail_vds_eq0": 0.33}


def point(gm_rl, gain, **tails):
    return {"gm_rl": gm_rl, "gain_2g_db": gain, **TAILS, **tails}


def base():
    return {("tt", 0): point(1.0, 0.10), ("tt", 3): point(1.05, 0.20),
            ("slow_hot", 0): point(1.0, 0.10)}


# ----------------------------------------------------------------------
# Ratios and steps
# ----------------------------------------------------------------------

def test_ratio_against_tt_of_the_same_code():
    points = base() | {("slow", 3): point(0.84, -1.3)}
    result = judge(points)[("slow", 3)]
    assert result["gm_rl_ratio"] == pytest.approx(0.8)
    assert result["gain_step_db"] == pytest.approx(-1.5)
    assert result["misses"] == ["gm RL", "gain"]


def test_high_and_low_both_missed():
    points = base() | {("fast", 0): point(1.04, 0.30), ("slow", 0): point(0.96, -0.10)}
    results = judge(points)
    assert results[("fast", 0)]["misses"] == ["gm RL"]
    assert results[("slow", 0)]["misses"] == ["gm RL"]
    assert results[("fast", 0)]["gm_rl_ratio"] > 1 > results[("slow", 0)]["gm_rl_ratio"]


def test_within_budget_passes():
    points = base() | {("fast", 3): point(1.05 * 1.02, 0.20 + 0.2)}
    assert judge(points)[("fast", 3)]["misses"] == []


def test_gain_step_sign():
    points = base() | {("fast", 3): point(1.05, 0.50), ("slow", 3): point(1.05, 0.0),
                       ("slow", 0): point(1.0, -0.2)}
    results = judge(points)
    assert results[("fast", 3)]["gain_step_db"] == pytest.approx(0.3)
    assert results[("fast", 3)]["misses"] == ["gain"]
    assert results[("slow", 3)]["misses"] == []
    assert results[("slow", 0)]["misses"] == ["gain"]


# ----------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------

def test_low_tail_missed_at_slow_hot_code_0():
    points = base()
    points[("slow_hot", 0)] = point(1.0, 0.10, tail_vds_eq0=0.12)
    result = judge(points)[("slow_hot", 0)]
    assert result["misses"] == ["tail_vds_eq0"]
    assert result["tail_minimum"] == pytest.approx(0.12)


def test_tail_minimum_picks_lowest_in_any_order():
    first = judge(base() | {("slow", 0): point(1.0, 0.1, tail_vds_cell=0.11, follower_vds=0.13)})
    second = judge(base() | {("slow", 0): point(1.0, 0.1, tail_vds_cell=0.13, follower_vds=0.11)})
    assert first[("slow", 0)]["tail_minimum"] == pytest.approx(0.11)
    assert second[("slow", 0)]["tail_minimum"] == pytest.approx(0.11)
    assert first[("slow", 0)]["misses"] == []


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def test_missing_tt_reference_fails():
    with pytest.raises(MeasurementError, match="no tt run at code 5"):
        judge(base() | {("fast", 5): point(1.0, 0.1)})


def test_missing_figure_fails():
    points = base()
    del points[("slow_hot", 0)]["tail_vds_eq"]
    with pytest.raises(MeasurementError, match="tail_vds_eq"):
        judge(points)


def test_garbled_figure_fails():
    points = base()
    points[("tt", 3)]["gm_rl"] = float("nan")
    with pytest.raises(MeasurementError):
        judge(points)


def test_missing_headroom_point_fails():
    points = base()
    del points[("slow_hot", 0)]
    with pytest.raises(MeasurementError, match="slow_hot"):
        judge(points)


def test_no_points_fail():
    with pytest.raises(MeasurementError):
        judge({})
