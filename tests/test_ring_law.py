# ----------------------------------------------------------------------
# test_ring_law.py  Calibration points of the ring-law generator
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "ring_law.py"
spec = importlib.util.spec_from_file_location("ring_law", SCRIPT)
ring_law = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_law)


def test_no_calibration_point_is_judged():
    points = (ring_law.SECTION_POINT, *ring_law.CALIBRATION)
    assert [name for name in points if ring_law.judged(name)] == []
    assert len(set(ring_law.CALIBRATION)) > len(ring_law.TERMS) + 1


@pytest.mark.parametrize("name", [
    "tt", "slow", "fast", "slow_hot", "fast_passive_wcs", "tt_hot_low",
    "ss-wcs@1.08@85",           # slow_hot by its values
    "tt@1.2@27",                # tt by its values
    "ss-bcs@1.32@85",           # a recorded supply and temperature end
    "ff-bcs@1.2@27",            # the trim record's room search
])
def test_judged_points(name):
    assert ring_law.judged(name)


@pytest.mark.parametrize("name", ["tt@1.2@55", "ss-bcs@1.26@-10", "ff-bcs@1.08@55", "tt@1.32@27", "ss-wcs@1.2@-40"])
def test_free_points(name):
    assert not ring_law.judged(name)


def test_judged_refuses_an_unknown_point():
    with pytest.raises(SystemExit, match="unknown corner"):
        ring_law.judged("tt@fast")
