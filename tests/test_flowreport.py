# ----------------------------------------------------------------------
# test_flowreport.py  Slack and route figures of the counter flow
# ----------------------------------------------------------------------

import pytest

from mestau.errors import MeasurementError
from mestau.flowreport import CornerTiming, corner_timing, main, route_violations, worst


def timing_log(corner="slow", setup="0.0822", hold="0.0987", warnings="0", unannotated="0",
               electrical="0"):
    return (f"Found 6 unannotated drivers.\n clkload0/Y\n"
            f"ring_domain.gray[5]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    3.18    3.09    0.08 (MET)\n"
            f"corner {corner}\n"
            f"setup_warnings {warnings}\n"
            f"unannotated_nets {unannotated}\n"
            f"electrical_violations {electrical}\n"
            f"setup_slack_ns {setup}\n"
            f"hold_slack_ns {hold}\n")


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 97.
Viol/Layer      Metal1   Via1 Metal2 Metal3
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:VDD net:ring
\tbbox = (1.0600, 135.7600) - (1.3600, 135.9800) on Layer Metal3
"""


# ----------------------------------------------------------------------
# Timing logs
# ----------------------------------------------------------------------

def test_corner_slacks_keep_value_and_sign():
    timing = corner_timing(timing_log(setup="-0.2500", hold="0.1250", electrical="3"), "slow")
    assert timing == CornerTiming(setup=-0.25, hold=0.125, electrical=3)


def test_wrong_corner_fails():
    with pytest.raises(MeasurementError, match="corner"):
        corner_timing(timing_log(corner="fast"), "slow")


@pytest.mark.parametrize("changes", [
    {"warnings": "4"},
    {"unannotated": "1"},
    {"setup": "1e+30"},
    {"hold": "-1e+30"},
])
def test_failed_own_check_fails(changes):
    with pytest.raises(MeasurementError):
        corner_timing(timing_log(**changes), "slow")


@pytest.mark.parametrize("log", [
    "",
    timing_log().replace("setup_slack_ns 0.0822\n", ""),
    timing_log().replace("0.0987", "NaN"),
    timing_log().replace("0.0822", "0.08 ns"),
    timing_log() + "hold_slack_ns 0.5\n",
    timing_log().replace("unannotated_nets 0\n", ""),
    timing_log().replace("electrical_violations 0\n", ""),
])
def test_garbled_timing_log_fails(log):
    with pytest.raises(MeasurementError):
        corner_timing(log, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_minimum_in_either_order(order):
    timings = {"slow": CornerTiming(setup=0.08, hold=0.30, electrical=2),
               "fast": CornerTiming(setup=1.80, hold=0.12, electrical=0)}
    assert worst({corner: timings[corner] for corner in order}) == CornerTiming(0.08, 0.12, 2)


# ----------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------

def test_last_count_is_taken():
    assert route_violations(ROUTE_LOG, "") == 0


def test_report_entries_win_over_a_lower_count():
    assert route_violations(ROUTE_LOG, DRC_ENTRY * 2) == 2


def test_count_wins_over_fewer_entries():
    log = ROUTE_LOG.replace("violations = 0.", "violations = 5.")
    assert route_violations(log, DRC_ENTRY) == 5


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.replace("= 0.", "= none."),
])
def test_unfinished_or_garbled_route_log_fails(log):
    with pytest.raises(MeasurementError):
        route_violations(log, "")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def write_run(folder, slow=None, fast=None):
    (folder / "route.log").write_text(ROUTE_LOG)
    (folder / "drc.rpt").write_text("")
    (folder / "slow.log").write_text(slow or timing_log("slow", "0.0822", "0.0987"))
    (folder / "fast.log").write_text(fast or timing_log("fast", "1.8402", "0.1211"))
    return ["--route", str(folder / "route.log"), "--drc", str(folder / "drc.rpt"),
            f"slow={folder / 'slow.log'}", f"fast={folder / 'fast.log'}"]


def test_command_prints_worst_figures(tmp_path, capsys):
    assert main(write_run(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["# slow: setup 0.0822 ns, hold 0.0987 ns, "
                     "0 slew, capacitance or fanout violations",
                     "# fast: setup 1.8402 ns, hold 0.1211 ns, "
                     "0 slew, capacitance or fanout violations",
                     "setup_slack_ns = 0.0822",
                     "hold_slack_ns = 0.0987",
                     "route_violations = 0"]


def test_command_with_missing_corner_prints_no_figure(tmp_path, capsys):
    arguments = write_run(tmp_path)[:-1]
    assert main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_command_with_missing_file_prints_no_figure(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "drc.rpt").unlink()
    assert main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_command_with_garbled_corner_prints_no_figure(tmp_path, capsys):
    arguments = write_run(tmp_path, fast=timing_log("fast", hold="x"))
    assert main(arguments) == 1
    assert capsys.readouterr().out == ""
