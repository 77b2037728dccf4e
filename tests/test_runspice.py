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


def test_point_of_process_passives_supply_and_temperature(runspice):
    corner = runspice.corner_of("ss-wcs@1.26@-10")

    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 1.26, -10.0)
    assert corner["res"] == corner["cap"] == "wcs"
    assert "res" not in runspice.corner_of("ff@1.14@55")


def test_named_range_end_and_corner(runspice):
    assert runspice.corner_of("tt_hot_low") == {"name": "tt_hot_low", "process": "tt",
                                                "vdd": 1.08, "temp": 85}
    assert runspice.corner_of("slow")["temp"] == -40


@pytest.mark.parametrize("name", ["nokit@1.2@27", "tt@1.2", "tt-hot@1.2@27", "tt@@27", "warm"])
def test_unknown_point_fails(runspice, name):
    with pytest.raises(SystemExit, match="unknown corner"):
        runspice.corner_of(name)


def test_mismatch_header_takes_the_seed(runspice):
    plain = runspice.header(runspice.corner_of("tt"), "/kit")
    sample = runspice.header(runspice.corner_of("tt"), "/kit", seed=20003)

    assert "mismatch" not in plain and "seed" not in plain
    assert "mos_tt_mismatch" in sample and "res_typ_mismatch" in sample and "cap_typ_mismatch" in sample
    assert ".option seed=20003" in sample
