# ---------------------------------------------------------------------------
# test_records.py  non-finite numbers refused by every reader
# ---------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, DESIGN, synth_record
from erisc import cli, netlist, probe, records, scnet, sized, verify
from erisc import design as design_file
from erisc.post import ota
from erisc.post import probe as post_probe
from erisc.synth import SynthError
from erisc.synth.settings import settings

sys.path.insert(0, str(CASES))
from synth_grid import GridError, read_grid   # noqa: E402

# Spellings that Python's float() reads as infinite or NaN. ngspice prints
# inf, -inf, nan and -nan, and 1e309 is the first power of ten past the
# largest double.
INFINITE = ["inf", "-inf", "+inf", "INF", "Infinity", "-Infinity", "infinity", "1e999", "-1e999", "1e309"]
NAN = ["nan", "-nan", "NaN"]
NON_FINITE = INFINITE + NAN

# the shorter set for the file readers, NaN beside the infinities
FILE_FORMS = ["inf", "-inf", "Infinity", "1e999", "-1e999", "nan"]


def replaced(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def refused(text):
    return rf"'{re.escape(text)}' is not finite"


# ---------------------------------------------------------------------------
# shared readers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", NON_FINITE)
def test_number_refuses_non_finite(text):
    with pytest.raises(ValueError, match=rf"^here: {refused(text)}$"):
        records.number(text, "here")


@pytest.mark.parametrize("text, value", [("1e308", 1e308), ("-1e308", -1e308), ("1.7976931348623157e308", 1.7976931348623157e308)])
def test_number_keeps_the_largest_finite(text, value):
    assert records.number(text, "here") == value


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("line, where", [("gain {}\n", 1), ("tones 20 {}\n", 2)], ids=["value", "list"])
def test_setup_refuses_non_finite(tmp_path, text, line, where):
    lines = ["gain 2\n", "tones 20 100\n"]
    lines[where - 1] = line.format(text)
    path = tmp_path / "setup.txt"
    path.write_text("".join(lines))
    with pytest.raises(ValueError, match=rf"^setup\.txt line {where}: {refused(text)}$"):
        records.read_setup(path, ("gain", "tones"), lists=("tones",))


def test_setup_control_is_read(tmp_path):
    path = tmp_path / "setup.txt"
    path.write_text("gain 1e308\ntones 20 -1e308\n")
    assert records.read_setup(path, ("gain", "tones"), lists=("tones",)) == {"gain": 1e308, "tones": [20.0, -1e308]}


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("column", [0, 1])
def test_table_refuses_non_finite(tmp_path, text, column):
    row = ["2e-4", "0.3"]
    row[column] = text
    path = tmp_path / "table.dat"
    path.write_text("# time value\n0 0.1\n1e-4 0.2\n" + " ".join(row) + "\n")
    with pytest.raises(ValueError, match=rf"^table\.dat line 4: {refused(text)}$"):
        records.read_table(path, 2)


# ---------------------------------------------------------------------------
# verify, the ideal-switch check
# ---------------------------------------------------------------------------

VERIFY_SETUP = {
    "fclk_hz":        "8000",
    "tones_hz":       "20 100",
    "amplitude_v":    "0.1",
    "settle_periods": "640",
    "record_periods": "1600",
    "sample_phase":   "0.489",
    "max_step_s":     "5.625e-05",
}


def setup_file(path, values, key=None, text=None):
    """values written as 'name value' lines, with the value of key replaced by text."""
    values = dict(values)
    if key is not None:
        values[key] = text
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def verify_setup(folder, key=None, text=None):
    # the first tone stays, so that a bad second tone is what is refused
    if key == "tones_hz":
        text = f"20 {text}"
    return setup_file(folder / "fl_filter_tran_setup.txt", VERIFY_SETUP, key, text)


def test_verify_setup_control_is_read(tmp_path):
    setup = verify.read_setup(verify_setup(tmp_path))
    assert setup["tones_hz"] == [20.0, 100.0]
    assert setup["bins"] == [4, 20]


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("key", list(VERIFY_SETUP))
def test_verify_setup_refuses_non_finite(tmp_path, key, text):
    line = list(VERIFY_SETUP).index(key) + 1
    with pytest.raises(verify.VerifyError, match=rf"^fl_filter_tran_setup\.txt line {line}: {refused(text)}$"):
        verify.read_setup(verify_setup(tmp_path, key, text))


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("column", [0, 1], ids=["time", "vout"])
def test_verify_record_refuses_non_finite(tmp_path, text, column):
    row = ["2e-4", "0.3"]
    row[column] = text
    path = tmp_path / "fl_filter_tran.dat"
    path.write_text("0 0.1\n1e-4 0.2\n" + " ".join(row) + "\n")
    with pytest.raises(verify.VerifyError, match=rf"^fl_filter_tran\.dat line 3: {refused(text)}$"):
        verify.read_record(path)


def test_verify_record_control_is_read(tmp_path):
    path = tmp_path / "fl_filter_tran.dat"
    path.write_text("0 0.1\n1e-4 0.2\n2e-4 -1e308\n")
    time, value = verify.read_record(path)
    assert list(time) == [0.0, 1e-4, 2e-4]
    assert list(value) == [0.1, 0.2, -1e308]


# ---------------------------------------------------------------------------
# probe post script
# ---------------------------------------------------------------------------

def probe_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for case, target in (("probe_log.txt", "probe.log"), ("probe_tight.dat", "probe_out.dat"),
                         ("probe_setup.txt", "probe_setup.txt")):
        shutil.copy(CASES / case, folder / target)
    return folder


def test_probe_control_is_read(tmp_path):
    folder = probe_folder(tmp_path)
    setup = post_probe.read_setup(folder)
    assert setup["periods"] == 4
    assert post_probe.read_log(folder) == (0.5, 202, 460)
    assert post_probe.read_samples(folder, setup).shape == (4, 2)


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("old, line", [
    ("periods 4", 1),
    ("period_s 0.000125", 2),
    ("sample_s 0.0001", 3),
    ("tone_hz 4000", 4),
    ("max_step_s 0.0001", 5),
], ids=["periods", "period_s", "sample_s", "tone_hz", "max_step_s"])
def test_probe_setup_refuses_non_finite(tmp_path, old, line, text):
    folder = probe_folder(tmp_path)
    replaced(folder / "probe_setup.txt", old, f"{old.split()[0]} {text}")
    with pytest.raises(post_probe.PostError, match=rf"^probe_setup\.txt line {line}: {refused(text)}$"):
        post_probe.read_setup(folder)


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("old, line", [
    ("Transient iterations = 460", 36),
    ("Transient timepoints = 202", 41),
    ("Transient analysis time = 0.5", 50),
], ids=["iterations", "timepoints", "analysis_time"])
def test_probe_log_refuses_non_finite(tmp_path, old, line, text):
    folder = probe_folder(tmp_path)
    replaced(folder / "probe.log", old, f"{old.split('=')[0]}= {text}")
    with pytest.raises(post_probe.PostError, match=rf"^probe\.log line {line}: {refused(text)}$"):
        post_probe.read_log(folder)


@pytest.mark.parametrize("text", FILE_FORMS)
def test_probe_record_refuses_non_finite(tmp_path, text):
    folder = probe_folder(tmp_path)
    replaced(folder / "probe_out.dat", "6.99999999999999956e-01", text)
    setup = post_probe.read_setup(folder)
    with pytest.raises(post_probe.PostError, match=rf"^probe_out\.dat line 2: {refused(text)}$"):
        post_probe.read_samples(folder, setup)


def test_probe_figures_stop_at_a_non_finite_log(tmp_path):
    folder = probe_folder(tmp_path)
    replaced(folder / "probe.log", "Transient analysis time = 0.5", "Transient analysis time = inf")
    errors = [str(item) for item in post_probe.figures(folder) if isinstance(item, post_probe.PostError)]
    assert errors == ["probe.log line 50: 'inf' is not finite"]


# ---------------------------------------------------------------------------
# ota post script
# ---------------------------------------------------------------------------

OTA_SETUP = {
    "beta_min":        "0.3",
    "vcm":             "0.6",
    "step_v":          "0.15",
    "half_period_s":   "6.25e-05",
    "tran_stop_s":     "0.00025",
    "tran_max_step_s": "1e-08",
    "steps":           "2",
    "ac_stop_hz":      "1e+08",
    "ac_points":       "181",
    "swing_points":    "91",
    "en_s":            "6.25e-05",
    "release_s":       "0.0001875",
    "noise_stop_hz":   "1e+06",
    "noise_points":    "141",
    "band_low_hz":     "0.1",
    "band_high_hz":    "125",
    "white_hz":        "1e+05",
    "members":         "2",
    "ibias_a":         "2.5e-08",
    "member_s1_i1":    "2.25 2.06 11.3",
    "member_s3_i1":    "3.42 2.33 8.77",
}


def ota_setup(folder, key=None, text=None):
    # a member line keeps its first value, so that a bad second one is refused
    if key is not None and key.startswith("member_"):
        text = f"{OTA_SETUP[key].split()[0]} {text}"
    return setup_file(folder / "ota_setup.txt", OTA_SETUP, key, text)


def test_ota_setup_control_is_read(tmp_path):
    setup = ota.read_setup(ota_setup(tmp_path))
    assert (setup["vcm"], setup["steps"], setup["ac_points"]) == (0.6, 2, 181)
    assert (setup["members"], setup["noise_points"], setup["ibias_a"]) == (2, 141, 2.5e-08)
    assert setup["member_figures"] == {
        "s1_i1": {"white_gain": 2.25, "flicker_gain": 2.06, "folded_uv": 11.3},
        "s3_i1": {"white_gain": 3.42, "flicker_gain": 2.33, "folded_uv": 8.77},
    }


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("key", list(OTA_SETUP))
def test_ota_setup_refuses_non_finite(tmp_path, key, text):
    line = list(OTA_SETUP).index(key) + 1
    with pytest.raises(ota.PostError, match=rf"^ota_setup\.txt line {line}: {refused(text)}$"):
        ota.read_setup(ota_setup(tmp_path, key, text))


@pytest.mark.parametrize("text", FILE_FORMS)
@pytest.mark.parametrize("column", [0, 1, 2], ids=["frequency", "real", "imaginary"])
def test_ota_loop_refuses_non_finite(tmp_path, text, column):
    row = ["1000", "10", "-1"]
    row[column] = text
    path = tmp_path / "ota_unity.dat"
    path.write_text("10 100 -1\n100 50 -5\n" + " ".join(row) + "\n")
    with pytest.raises(ota.PostError, match=rf"^ota_unity\.dat line 3: {refused(text)}$"):
        ota.read_loop(path, 3, 1000)


def test_ota_loop_control_is_read(tmp_path):
    path = tmp_path / "ota_unity.dat"
    path.write_text("10 100 -1\n100 50 -5\n1000 10 -1\n")
    frequency, loop = ota.read_loop(path, 3, 1000)
    assert list(frequency) == [10.0, 100.0, 1000.0]
    assert loop[2] == 10 - 1j


# ---------------------------------------------------------------------------
# scnet, the verification netlist reader
# ---------------------------------------------------------------------------

# Python's float() would take the first four, and the pattern of a SPICE
# number does not.
@pytest.mark.parametrize("text, exponent, message", [
    ("inf",       0,   r"'inf' is not a number"),
    ("-inf",      0,   r"'-inf' is not a number"),
    ("Infinity",  0,   r"'Infinity' is not a number"),
    ("nan",       0,   r"'nan' is not a number"),
    ("1e999",     0,   r"'1e999' is not finite"),
    ("-1e999",    0,   r"'-1e999' is not finite"),
    ("1e309",     0,   r"'1e309' is not finite"),
    ("1e303meg",  0,   r"'1e303meg' is not finite"),
    ("1e309f",    -15, r"'1e309f' is not finite"),
])
def test_scnet_value_refuses_non_finite(text, exponent, message):
    with pytest.raises(ValueError, match=rf"^{message}$"):
        scnet.parse_value(text, exponent)


@pytest.mark.parametrize("text, exponent, value", [
    ("1e308",     0,   1e308),
    ("1e302meg",  0,   1e308),
    ("1e308f",    -15, 1e308),
])
def test_scnet_value_keeps_the_largest_finite(text, exponent, value):
    assert scnet.parse_value(text, exponent) == value


@pytest.mark.parametrize("old, new, line, message", [
    ("Xf_2 x VOUT cap_cmim w=5.77u l=5.77u", "Cf2 x VOUT 1e999", 8, r"Cf2: value '1e999' is not finite"),
    ("Xf_2 x VOUT cap_cmim w=5.77u l=5.77u", "Cf2 x VOUT inf", 8, r"Cf2: value 'inf' is not a number"),
    ("Xf_2 x VOUT cap_cmim w=5.77u l=5.77u", "Cf2 x VOUT nan", 8, r"Cf2: value 'nan' is not a number"),
    ("Xs_1 r l cap_cmim w=5.77u", "Xs_1 r l cap_cmim w=1e999u", 13, r"Xs_1: w= '1e999u' is not finite"),
    ("Xs_1 r l cap_cmim w=5.77u", "Xs_1 r l cap_cmim w=-inf", 13, r"Xs_1: w= '-inf' is not a number"),
    ("Xs_1 r l cap_cmim w=5.77u l=5.77u", "Xs_1 r l cap_cmim w=5.77u l=1e999", 13,
     r"Xs_1: l= '1e999' is not finite"),
    ("Eop VOUT 0 0 x 1e6", "Eop VOUT 0 0 x 1e999", 6, r"Eop: gain '1e999' is not finite"),
    ("Eop VOUT 0 0 x 1e6", "Eop VOUT 0 0 x Infinity", 6, r"Eop: gain 'Infinity' is not a number"),
])
def test_scnet_netlist_refuses_non_finite(tmp_path, old, new, line, message):
    path = tmp_path / "scnet_base.spice"
    shutil.copy(CASES / "scnet_base.spice", path)
    replaced(path, old, new)
    with pytest.raises(scnet.ScnetError, match=rf"^scnet_base\.spice line {line}: {message}$"):
        scnet.read(path)


# ---------------------------------------------------------------------------
# design file
# ---------------------------------------------------------------------------

# TOML reads inf, nan and a decimal exponent past the double range as floats.
TOML_FORMS = [("inf", "inf"), ("+inf", "inf"), ("-inf", "-inf"), ("1e999", "inf"), ("-1e999", "-inf"),
              ("1e309", "inf"), ("nan", "nan"), ("-nan", "nan")]


@pytest.mark.parametrize("text, shown", TOML_FORMS)
@pytest.mark.parametrize("old, new, key", [
    ("vdd     = 1.2", "vdd     = {}", "filter.vdd"),
    ("f3db_hz = 125.0", "f3db_hz = {}", "filter.f3db_hz"),
    ("MN = { w = 0.3,", "MN = {{ w = {},", "cell.tgate.devices.MN.w"),
    ("MP = { w = 0.3,", "MP = {{ w = {},", "cell.tgate.devices.MP.w"),
    ("MP = { w = 0.3, l = 0.5,", "MP = {{ w = 0.3, l = {},", "cell.tgate.devices.MP.l"),
])
def test_design_refuses_non_finite(design_copy, old, new, key, text, shown):
    replaced(design_copy, old, new.format(text))
    with pytest.raises(design_file.DesignError, match=rf"^{re.escape(key)}: expected a finite number, got {shown}$"):
        design_file.load(design_copy)


def test_design_keeps_the_largest_finite(design_copy):
    replaced(design_copy, "vdd     = 1.2", "vdd     = 1e308")
    assert design_file.load(design_copy)["filter"]["vdd"] == 1e308


def test_design_refuses_the_javascript_spelling(design_copy):
    replaced(design_copy, "vdd     = 1.2", "vdd     = Infinity")
    with pytest.raises(design_file.DesignError, match=r"not a readable TOML file"):
        design_file.load(design_copy)


@pytest.mark.parametrize("text, shown", TOML_FORMS)
@pytest.mark.parametrize("old, new, key", [
    ("unit_w_um           = 5.77", "unit_w_um           = {}", "synth.unit_w_um"),
    ("noise_band_hz       = [0.1, 125.0]", "noise_band_hz       = [0.1, {}]", "synth.noise_band_hz"),
])
def test_synth_settings_refuse_non_finite(design_copy, old, new, key, text, shown):
    replaced(design_copy, old, new.format(text))
    with pytest.raises(SynthError, match=rf"^{re.escape(key)}: expected a finite number, got {shown}$"):
        settings(design_file.load(design_copy))


# ---------------------------------------------------------------------------
# synthesis record
# ---------------------------------------------------------------------------

# JSON in Python reads Infinity, -Infinity, NaN and a decimal exponent past
# the double range as floats.
JSON_FORMS = [("Infinity", "inf"), ("-Infinity", "-inf"), ("1e999", "inf"), ("-1e999", "-inf"), ("NaN", "nan")]


def synthesis_record(path, key, text):
    entry = {"load_pf": "1.0", "beta_min": "0.5", "integrating_pf": "0.5"}
    entry[key] = text
    body = ", ".join(f'"{name}": {value}' for name, value in entry.items())
    path.write_text(f'{{"opamps": {{"a": {{{body}}}}}}}\n')
    return path


@pytest.mark.parametrize("text, shown", JSON_FORMS)
@pytest.mark.parametrize("key", ["load_pf", "beta_min", "integrating_pf"])
def test_synthesis_record_refuses_non_finite(tmp_path, key, text, shown):
    record = synthesis_record(tmp_path / "synth.json", key, text)
    with pytest.raises(design_file.DesignError,
                       match=rf"^synthesis record: unreadable op-amp entry a \({key} = {shown}\)$"):
        netlist.render_all(DESIGN, tmp_path / "out", record)
    assert not (tmp_path / "out").exists()


def test_synthesis_record_keeps_the_largest_finite(tmp_path):
    record = synthesis_record(tmp_path / "synth.json", "load_pf", "1e308")
    assert netlist.opamp_worst(json.loads(record.read_text()))["load_pf"] == 1e308


# ---------------------------------------------------------------------------
# sizing record
# ---------------------------------------------------------------------------

def sizing_record(path, place, text):
    """The hand sizing record with the number at place (a key path) written as text."""
    record = json.loads((CASES / "sized_hand.json").read_text())
    table = record
    for key in place[:-1]:
        table = table[key]
    table[place[-1]] = "@number@"
    path.write_text(json.dumps(record, indent=1).replace('"@number@"', text))
    return path


SIZING_PLACES = [
    (("finger_w_um",), "sizing record.finger_w_um"),
    (("ibias_na", "nominal"), "sizing record.ibias_na.nominal"),
    (("groups", 0, "load_pf"), "sizing record.groups[0].load_pf"),
    (("groups", 1, "beta_min"), "sizing record.groups[1].beta_min"),
    (("groups", 0, "integrating_pf"), "sizing record.groups[0].integrating_pf"),
    (("groups", 1, "cc", "w"), "sizing record.groups[1].cc.w"),
    (("groups", 0, "devices", "M5", "l"), "sizing record.groups[0].devices.M5.l"),
    (("groups", 1, "noise", "members", "s3_i2", "white_gain"),
     "sizing record.groups[1].noise.members.s3_i2.white_gain"),
    (("groups", 0, "predicted", "idd_ua"), "sizing record.groups[0].predicted.idd_ua"),
]


@pytest.mark.parametrize("text, shown", JSON_FORMS)
@pytest.mark.parametrize("place, where", SIZING_PLACES, ids=[where.split(".", 1)[1] for _, where in SIZING_PLACES])
def test_sizing_record_refuses_non_finite(tmp_path, place, where, text, shown):
    record = sizing_record(tmp_path / "sized.json", place, text)
    with pytest.raises(design_file.DesignError, match=rf"^{re.escape(where)}: expected a finite number, got {shown}$"):
        netlist.render_all(DESIGN, tmp_path / "out", synth_record(), record)
    assert not (tmp_path / "out").exists()


def test_sizing_record_keeps_the_largest_finite(tmp_path):
    record = sizing_record(tmp_path / "sized.json", ("groups", 0, "load_pf"), "1e308")
    assert sized.load(record)["groups"][0]["load_pf"] == 1e308


# ---------------------------------------------------------------------------
# probe runner
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", FILE_FORMS)
def test_probe_periods_refuse_non_finite(tmp_path, capsys, text):
    # joined with '=', because argparse takes a lone -inf for an option
    arguments = ["--netlists", str(tmp_path), "--variant", "plain", f"--periods={text}", "--out", str(tmp_path / "run")]
    with pytest.raises(SystemExit) as stop:
        probe.main(arguments)
    assert stop.value.code == 2
    assert f"argument --periods: invalid int value: '{text}'" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# ---------------------------------------------------------------------------
# layout netlist reader
# ---------------------------------------------------------------------------

def layout_run(tmp_path, length):
    netlist_path = tmp_path / "tgate.spice"
    shutil.copy(CASES / "layout_garbled.spice", netlist_path)
    replaced(netlist_path, "l=0.5x", f"l={length}")
    out = tmp_path / "out.gds"
    command, env = cli.klayout_call("tgate", netlist_path, out)
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    return result, out


@pytest.mark.parametrize("text", ["inf", "nan"])
def test_layout_length_refuses_inf_and_nan(tmp_path, text):
    result, out = layout_run(tmp_path, text)
    assert result.returncode != 0
    assert f"tgate.spice:6: '{text}' is not a length" in result.stderr
    assert not out.exists()


# The reader matches 1e999u as a number with a unit and passes the infinite
# length on, so the kit's nmos PCell fails on it and the message names the
# device and Activ, not the value.
def test_layout_length_refuses_past_the_double_range(tmp_path):
    result, out = layout_run(tmp_path, "1e999u")
    assert result.returncode != 0
    assert "tgate.spice:6: '1e999u'" in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert not out.exists()


# ---------------------------------------------------------------------------
# synthesis grid
# ---------------------------------------------------------------------------

GRID_CASE = """[[case]]
order           = 2
ratio           = 64
fclk_hz         = 8000.0
stopband_hz     = 300.0
stopband_db_min = 14.0
outcome         = "synthesised"
units           = 60
"""


def test_grid_control_is_read(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text(GRID_CASE.replace("8000.0", "1e308"))
    assert read_grid(path)[0]["fclk_hz"] == 1e308


@pytest.mark.parametrize("text, shown", TOML_FORMS)
@pytest.mark.parametrize("old, key", [("8000.0", "fclk_hz"), ("300.0", "stopband_hz"), ("14.0", "stopband_db_min")])
def test_grid_refuses_non_finite(tmp_path, old, key, text, shown):
    path = tmp_path / "grid.toml"
    path.write_text(GRID_CASE.replace(old, text))
    with pytest.raises(GridError, match=rf"'{key}' must be a positive number, got {shown}$"):
        read_grid(path)
