# ---------------------------------------------------------------------------
# test_design.py  design file and command-line errors
# ---------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from conftest import CASES, DESIGN, ROOT
from erisc import cli
from erisc import design as design_file
from erisc import synth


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
    assert sorted(design["cell"]) == ["tgate"]
    assert sorted(design["cell"]["tgate"]["devices"]) == ["MN", "MP"]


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
    _edit(design_copy, "MP = { w", "MP = { width = 1.0, w")
    with pytest.raises(design_file.DesignError, match="unknown keys"):
        design_file.load(design_copy)


def _drop_table(path, header):
    text = path.read_text()
    pattern = re.escape(header) + r"\n(?:[^\n\[]+\n)+"
    assert re.search(pattern, text)
    path.write_text(re.sub(pattern, "", text, count=1))


def _set_switch(path, device):
    text = path.read_text()
    start = text.index("MN = {")
    end = text.index("}", start) + 1
    path.write_text(text[:start] + f"MN = {{ {device} }}" + text[end:])


@pytest.mark.parametrize("device, message", [
    ("w = 0.30, l = 0.5, ng = 2", None),
    ("w = 0.28, l = 0.5, ng = 2", "below 0.15 um"),
    ("w = 0.505, l = 0.5, ng = 1", "10 nm grid"),
    ("w = 0.32, l = 0.5, ng = 2", None),
    ("w = 0.31, l = 0.5, ng = 2", "finger width 0.1550 um is off the 10 nm grid"),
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


@pytest.mark.parametrize("device, message", [
    ("l = 0.5, ng = 1", "cell.tgate.devices.MN: missing key 'w'"),
    ("w = 0.3, ng = 1", "cell.tgate.devices.MN: missing key 'l'"),
    ("w = 0.3, l = 0.5, nf = 1", r"cell.tgate.devices.MN: unknown keys \['nf'\]"),
    ("w = 0.3, l = 0.5", None),
])
def test_device_keys(design_copy, device, message):
    _set_switch(design_copy, device)
    if message is None:
        assert design_file.load(design_copy)["cell"]["tgate"]["devices"]["MN"]["ng"] == 1
    else:
        with pytest.raises(design_file.DesignError, match=message):
            design_file.load(design_copy)


@pytest.mark.parametrize("vdd, vcm, message", [
    ("1.2", "0.6", None),
    ("1.2", "0.01", None),
    ("1.2", "0.0", r"filter.vcm: expected a positive number, got 0.0"),
    ("1.2", "-0.6", r"filter.vcm: expected a positive number"),
    ("1.2", "1.19", None),
    ("1.2", "1.2", r"filter.vcm: 1.2 V is not below vdd \(1.2 V\)"),
    ("1.2", "1.5", r"filter.vcm: 1.5 V is not below vdd \(1.2 V\)"),
    ("0.61", "0.6", None),
    ("0.6", "0.6", r"filter.vcm: 0.6 V is not below vdd \(0.6 V\)"),
    ("0.5", "0.6", r"filter.vcm: 0.6 V is not below vdd \(0.5 V\)"),
    ("1.2", '"0.6"', r"filter.vcm: expected a positive number, got '0.6'"),
])
def test_vcm_inside_supply(design_copy, vdd, vcm, message):
    _edit(design_copy, "vdd     = 1.2\nvcm     = 0.6", f"vdd     = {vdd}\nvcm     = {vcm}")
    if message is None:
        design = design_file.load(design_copy)
        assert (design["filter"]["vdd"], design["filter"]["vcm"]) == (float(vdd), float(vcm))
    else:
        with pytest.raises(design_file.DesignError, match=message):
            design_file.load(design_copy)


# ---------------------------------------------------------------------------
# expected tables and keys
# ---------------------------------------------------------------------------

TGATE_TABLE = """[cell.tgate.devices]
MN = { w = 0.3, l = 0.5, ng = 1 }
MP = { w = 0.3, l = 0.5, ng = 1 }
"""

# The op-amp table as the design file held it before the sizer took over.
OLD_OPAMP_TABLE = """[cell.miller_ota]
cc_w     = 20.0
cc_l     = 20.0
ibias_ua = 0.1

[cell.miller_ota.devices]
M1   = { w = 3.0,  l = 4.0,  ng = 2 }
M2   = { w = 3.0,  l = 4.0,  ng = 2 }

"""


@pytest.mark.parametrize("old, new, message", [
    # missing
    ("MN = { w = 0.3, l = 0.5, ng = 1 }\n", "", r"cell.tgate.devices: missing key 'MN'$"),
    ("MP = { w = 0.3, l = 0.5, ng = 1 }\n", "", r"cell.tgate.devices: missing key 'MP'$"),
    ("vdd     = 1.2\n", "", r"filter: missing key 'vdd'$"),
    ("order   = 6\n", "", r"filter: missing key 'order'$"),
    (TGATE_TABLE, "[cell]\n", r"cell: missing key 'tgate'$"),
    (TGATE_TABLE, "", r"missing key 'cell'$"),
    (TGATE_TABLE, "[cell.tgate]\n", r"cell.tgate: missing key 'devices'$"),

    # not a table
    (TGATE_TABLE, "[cell]\ntgate = 3\n", r"cell.tgate: expected a table, got 3$"),
    (TGATE_TABLE, '[cell.tgate]\ndevices = "MN MP"\n', r"cell.tgate.devices: expected a table, got 'MN MP'$"),
    ("MN = { w = 0.3, l = 0.5, ng = 1 }", "MN = 0.3", r"cell.tgate.devices.MN: expected a table, got 0.3$"),

    # mistyped or unknown
    (TGATE_TABLE, "[cell.tgate]\ndevice = {}\n", r"cell.tgate: unknown keys \['device'\] \(missing devices\)$"),
    ("MP = {", "mp = {", r"cell.tgate.devices: unknown keys \['mp'\] \(missing MP\)$"),
    ("MN = {", "Mn = {", r"cell.tgate.devices: unknown keys \['Mn'\] \(missing MN\)$"),
    ("MP = { w = 0.3, l = 0.5, ng = 1 }", "MP = { w = 0.3, l = 0.5, ng = 1 }\nMX = { w = 0.3, l = 0.5, ng = 1 }",
     r"cell.tgate.devices: unknown keys \['MX'\]$"),
    ("[cell.tgate.devices]", "[cell.tgat.devices]", r"cell: unknown keys \['tgat'\] \(missing tgate\)$"),
    ("[cell.tgate.devices]", "[cell.bias_gen]\nibias_ua = 0.1\n\n[cell.tgate.devices]",
     r"cell: unknown keys \['bias_gen'\]$"),
    ("[cell.tgate.devices]", "[cell.tgate]\nibias_na = 25.0\n\n[cell.tgate.devices]",
     r"cell.tgate: unknown keys \['ibias_na'\]$"),
    ("[cell.tgate.devices]", OLD_OPAMP_TABLE + "[cell.tgate.devices]", r"cell: unknown keys \['miller_ota'\]$"),
    ("[cell.tgate.devices]", "[cell.miller_ota_a]\ncc_w = 30.0\n\n[cell.tgate.devices]",
     r"cell: unknown keys \['miller_ota_a'\]$"),
    ("f3db_hz = 125.0", "f3dB_hz = 125.0", r"filter: unknown keys \['f3dB_hz'\] \(missing f3db_hz\)$"),
    ("[synth]", "[synthesis]", r": unknown keys \['synthesis'\]$"),
    ("[size]", "[sizing]", r": unknown keys \['sizing'\]$"),
    ("[filter]", "[filters]", r": unknown keys \['filters'\] \(missing filter\)$"),
])
def test_design_tables(design_copy, old, new, message):
    _edit(design_copy, old, new)
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(design_copy)


def test_missing_devices_table(design_copy):
    _drop_table(design_copy, "[cell.tgate.devices]")
    with design_copy.open("a") as stream:
        stream.write("\n[cell.tgate]\n")
    with pytest.raises(design_file.DesignError, match=r"cell.tgate: missing key 'devices'$"):
        design_file.load(design_copy)


# ---------------------------------------------------------------------------
# optional tables
# ---------------------------------------------------------------------------

def _drop_optional(path, header):
    """The design file without one top table, from its header to the next table or ruled title."""
    lines = path.read_text().splitlines(keepends=True)
    start = lines.index(header + "\n")
    end = start + 1
    while end < len(lines) and not lines[end].startswith(("[", "# ---")):
        end += 1
    path.write_text("".join(lines[:start] + lines[end:]))


def test_size_table_is_read_through():
    design = design_file.load(DESIGN)
    assert design["size"]["ibias_na"] == [17.9, 25.0, 32.8]
    assert design["size"]["groups_max"] == 2


@pytest.mark.parametrize("header", ["[size]", "[synth]"])
def test_optional_table_may_be_left_out(design_copy, header):
    _drop_optional(design_copy, header)
    name = header.strip("[]")
    design = design_file.load(design_copy)
    assert name not in design
    assert sorted(design["cell"]) == ["tgate"]


def test_both_optional_tables_may_be_left_out(design_copy):
    _drop_optional(design_copy, "[size]")
    _drop_optional(design_copy, "[synth]")
    assert sorted(design_file.load(design_copy)) == ["cell", "filter"]


# The reader leaves the keys of [size] to the sizer, so a stray key there
# is not refused here.
def test_size_keys_are_left_to_the_sizer(design_copy):
    _edit(design_copy, "groups_max          = 2", "groups_max          = 2\ngroups_most         = 3")
    assert design_file.load(design_copy)["size"]["groups_most"] == 3


@pytest.mark.parametrize("text, message", [
    ("cell.miller_ota = { cc_w = 20.0 }\n", r"cell: unknown keys \['miller_ota'\]$"),
    ("miller_ota = { cc_w = 20.0 }\n", r": unknown keys \['miller_ota'\]$"),
])
def test_stray_opamp_key_refused(tmp_path, text, message):
    path = tmp_path / "stray.toml"
    path.write_text(text + DESIGN.read_text())
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(path)


@pytest.mark.parametrize("text, message", [
    ('filter = 3\ncell = {}\n', r"filter: expected a table, got 3$"),
    ('cell = 3\n[filter]\nname = "x"\nkit = "ihp-sg13g2"\norder = 6\nf3db_hz = 125.0\n'
     'fclk_hz = 8000.0\nvdd = 1.2\nvcm = 0.6\n', r"cell: expected a table, got 3$"),
    ('[filter]\nname = "x"\n', r"missing key 'cell'$"),
])
def test_top_tables(tmp_path, text, message):
    path = tmp_path / "bare.toml"
    path.write_text(text)
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("spread_limit        = 20.0", "spread_limt         = 20.0",
     r"synth: unknown keys \['spread_limt'\] \(missing spread_limit\)$"),
    ("spread_limit        = 20.0", "spread_limit        = 20.0\nspread_max          = 6.0",
     r"synth: unknown keys \['spread_max'\]$"),
    ("spread_limit        = 20.0", "", r"synth: missing key 'spread_limit'$"),
])
def test_synth_keys(design_copy, old, new, message):
    _edit(design_copy, old, new)
    with pytest.raises(synth.SynthError, match=message):
        synth.settings(design_file.load(design_copy))


@pytest.mark.parametrize("data, message", [
    ({"synth": {}}, r"no \[filter\] table"),
    ({"filter": 3, "synth": {}}, r"no \[filter\] table"),
    ({"filter": {"order": 6, "f3db_hz": 125.0, "fclk_hz": 8000.0}}, r"no \[synth\] table"),
])
def test_synth_tables(data, message):
    with pytest.raises(synth.SynthError, match=message):
        synth.settings(data)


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


@pytest.mark.parametrize("value", ["0.0", "-0.3", '"0.3"'])
def test_cell_value_must_be_positive(design_copy, value):
    _edit(design_copy, "MP = { w = 0.3,", f"MP = {{ w = {value},")
    with pytest.raises(design_file.DesignError, match=r"cell.tgate.devices.MP.w: expected a positive number"):
        design_file.load(design_copy)


# ---------------------------------------------------------------------------
# numbers that are not finite, and booleans
# ---------------------------------------------------------------------------

# TOML reads nan and inf as floats, and each of these rendered a netlist
# (l=nanu, dc nan, w=infu) or ended in a traceback before it was refused.
@pytest.mark.parametrize("old, new, message", [
    ("MN = { w = 0.3, l = 0.5,", "MN = { w = 0.3, l = nan,",
     r"cell.tgate.devices.MN.l: expected a finite number, got nan$"),
    ("MN = { w = 0.3,", "MN = { w = nan,", r"cell.tgate.devices.MN.w: expected a finite number, got nan$"),
    ("MN = { w = 0.3,", "MN = { w = inf,", r"cell.tgate.devices.MN.w: expected a finite number, got inf$"),
    ("MP = { w = 0.3, l = 0.5,", "MP = { w = 0.3, l = -nan,",
     r"cell.tgate.devices.MP.l: expected a finite number, got nan$"),
    ("MP = { w = 0.3,", "MP = { w = +inf,", r"cell.tgate.devices.MP.w: expected a finite number, got inf$"),
    ("vdd     = 1.2", "vdd     = inf", r"filter.vdd: expected a finite number, got inf$"),
    ("vcm     = 0.6", "vcm     = -inf", r"filter.vcm: expected a finite number, got -inf$"),
    ("f3db_hz = 125.0", "f3db_hz = nan", r"filter.f3db_hz: expected a finite number, got nan$"),
    ("fclk_hz = 8000.0", "fclk_hz = inf", r"filter.fclk_hz: expected a finite number, got inf$"),
])
def test_design_number_not_finite(design_copy, old, new, message):
    _edit(design_copy, old, new)
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(design_copy)


@pytest.mark.parametrize("old, new, message", [
    ("unit_w_um           = 5.77", "unit_w_um           = inf", r"synth.unit_w_um: expected a finite number, got inf$"),
    ("smallest_units_step = 0.25", "smallest_units_step = inf",
     r"synth.smallest_units_step: expected a finite number, got inf$"),
    ("spread_limit        = 20.0", "spread_limit        = nan", r"synth.spread_limit: expected a finite number, got nan$"),
    ("tnode_switch_ff     = 0.52", "tnode_switch_ff     = -inf",
     r"synth.tnode_switch_ff: expected a finite number, got -inf$"),
    ("noise_band_hz       = [0.1, 125.0]", "noise_band_hz       = [0.1, nan]",
     r"synth.noise_band_hz: expected a finite number, got nan$"),
])
def test_synth_number_not_finite(design_copy, old, new, message):
    _edit(design_copy, old, new)
    with pytest.raises(synth.SynthError, match=message):
        synth.settings(design_file.load(design_copy))


@pytest.mark.parametrize("edge, clock", [(float("nan"), 8000.0), (125.0, float("inf"))])
def test_prototype_refuses_a_number_not_finite(edge, clock):
    with pytest.raises(synth.SynthError, match="edge and clock must be finite"):
        synth.prototype(6, edge, clock)


@pytest.mark.parametrize("edge, clock", [(True, 8000.0), (125.0, "8000")])
def test_prototype_refuses_what_is_not_a_number(edge, clock):
    with pytest.raises(synth.SynthError, match="edge and clock must be numbers"):
        synth.prototype(6, edge, clock)


@pytest.mark.parametrize("old, new, message", [
    ("vdd     = 1.2", "vdd     = true", r"filter.vdd: expected a positive number, got True$"),
    ("MN = { w = 0.3, l = 0.5,", "MN = { w = 0.3, l = true,",
     r"cell.tgate.devices.MN.l: expected a positive number, got True$"),
    ("MP = { w = 0.3,", "MP = { w = false,", r"cell.tgate.devices.MP.w: expected a positive number, got False$"),
    ("MN = { w = 0.3, l = 0.5, ng = 1 }", "MN = { w = 0.3, l = 0.5, ng = true }",
     r"cell.tgate.devices.MN.ng: expected a whole number >= 1, got True$"),
])
def test_design_boolean_for_a_number(design_copy, old, new, message):
    _edit(design_copy, old, new)
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(design_copy)


def test_synth_boolean_for_a_number(design_copy):
    _edit(design_copy, "spread_limit        = 20.0", "spread_limit        = true")
    with pytest.raises(synth.SynthError, match=r"synth.spread_limit: expected a positive number, got True$"):
        synth.settings(design_file.load(design_copy))


@pytest.mark.parametrize("command", ["synth", "netlist"])
def test_cli_refuses_a_number_not_finite(design_copy, tmp_path, command):
    _edit(design_copy, "MN = { w = 0.3,", "MN = { w = nan,")
    result = subprocess.run([sys.executable, "-m", "erisc", command, str(design_copy),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == "erisc: cell.tgate.devices.MN.w: expected a finite number, got nan\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    ("vcm     = 0.6", "vcm     = 1.5", "filter.vcm: 1.5 V is not below vdd (1.2 V)"),
    ("MN = { w = 0.3, l = 0.5, ng = 1 }\n", "", "cell.tgate.devices: missing key 'MN'"),
    (TGATE_TABLE, "[cell.tgate]\n", "cell.tgate: missing key 'devices'"),
    (TGATE_TABLE, "[cell]\ntgate = 3\n", "cell.tgate: expected a table, got 3"),
    ("MP = {", "Mp = {", "cell.tgate.devices: unknown keys ['Mp'] (missing MP)"),
    ("[cell.tgate.devices]", OLD_OPAMP_TABLE + "[cell.tgate.devices]", "cell: unknown keys ['miller_ota']"),
])
def test_cli_design_refused(design_copy, tmp_path, old, new, message):
    _edit(design_copy, old, new)
    result = subprocess.run([sys.executable, "-m", "erisc", "netlist", str(design_copy),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == f"erisc: {message}\n"
    assert not (tmp_path / "out").exists()
