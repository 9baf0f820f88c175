# ---------------------------------------------------------------------------
# test_size.py  op-amp sizer against hand figures and ngspice
# ---------------------------------------------------------------------------

import atexit
import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, DESIGN, ROOT, synth_record
from erisc import design as design_file
from erisc import lut, netlist
from erisc import size as sizer

LIMITS = ROOT / "signoff" / "ecg_lpf.limits.toml"
RECORD = ROOT / "cells" / "sized.json"
SIGNOFF = ROOT / "signoff" / "ecg_lpf.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@functools.lru_cache(maxsize=None)
def tables():
    """Full gm/ID tables of the limits file, swept once a session."""
    folder = Path(tempfile.mkdtemp(prefix="erisc-lut-"))
    atexit.register(shutil.rmtree, folder, True)
    lut.build(LIMITS, folder, jobs=2, command="test_size")
    return folder


@functools.lru_cache(maxsize=None)
def devices():
    return sizer.Devices(tables(), sizer.corners(LIMITS))


def context(name, members=None):
    design = design_file.load(DESIGN)
    spec = sizer.targets(design)
    record = json.loads(synth_record().read_text())
    amps = sizer.opamps(record)
    order = sorted(amps, key=lambda opamp: amps[opamp].load_pf)
    members = members or (order[-1:] if name == "b" else order[:-1])
    group = sizer.group_of(name, members, amps)
    found = sizer.Context(devices(), spec, sizer.corners(LIMITS), record, amps, group,
                          sizer.noise_budget_uv(record, len(members)), design["filter"]["vcm"])
    found.gain_db = spec["gain_db_min"]
    return found


def run_ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(lut.spiceinit(lut.kit_ngspice()))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


# ---------------------------------------------------------------------------
# design file targets
# ---------------------------------------------------------------------------

def size_table(text, key, value):
    return re.sub(rf"^{key}\s*=.*$", f"{key} = {value}", text, count=1, flags=re.M)


@pytest.mark.parametrize("key, value, message", [
    ("ibias_na", "[25.0, 17.9, 32.8]", r"size.ibias_na: expected low < nominal < high"),
    ("ibias_na", "[17.9, 25.0]", r"size.ibias_na: expected \[low, nominal, high\]"),
    ("groups_max", "3", r"size.groups_max: at most 2 groups, got 3"),
    ("groups_max", "0", r"size.groups_max: expected a whole number >= 1, got 0"),
    ("gbw_khz_min", "nan", r"size.gbw_khz_min: expected a finite number"),
    ("margin_pct", "-1.0", r"size.margin_pct: expected a positive number"),
    ("lut", '""', r"size.lut: expected a path"),
])
def test_bad_targets_are_refused(design_copy, key, value, message):
    design_copy.write_text(size_table(design_copy.read_text(), key, value))
    with pytest.raises(sizer.SizeError, match=message):
        sizer.targets(design_file.load(design_copy))


def test_missing_and_unknown_targets_are_refused(design_copy):
    text = design_copy.read_text()
    design_copy.write_text(re.sub(r"^wake_us_max\s*=.*\n", "", text, flags=re.M))
    with pytest.raises(sizer.SizeError, match=r"size: missing key 'wake_us_max'"):
        sizer.targets(design_file.load(design_copy))
    design_copy.write_text(text.replace("wake_us_max ", "wake_us_maxi"))
    with pytest.raises(sizer.SizeError, match=r"size: unknown keys \['wake_us_maxi'\]"):
        sizer.targets(design_file.load(design_copy))
    design_copy.write_text(text.replace("[size]", "[sizes]"))
    with pytest.raises(design_file.DesignError, match=r"unknown keys \['sizes'\]"):
        design_file.load(design_copy)


def test_bias_range_is_the_hand_estimate():
    # 25 nA x 0.777 / (0.989 x 1.10) and 25 nA x 1.193 / (1.010 x 0.90)
    spec = sizer.targets(design_file.load(DESIGN))
    assert spec["ibias_na"]["low"] == pytest.approx(25 * 0.777 / (0.989 * 1.10), abs=0.05)
    assert spec["ibias_na"]["high"] == pytest.approx(25 * 1.193 / (1.010 * 0.90), abs=0.05)


# ---------------------------------------------------------------------------
# synthesis record
# ---------------------------------------------------------------------------

def test_opamps_of_the_synthesis_record():
    amps = sizer.opamps(json.loads(synth_record().read_text()))
    assert sorted(amps) == ["s1_i1", "s1_i2", "s2_i1", "s2_i2", "s3_i1", "s3_i2"]
    assert amps["s3_i2"].output == "VOUT"
    assert amps["s3_i2"].load_pf == pytest.approx(3.4135, rel=1e-3)
    assert amps["s3_i1"].beta_min == pytest.approx(0.5246, rel=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda record: record.pop("noise_gains"), r"synthesis record: missing 'noise_gains'"),
    (lambda record: record["opamps"]["s1_i1"].pop("phases"), r"unreadable op-amp s1_i1"),
    (lambda record: record["opamps"]["s2_i1"].update(load_pf=-1.0), r"op-amp s2_i1 has load_pf = -1.0"),
    (lambda record: record["opamps"]["s2_i1"].update(load_pf="0.5"), r"unreadable op-amp s2_i1|load_pf = '0.5'"),
    (lambda record: record["opamps"].clear(), r"synthesis record has no op-amps"),
])
def test_garbled_synthesis_records_are_refused(edit, message):
    record = json.loads(synth_record().read_text())
    edit(record)
    with pytest.raises(sizer.SizeError, match=message):
        sizer.opamps(record)


def test_missing_records_and_tables_are_refused(tmp_path):
    with pytest.raises(sizer.SizeError, match=r"no synthesis record"):
        sizer.size(DESIGN, synth_path=tmp_path / "synth.json", lut_folder=tables())
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(sizer.SizeError, match=r"not a readable synthesis record"):
        sizer.size(DESIGN, synth_path=garbled, lut_folder=tables())
    with pytest.raises(sizer.SizeError, match=r"tables: .*run 'erisc lut' first"):
        sizer.size(DESIGN, synth_path=synth_record(), lut_folder=tmp_path / "nolut")
    with pytest.raises(sizer.SizeError, match=r"no limits file"):
        sizer.corners(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# noise budget and folded noise, by hand
# ---------------------------------------------------------------------------

def test_noise_budget_by_hand():
    record = json.loads(synth_record().read_text())
    total = record["noise"]["total_uvrms"]
    assert total == pytest.approx(129.03, abs=0.01)
    assert sizer.noise_budget_uv(record) == pytest.approx(129.03 / math.sqrt(6), rel=1e-4)
    assert sizer.noise_budget_uv(record, 5) == pytest.approx(117.79, abs=0.01)
    record["noise"].pop("total_uvrms")
    with pytest.raises(sizer.SizeError, match="no noise total"):
        sizer.noise_budget_uv(record)


def test_folded_noise_by_hand():
    # 4 kT / (3 Cc) x beta at the input, per sample, a 2 x 124.9 / 8000 share in band
    per_sample = 4 * 1.380649e-23 * 300.15 / 3e-12
    assert math.sqrt(per_sample * 2 * 124.9 / 8000) * 1e6 == pytest.approx(13.135, abs=0.002)
    assert sizer.folded_uv(1.0, 1.0, 27, (0.1, 125), 8000) == pytest.approx(13.135, abs=0.002)
    assert sizer.folded_uv(0.5246, 1.0, 27, (0.1, 125), 8000) == pytest.approx(9.514, abs=0.002)
    assert sizer.folded_uv(1.0, 4.0, 27, (0.1, 125), 8000) == pytest.approx(13.135 / 2, abs=0.002)


def test_member_noise_takes_each_gain_on_its_own_part():
    found = context("a")
    candidate = sizer.Candidate(20.0, 4.0, 8, 4.0, 4, 4.0, 6, 20, 0.5, 10)
    folded = sizer.folded_uv(1.0, candidate.cc_pf, 27, found.band, found.fclk)
    noise = found.member_noise(candidate, (10.0, 2.0), 27)
    opamp = found.amps["s2_i1"]
    expected = math.sqrt((10.0 * opamp.flicker_gain) ** 2 + (2.0 ** 2 + folded ** 2) * opamp.white_gain ** 2)
    assert noise["s2_i1"][0] == pytest.approx(expected, rel=1e-9)
    assert noise["s2_i1"][1] == pytest.approx(folded, rel=1e-9)


# ---------------------------------------------------------------------------
# worst and least picks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_figures_keep_the_worst_corner_in_either_order(order):
    found = context("b")
    found.corners = {name: sizer.corners(LIMITS)[name] for name in order}
    candidate = sizer.candidate_of(json.loads((CASES / "sized_hand.json").read_text())["groups"][1], 1.0)
    result = sizer.figures(found, candidate)
    each = {corner: sizer.point(found, candidate, corner, "nominal") for corner in order}
    assert result["idd_off_na"] == pytest.approx(max(each[corner]["idd_off_na"] for corner in order), rel=1e-9)
    assert result["corners"]["idd_off_na"] == "ff_hot"
    assert result["gain_db"] == pytest.approx(min(each[corner]["gain_db"] for corner in order), rel=1e-9)


@pytest.mark.parametrize("first, second", [((1.10, 1.30), (1.05, 1.40)), ((1.05, 1.40), (1.10, 1.30))])
def test_size_group_keeps_the_least_typical_current(monkeypatch, first, second):
    found = context("b")
    outcomes = iter([({"idd_ua": first[0], "idd_ua_high": first[1]}, []),
                     ({"idd_ua": second[0], "idd_ua_high": second[1]}, [])])
    one = sizer.Candidate(14.0, 4.0, 2, 1.0, 1, 4.0, 2, 30, 0.5, 20)
    two = sizer.Candidate(16.0, 4.0, 2, 1.0, 1, 4.0, 2, 30, 0.5, 20)
    monkeypatch.setattr(sizer, "required_gain_db", lambda _: 60.0)
    monkeypatch.setattr(sizer, "screen", lambda _: [(1.0, 1.0, one), (1.1, 1.0, two)])
    monkeypatch.setattr(sizer, "work_out", lambda *_: next(outcomes))
    monkeypatch.setattr(sizer, "trim", lambda _, candidate, result: (candidate, result))
    candidate, result = sizer.size_group(found, keep=2)
    assert result["idd_ua"] == 1.05
    assert candidate is (one if first[0] < second[0] else two)


# ---------------------------------------------------------------------------
# targets just past their limits
# ---------------------------------------------------------------------------

PASSING = {"gain_db": 70.0, "gbw_khz": 400.0, "pm_deg": 70.0, "settle_us": 1.0, "wake_us": 5.0, "swing_mv": 400.0,
           "idd_ua_high": 1.0, "idd_off_na": 1.0, "noise_uv": 10.0, "offset_sigma_mv": 1.0}


# Limits of the design file's targets with their margins and allowances:
# 5 % on most, 10 % on GBW, 0.5 % on the current, and the allowances added.
@pytest.mark.parametrize("name, limit, sense", [
    ("gain_db", 60.0 + 20 * math.log10(1.05) + 0.5, ">="),
    ("gbw_khz", 245.8 * 1.10, ">="),
    ("pm_deg", 60.0 + 5.0 + 3.0, ">="),
    ("settle_us", 10 / 1.05 - 4, "<="),
    ("wake_us", 20 / 1.05 - 4, "<="),
    ("swing_mv", 315.0, ">="),
    ("idd_ua_high", 1.7 / 1.005, "<="),
    ("idd_off_na", 14 / 1.05, "<="),
    ("noise_uv", 129.03 / math.sqrt(6) / 1.05, "<="),
    ("offset_sigma_mv", 3 / 1.05, "<="),
])
def test_each_target_just_past_its_limit(name, limit, sense):
    found = context("b")
    step = 1e-3 * abs(limit)
    inside = limit + step if sense == ">=" else limit - step
    outside = limit - step if sense == ">=" else limit + step
    assert sizer.misses(found, {**PASSING, name: inside}) == []
    assert [miss[0] for miss in sizer.misses(found, {**PASSING, name: outside})] == [name]
    assert [miss[0] for miss in sizer.misses(found, {**PASSING, name: float("nan")})] == [name]


def test_a_bias_of_one_nanoampere_is_refused_naming_target_and_device():
    # at tt alone, because 1 nA is below the least current that the tables
    # hold for a diode at the hot corners
    found = context("b")
    found.corners = {"tt": sizer.corners(LIMITS)["tt"]}
    for end in found.spec["ibias_na"]:
        found.spec["ibias_na"][end] = 1.0
    with pytest.raises(sizer.SizeError) as refused:
        sizer.size_group(found)
    # A tail of 24 fingers at 1 nA each still reaches GBW with the smallest
    # Miller capacitor, and then the output stage has no current for the
    # phase margin.
    message = str(refused.value)
    assert re.search(r"no size meets phase margin \(the output stage M6/M7 against the load\)", message), message
    assert "IBIAS 1 to 1 nA" in message


def test_required_gain_grows_with_a_tighter_edge_share():
    found = context("b")
    assert sizer.required_gain_db(found) == 60.0
    found.spec["f3db_shift_pct_max"] = 0.1
    assert sizer.required_gain_db(found) > 60.0


# ---------------------------------------------------------------------------
# finite-gain error against a second simulation
# ---------------------------------------------------------------------------

# Ideal-switch deck with each op-amp's gain of 1e6 set to 1035 (60.3 dB),
# tones 20 to 300 Hz, 640 periods of settling and 400 recorded (verify), at
# the working tree of 8ca4d51: the tones at 100 to 160 Hz fell by 0.075 to
# 0.129 dB, which puts the -3 dB edge 0.26 % lower.
SIMULATED_F3DB_SHIFT_PCT = -0.26
PREVIEW_F3DB_SHIFT_PCT = -0.05


def test_finite_gain_shift_against_the_ideal_switch_deck():
    record = json.loads(synth_record().read_text())
    shift, tones = sizer.finite_gain_shift(record, {name: 60.3 for name in record["opamps"]})
    assert shift < 0
    assert 0.5 < shift / SIMULATED_F3DB_SHIFT_PCT < 2.0
    assert 0.05 < tones < 0.25


@pytest.mark.xfail(strict=True, reason="the preview's f3db shift of 0.05 % at 60.3 dB is not reproduced: the formula "
                                       "gives 0.41 % and the ideal-switch deck 0.26 %")
def test_finite_gain_shift_against_the_preview():
    record = json.loads(synth_record().read_text())
    shift, _ = sizer.finite_gain_shift(record, {name: 60.3 for name in record["opamps"]})
    assert 0.5 < shift / PREVIEW_F3DB_SHIFT_PCT < 2.0


# ---------------------------------------------------------------------------
# power-down leakage against ngspice
# ---------------------------------------------------------------------------

def test_stacked_leakage_against_ngspice(tmp_path):
    deck = f"""* stacked leakage at ff_hot
.lib {MODELS}/cornerMOSlv.lib mos_ff
.temp 85
Vd d 0 1.32
X1 d 0 m 0 sg13_lv_nmos w=10u l=4u ng=10
X2 m 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Va a 0 1.32
X3 a 0 0 0 sg13_lv_nmos w=10u l=4u ng=10
.control
set num_threads=1
op
print i(vd)
print i(va)
.endc
.end
"""
    text = run_ngspice(tmp_path, deck)
    stacked, alone = -printed(text, "i(vd)"), -printed(text, "i(va)")
    assert alone / stacked > 5
    table = devices().tables["ff_hot", "nmos"]
    model = sizer.stack_leak(table, 4.0, 10, {"w": 1.0, "l": 0.5}, 1.32, 358.15)
    assert model == pytest.approx(stacked, rel=0.2)
    assert 10 * table.at(4.0, 0.0, 1.32, 0.0)["id"] == pytest.approx(alone, rel=0.05)


# ---------------------------------------------------------------------------
# prediction against the ota testbench
# ---------------------------------------------------------------------------

TOLERANCE = {"gbw_khz": 0.2, "pm_deg": 0.2, "settle_us": 0.2, "idd_ua": 0.2, "noise_in_uv": 0.3}


@pytest.fixture(scope="module")
def bench_b(tmp_path_factory):
    """Group b of the committed sizing record in its ota testbench at tt and the nominal bias."""
    folder = tmp_path_factory.mktemp("bench_b")
    netlist.render_all(DESIGN, folder / "netlist", synth_record(), RECORD)
    deck = (folder / "netlist" / "benches" / "ota_b.sp").read_text()
    head = [deck.split("\n", 1)[0],
            f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerCAP.lib cap_typ", ".temp 27",
            ".param vdd=1.2", f".include {folder / 'netlist' / 'cells' / 'miller_ota_b.spice'}"]
    run = run_ngspice(folder, "\n".join(head) + "\n" + deck.split("\n", 1)[1])
    post = subprocess.run([sys.executable, "-m", "erisc.post.ota"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=120)
    assert post.returncode == 0, post.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", post.stdout, re.M)}
    figures.update(gain_db=printed(run, "gain_db"), idd_ua=printed(run, "idd_ua"))
    return figures


def predicted_b():
    record = json.loads(RECORD.read_text())
    entry = next(group for group in record["groups"] if group["name"] == "b")
    found = context("b", entry["members"])
    return sizer.point(found, sizer.candidate_of(entry, record["finger_w_um"]), "tt", "nominal")


def test_predicted_gain_against_the_testbench_at_tt(bench_b):
    assert abs(predicted_b()["gain_db"] - bench_b["gain_db"]) < 3.0


@pytest.mark.parametrize("name", [
    "gbw_khz", "pm_deg",
    pytest.param("settle_us", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the VOUT op-amp's falling step slews its 3.4 pF load on the current of "
                            "M7, which the model leaves out (predicted 2.72 us, testbench 3.60 us fall and 2.41 us "
                            "rise at tt)")),
    "idd_ua", "noise_in_uv"])
def test_prediction_against_the_testbench_at_tt(bench_b, name):
    assert predicted_b()[name] == pytest.approx(bench_b[name], rel=TOLERANCE[name]), name


def test_a_halved_cc_misses_the_testbench(bench_b):
    record = json.loads(RECORD.read_text())
    entry = next(group for group in record["groups"] if group["name"] == "b")
    found = context("b", entry["members"])
    candidate = sizer.candidate_of(entry, record["finger_w_um"])
    candidate.cc_side /= math.sqrt(2)
    predicted = sizer.point(found, candidate, "tt", "nominal")
    assert predicted["gbw_khz"] != pytest.approx(bench_b["gbw_khz"], rel=TOLERANCE["gbw_khz"])


# ---------------------------------------------------------------------------
# rows that follow the sizing record
# ---------------------------------------------------------------------------

def rows():
    return {row["name"]: row for row in tomllib.loads(SIGNOFF.read_text())["spec"]}


def test_committed_record_reads_and_serves_every_opamp():
    record = json.loads(RECORD.read_text())
    assert record["generator"] == "erisc size"
    assert sorted(record["opamps"]) == ["s1_i1", "s1_i2", "s2_i1", "s2_i2", "s3_i1", "s3_i2"]
    assert record["opamps"]["s3_i2"] == "b"


@pytest.mark.parametrize("group", ["a", "b"])
def test_current_windows_follow_the_record(group):
    record = json.loads(RECORD.read_text())
    predicted = next(entry for entry in record["groups"] if entry["name"] == group)["predicted"]
    window = rows()[f"ota_{group}_idd_window"]
    assert window["min"] == pytest.approx(predicted["idd_ua"] * 0.94, abs=0.001)
    assert window["max"] == pytest.approx(predicted["idd_ua"] * 1.06, abs=0.001)
    ratio = rows()[f"ota_{group}_idd_ratio"]
    assert ratio["min"] == pytest.approx(predicted["idd_ratio_low"] * 0.94, abs=0.1)
    assert ratio["max"] == pytest.approx(predicted["idd_ratio_high"] * 1.06, abs=0.1)


@pytest.mark.parametrize("group", ["a", "b"])
def test_rows_run_at_the_bias_end_that_bounds_them(group):
    ends = {"gbw": "17.9n", "settle": "17.9n", "wake": "17.9n", "pm": "32.8n", "idd": "32.8n"}
    spec = sizer.targets(design_file.load(DESIGN))
    assert (spec["ibias_na"]["low"], spec["ibias_na"]["high"]) == (17.9, 32.8)
    for row, end in ends.items():
        assert rows()[f"ota_{group}_{row}"]["at"] == {"ibias": [end]}
    for row in ("gain", "swing", "idd_window", "idd_ratio", "idd_off", "noise"):
        assert "at" not in rows()[f"ota_{group}_{row}"]
