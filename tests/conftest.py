# ---------------------------------------------------------------------------
# conftest.py  shared test fixtures
# ---------------------------------------------------------------------------

import atexit
import functools
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

DESIGN = ROOT / "design" / "ecg_lpf.toml"
CASES = ROOT / "tests" / "cases"


@functools.lru_cache(maxsize=None)
def synth_record():
    """synth.json of the design file, written once a session into a folder of its own."""
    from erisc import synth

    folder = Path(tempfile.mkdtemp(prefix="erisc-synth-"))
    atexit.register(shutil.rmtree, folder, True)
    synth.write(DESIGN, folder)
    return folder / "synth.json"


@pytest.fixture
def design_copy(tmp_path):
    """A private copy of the design file that a test may edit."""
    target = tmp_path / "ecg_lpf.toml"
    shutil.copy(DESIGN, target)
    return target


def spread_variant(target, spread_limit, budget_uvrms):
    """The design file with another spread limit and noise budget, written to target."""
    text = DESIGN.read_text()
    for key, value in (("spread_limit", spread_limit), ("noise_budget_uvrms", budget_uvrms)):
        line = next(line for line in text.splitlines() if line.startswith(key + " "))
        text = text.replace(line, f"{key:<19} = {float(value)!r}")
    Path(target).write_text(text)
    return Path(target)
