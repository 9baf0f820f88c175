# ---------------------------------------------------------------------------
# test_design.py  design file and command-line errors
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, DESIGN, ROOT
from erisc import cli
from erisc import design as design_file


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def test_design_loads():
    design = design_file.load(DESIGN)
    assert design["filter"]["kit"] == "ihp-sg13g2"
    assert "M5" in design["cell"]["miller_ota"]["devices"]


def test_missing_file(tmp_path):
    with pytest.raises(design_file.DesignError, match="no such design file"):
        design_file.load(tmp_path / "absent.toml")


def test_garbled_file():
    with pytest.raises(design_file.DesignError, match="not a readable TOML"):
        design_file.load(CASES / "garbled_design.toml")


def test_missing_key(design_copy):
    _edit(design_copy, 'fclk_hz = 8000.0', '')
    with pytest.raises(design_file.DesignError, match="missing key 'fclk_hz'"):
        design_file.load(design_copy)


def test_unknown_kit(design_copy):
    _edit(design_copy, 'kit     = "ihp-sg13g2"', 'kit     = "nokit"')
    with pytest.raises(design_file.DesignError, match="unknown kit 'nokit'"):
        design_file.load(design_copy)


def test_unknown_device_key(design_copy):
    _edit(design_copy, "M5   = { w", "M5   = { width = 1.0, w")
    with pytest.raises(design_file.DesignError, match="unknown keys"):
        design_file.load(design_copy)


def _set_switch(path, device):
    text = path.read_text()
    start = text.index("MN = {")
    end = text.index("}", start) + 1
    path.write_text(text[:start] + f"MN = {{ {device} }}" + text[end:])


@pytest.mark.parametrize("device, message", [
    ("w = 0.30, l = 0.5, ng = 2", None),
    ("w = 0.28, l = 0.5, ng = 2", "below 0.15 um"),
    ("w = 0.505, l = 0.5, ng = 1", "10 nm grid"),
    ("w = 1.0, l = 0.13, ng = 1", None),
    ("w = 1.0, l = 0.12, ng = 1", "below 0.13 um"),
    ("w = 1.0, l = 0.5, ng = 0", "whole number"),
])
def test_device_limits(design_copy, device, message):
    _set_switch(design_copy, device)
    if message is None:
        design_file.load(design_copy)
    else:
        with pytest.raises(design_file.DesignError, match=message):
            design_file.load(design_copy)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_cli_missing_design(tmp_path, capsys):
    assert cli.main(["netlist", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 2
    assert "no such design file" in capsys.readouterr().err


def test_cli_garbled_design(tmp_path, capsys):
    assert cli.main(["netlist", str(CASES / "garbled_design.toml"), "--out", str(tmp_path)]) == 2
    assert "not a readable TOML" in capsys.readouterr().err


def test_cli_unknown_cell(tmp_path, capsys):
    assert cli.main(["layout", str(DESIGN), "--cell", "no_such_cell", "--out", str(tmp_path / "x.gds")]) == 2
    assert "unknown cell 'no_such_cell'" in capsys.readouterr().err


def test_cli_layout_without_netlist(tmp_path, capsys):
    code = cli.main(["layout", str(DESIGN), "--cell", "tgate",
                     "--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "x.gds")])
    assert code == 2
    assert "no rendered netlist" in capsys.readouterr().err


def test_module_entry_exit_code(tmp_path):
    result = subprocess.run([sys.executable, "-m", "erisc", "netlist", str(tmp_path / "absent.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such design file" in result.stderr


@pytest.mark.parametrize("value", ["0.0", "-0.1", '"0.1"'])
def test_cell_value_must_be_positive(design_copy, value):
    _edit(design_copy, "ibias_ua = 0.1", f"ibias_ua = {value}")
    with pytest.raises(design_file.DesignError, match="cell.miller_ota.ibias_ua"):
        design_file.load(design_copy)
