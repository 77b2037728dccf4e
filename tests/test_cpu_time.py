# ----------------------------------------------------------------------
# test_cpu_time.py  CPU minutes of the CI shell and of each bench
# ----------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cpu_time = load("cpu_time")
bench_times = load("bench_times")


def stat_line(command, utime, stime, cutime, cstime):
    # pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt
    # utime stime cutime cstime priority nice ...
    return (f"4242 ({command}) S 1 4242 4242 0 -1 4194560 900 8000 0 3 "
            f"{utime} {stime} {cutime} {cstime} 20 0 1 0 100 9000000 800\n")


# ----------------------------------------------------------------------
# /proc stat
# ----------------------------------------------------------------------

def test_stat_fields_in_order():
    cpu = cpu_time.parse_stat(stat_line("run", 100, 20, 60000, 3000), 100)
    assert cpu == (1.0, 0.2, 600.0, 30.0)
    assert cpu.total == pytest.approx(631.2, abs=1e-9)


def test_stat_user_and_children_not_swapped():
    own = cpu_time.parse_stat(stat_line("run", 6000, 0, 0, 0), 100)
    children = cpu_time.parse_stat(stat_line("run", 0, 0, 6000, 0), 100)
    assert own.user == 60.0 and own.children_user == 0.0
    assert children.user == 0.0 and children.children_user == 60.0


def test_stat_ticks_scale_the_seconds():
    assert cpu_time.parse_stat(stat_line("run", 250, 0, 0, 0), 250).user == 1.0
    assert cpu_time.parse_stat(stat_line("run", 250, 0, 0, 0), 125).user == 2.0


def test_stat_command_with_spaces_and_parentheses():
    cpu = cpu_time.parse_stat(stat_line("a) b (c", 1, 2, 3, 4), 1)
    assert cpu == (1.0, 2.0, 3.0, 4.0)


def test_report_in_minutes():
    text = cpu_time.report(cpu_time.CpuTime(60.0, 6.0, 3000.0, 300.0))
    lines = text.splitlines()
    assert lines[1].split() == ["itself", "1.0", "0.1"]
    assert lines[2].split() == ["children", "50.0", "5.0"]
    assert lines[3].split() == ["total", "56.1"]


@pytest.mark.parametrize("text, ticks, message", [
    ("", 100, "parentheses"),
    ("4242 (run) S 1 4242", 100, "fields"),
    (stat_line("run", "x", 0, 0, 0), 100, "whole numbers"),
    (stat_line("run", -5, 0, 0, 0), 100, "negative"),
    (stat_line("run", 1, 2, 3, 4), 0, "ticks"),
])
def test_stat_refuses(text, ticks, message):
    with pytest.raises(ValueError, match=message):
        cpu_time.parse_stat(text, ticks)


def test_own_process_is_read():
    with open(f"/proc/{os.getpid()}/stat") as handle:
        cpu = cpu_time.parse_stat(handle.read(), os.sysconf("SC_CLK_TCK"))
    assert cpu.total >= 0


def test_missing_process_fails():
    with pytest.raises(SystemExit, match="cpu_time"):
        cpu_time.main("0")


# ----------------------------------------------------------------------
# Bench wall and CPU times
# ----------------------------------------------------------------------

def run_folder(top, configuration, bench, corner, start, end, log=None):
    """A sign-off run folder, with an ngspice deck and log when log is given."""
    folder = top / configuration / "spec" / bench / corner
    folder.mkdir(parents=True)
    command, output = folder / "command.log.cmd", folder / "command.log"
    command.write_text("cd . && true\n")
    output.write_text("")
    if log is not None:
        (folder / "run.sp").write_text("* deck\n.end\n")
        (folder / "run.log").write_text(log)
    for path in folder.iterdir():
        os.utime(path, (end, end))
    os.utime(command, (start, start))
    return folder


def ngspice_log(seconds):
    return ("No. of Data Rows : 3001\n"
            "idle_mw = 2.091000e+01\n"
            "Total elapsed time (seconds) = 999.000 \n"
            f"Total CPU time (seconds) = {seconds}\n"
            "Note: Simulation executed from .control section \n")


def table(capsys):
    return [line.split() for line in capsys.readouterr().out.splitlines()]


def test_bench_wall_seconds_summed_over_runs(tmp_path):
    run_folder(tmp_path, "mestau", "trimmed", "tt", 1000, 1600)
    run_folder(tmp_path, "mestau", "trimmed", "slow", 2000, 2900)
    run_folder(tmp_path, "mestau", "tone", "tt", 1000, 1030)
    totals = bench_times.bench_totals(tmp_path)
    assert {key: value[:2] for key, value in totals.items()} == {
        ("mestau", "trimmed"): [2, 1500.0], ("mestau", "tone"): [1, 30.0]}


def test_cpu_line_read_in_seconds():
    assert bench_times.log_cpu_seconds(ngspice_log("90.000")) == 90.0
    assert bench_times.log_cpu_seconds(ngspice_log("1.5")) == 1.5


def test_cpu_line_last_one_counts():
    text = ngspice_log("12.000") + ngspice_log("30.500")
    assert bench_times.log_cpu_seconds(text) == 30.5


@pytest.mark.parametrize("text", [
    "",
    "Total elapsed time (seconds) = 12.000 \n",
    "delay_ps = 50.1\n",
    ngspice_log("??.???"),
    ngspice_log(""),
    ngspice_log("nan"),
    ngspice_log("-3.0"),
    ngspice_log("12.0.1"),
])
def test_cpu_line_missing_or_garbled_is_none(text):
    assert bench_times.log_cpu_seconds(text) is None


def test_cpu_minutes_printed_beside_wall(tmp_path, capsys):
    run_folder(tmp_path, "mestau", "power", "tt", 1000, 1120, ngspice_log("90.000"))
    bench_times.main(tmp_path)
    lines = table(capsys)
    assert lines[0] == ["configuration", "bench", "runs", "wall", "min", "cpu", "min"]
    assert lines[1] == ["mestau", "power", "1", "2.0", "1.5"]
    assert lines[2] == ["total", "2.0", "1.5"]
    assert len(lines) == 3


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_cpu_of_unequal_runs_summed_in_either_order(tmp_path, capsys, order):
    logs = {"tt": ngspice_log("60.000"), "slow": ngspice_log("3540.000")}
    for start, corner in enumerate(order):
        run_folder(tmp_path, "mestau", "tone", corner, 1000 * start, 1000 * start + 60, logs[corner])
    assert bench_times.bench_totals(tmp_path)[("mestau", "tone")][:3] == [2, 120.0, 3600.0]
    bench_times.main(tmp_path)
    assert table(capsys)[1] == ["mestau", "tone", "2", "2.0", "60.0"]


def test_cpu_of_command_bench_summed_over_its_ngspice_runs(tmp_path):
    folder = run_folder(tmp_path, "mestau", "trimmed", "tt", 1000, 1600)
    for name, seconds in (("ring_code3", "240.0"), ("ac_code3", "21.0")):
        (folder / name).mkdir()
        (folder / name / "run.sp").write_text("* deck\n.end\n")
        (folder / name / "run.log").write_text(ngspice_log(seconds))
    assert bench_times.run_cpu(folder) == (261.0, None)


@pytest.mark.parametrize("log, reason", [
    (None, "no ngspice log"),
    ("Note: Simulation executed from .control section \n", "no CPU line in run.log"),
    (ngspice_log("??.???"), "unreadable CPU value in run.log"),
])
def test_unread_cpu_is_dash_and_listed(tmp_path, capsys, log, reason):
    run_folder(tmp_path, "mestau", "tone", "tt", 1000, 1120, log)
    bench_times.main(tmp_path)
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert lines[1].split() == ["mestau", "tone", "1", "2.0", "-"]
    assert lines[2].split() == ["total", "2.0", "-"]
    assert "no CPU time read for 1 benches:" in lines
    assert f"  mestau tone, 1 of 1 runs: tt: {reason}" in lines
    assert "0.0" not in out


def test_one_unread_run_voids_the_bench_cpu(tmp_path, capsys):
    run_folder(tmp_path, "mestau", "startup", "tt", 1000, 1060, ngspice_log("60.0"))
    run_folder(tmp_path, "mestau", "startup", "slow", 1000, 1060, "no figure here\n")
    run_folder(tmp_path, "mestau", "power", "tt", 1000, 1060, ngspice_log("30.0"))
    bench_times.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["mestau", "power", "1", "1.0", "0.5"]
    assert lines[2].split() == ["mestau", "startup", "2", "2.0", "-"]
    assert lines[3].split() == ["total", "3.0", "-"]
    assert "cpu min of the 1 benches read: 0.5" in lines
    assert "  mestau startup, 1 of 2 runs: slow: no CPU line in run.log" in lines


def test_bench_times_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        bench_times.main(tmp_path)
    with pytest.raises(SystemExit, match="no folder"):
        bench_times.main(tmp_path / "missing")
