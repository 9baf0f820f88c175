# ---------------------------------------------------------------------------
# conftest.py  shared test fixtures
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

DESIGN = ROOT / "design" / "ecg_lpf.toml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def design_copy(tmp_path):
    """A private copy of the design file that a test may edit."""
    target = tmp_path / "ecg_lpf.toml"
    shutil.copy(DESIGN, target)
    return target
