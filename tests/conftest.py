# ----------------------------------------------------------------------
# conftest.py  package path and test case folder
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
