# ----------------------------------------------------------------------
# test_runspice.py  Extracted-core substitution of the design runner
# ----------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """* core
.include part.sp
.subckt ttd_core a b vdd vss
Xschematic a b vdd vss part
.ends ttd_core
"""
EXTRACTED = """* ttd_core, extracted
.subckt ttd_core a b vdd vss
Xdrawn a b vdd vss part
Cw0 a b 1e-15
.ends ttd_core
"""


@pytest.fixture
def runspice(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("runspice", ROOT / "tools" / "runspice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    circuit = tmp_path / "circuit"
    circuit.mkdir()
    (circuit / "part.sp").write_text(".subckt part a b vdd vss\n.ends part\n")
    (circuit / "ttd_core.sp").write_text(SCHEMATIC)
    (tmp_path / "deck.sp").write_text("* deck\n.include circuit/ttd_core.sp\n.end\n")
    monkeypatch.setattr(module, "CORE", circuit / "ttd_core.sp")
    monkeypatch.setattr(module, "CORE_GDS", tmp_path / "ttd_core.gds")
    monkeypatch.setattr(module, "CORE_EXTRACTED", tmp_path / "ttd_core.spice")
    return module


def write_views(module, gds_age, netlist_age):
    module.CORE_GDS.write_bytes(b"gds")
    module.CORE_EXTRACTED.write_text(EXTRACTED)
    for path, age in ((module.CORE_GDS, gds_age), (module.CORE_EXTRACTED, netlist_age)):
        os.utime(path, (1_000_000 - age, 1_000_000 - age))


def test_extracted_core_replaces_schematic(runspice, tmp_path):
    write_views(runspice, gds_age=20, netlist_age=10)
    text = runspice.inline(tmp_path / "deck.sp", extracted=runspice.extracted_core())

    assert "Xdrawn" in text and "Cw0 a b" in text
    assert "Xschematic" not in text
    assert text.count(".subckt ttd_core") == 1
    assert ".subckt part" in text


def test_schematic_core_by_default(runspice, tmp_path):
    text = runspice.inline(tmp_path / "deck.sp")

    assert "Xschematic" in text and "Xdrawn" not in text


def test_missing_extraction_fails(runspice):
    runspice.CORE_GDS.write_bytes(b"gds")

    with pytest.raises(SystemExit, match="missing"):
        runspice.extracted_core()


def test_extraction_older_than_layout_fails(runspice):
    write_views(runspice, gds_age=10, netlist_age=20)

    with pytest.raises(SystemExit, match="older"):
        runspice.extracted_core()


def test_extraction_without_layout_fails(runspice):
    runspice.CORE_EXTRACTED.write_text(EXTRACTED)

    with pytest.raises(SystemExit, match="gds is missing"):
        runspice.extracted_core()
