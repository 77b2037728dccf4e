# ----------------------------------------------------------------------
# test_spice_cpu.py  CPU line at the end of every ngspice deck
# ----------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = f"shell python3 {ROOT / 'tools' / 'spice_cpu.py'}"
DECK_REPORT = "shell python3 $ROOT/tools/spice_cpu.py"


def load(name, folder="tools"):
    spec = importlib.util.spec_from_file_location(name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
spice_cpu = load("spice_cpu")
bench_times = load("bench_times")


def stat_line(pid, command, parent, utime, stime, cutime=0, cstime=0):
    return (f"{pid} ({command}) S {parent} {pid} {pid} 0 -1 4194560 900 8000 0 3 "
            f"{utime} {stime} {cutime} {cstime} 20 0 1 0 100 9000000 800\n")


def control_lines(text):
    block = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", text)
    return [line.strip() for line in block.group(1).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


# ----------------------------------------------------------------------
# Reporter
# ----------------------------------------------------------------------

def test_walks_up_to_ngspice():
    table = {
        30: stat_line(30, "sh", 20, 0, 0),
        20: stat_line(20, "ngspice", 10, 6000, 300, 100, 0),
        10: stat_line(10, "python3", 1, 9999, 9999),
    }
    assert spice_cpu.simulator_cpu(30, table.__getitem__, 100) == pytest.approx(64.0, abs=1e-9)


def test_no_ngspice_among_parents_refused():
    table = {30: stat_line(30, "sh", 20, 0, 0), 20: stat_line(20, "bash", 1, 50, 0)}
    with pytest.raises(ValueError, match="no ngspice"):
        spice_cpu.simulator_cpu(30, table.__getitem__, 100)


def test_command_name_with_spaces_and_parentheses():
    assert spice_cpu.name_and_parent(stat_line(7, "a) b (c", 3, 0, 0)) == ("a) b (c", 3)


def test_printed_line_is_read_back():
    assert bench_times.log_cpu_seconds(spice_cpu.line(1234.5) + "\n") == 1234.5


def test_printed_line_is_no_figure():
    # sign-off's and runspice's figure patterns: a name, then "="
    text = spice_cpu.line(12.0)
    assert not re.match(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=", text)
    assert not re.match(r"^[A-Za-z_][\w.]* *= *[-+0-9.eE]+\s*$", text)
    assert not re.match(r"^\s*(Error|ERROR|Fatal|FATAL)", text)


def test_ngspice_run_prints_its_cpu(tmp_path):
    deck = "\n".join(["* divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", ".control", "op",
                      "print v(b)", REPORT, ".endc", ".end"]) + "\n"
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=60)
    assert result.returncode == 0, result.stdout
    assert re.search(r"(?m)^v\(b\) = 5\.0+e-01$", result.stdout)
    seconds = bench_times.log_cpu_seconds(result.stdout)
    assert seconds is not None and 0 <= seconds < 30
    assert "spice_cpu" not in result.stdout


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_every_control_section_ends_with_the_report(path):
    text = path.read_text()
    if path.name == "fixture.sp":
        assert ".control" not in text.lower()
        return
    assert control_lines(text)[-1] == DECK_REPORT


def test_runspice_puts_the_project_folder_for_root(tmp_path):
    runspice = load("runspice")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.control\nop\n{DECK_REPORT}\n.endc\n.end\n")
    assert control_lines(runspice.inline(deck))[-1] == REPORT


def test_trimmed_decks_end_with_the_report(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    trimmed = load("trimmed", "benches")
    assert trimmed.CPU_REPORT == REPORT
    for text in (trimmed.ring_deck([(3, 0), (3, 1)], trimmed.RING_STOP), trimmed.ac_deck(3, 0)):
        lines = control_lines(text)
        assert lines[-1] == REPORT and lines.count(REPORT) == 1
        assert lines[-2].startswith("wrdata ")


def test_model_decks_end_with_the_report():
    model = load("model", "benches")
    text = model.model_deck("model rings", "/run/mestau.osdi", "Vdd vdd 0 1.2", "tran 2p 30n\nwrdata ring.txt y0")
    lines = control_lines(text)
    assert lines[0] == "pre_osdi /run/mestau.osdi"
    assert lines[-2:] == ["wrdata ring.txt y0", REPORT]
