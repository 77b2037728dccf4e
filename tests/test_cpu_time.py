# ----------------------------------------------------------------------
# test_cpu_time.py  CPU minutes of the CI shell and bench wall times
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
# Bench wall times
# ----------------------------------------------------------------------

def run_folder(top, configuration, bench, corner, start, end):
    folder = top / configuration / "spec" / bench / corner
    folder.mkdir(parents=True)
    command, log = folder / "command.log.cmd", folder / "command.log"
    command.write_text("cd . && true\n")
    log.write_text("")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_bench_wall_seconds_summed_over_runs(tmp_path):
    run_folder(tmp_path, "mestau", "trimmed", "tt", 1000, 1600)
    run_folder(tmp_path, "mestau", "trimmed", "slow", 2000, 2900)
    run_folder(tmp_path, "mestau", "tone", "tt", 1000, 1030)
    totals = bench_times.bench_totals(tmp_path)
    assert totals == {("mestau", "trimmed"): [2, 1500.0], ("mestau", "tone"): [1, 30.0]}


def test_bench_times_heading_says_wall(tmp_path, capsys):
    run_folder(tmp_path, "mestau", "tone", "tt", 1000, 1120)
    bench_times.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert "wall min" in lines[0] and "CPU" not in lines[0]
    assert lines[1].split() == ["mestau", "tone", "1", "2.0"]


def test_bench_times_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        bench_times.main(tmp_path)
    with pytest.raises(SystemExit, match="no folder"):
        bench_times.main(tmp_path / "missing")
