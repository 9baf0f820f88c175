# ---------------------------------------------------------------------------
# test_make.py  make targets that CI relies on
# ---------------------------------------------------------------------------

import subprocess
import sys

from conftest import ROOT


def test_empty_test_collection_fails_and_says_so(tmp_path):
    done = subprocess.run(["make", "-s", "test", f"TESTS={tmp_path}", f"PYTHON={sys.executable}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert f"make test: pytest collected no test in {tmp_path}" in done.stderr


def test_failing_test_is_not_taken_for_an_empty_collection(tmp_path):
    (tmp_path / "test_fails.py").write_text("def test_fails():\n    assert False\n")
    done = subprocess.run(["make", "-s", "test", f"TESTS={tmp_path}", f"PYTHON={sys.executable}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "1 failed" in done.stdout
    assert "collected no test" not in done.stderr
