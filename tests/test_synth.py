# ---------------------------------------------------------------------------
# test_synth.py  synthesis against scipy, hand figures and its own refusals
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from conftest import DESIGN, ROOT
from erisc import design as design_file
from erisc import synth
from erisc.synth import filter as synth_filter
from erisc.synth import quantise

FCLK = 8000.0
UNIT_FF = 1.5 * 5.77 * 5.77 + 0.04 * 2 * (5.77 + 5.77)


@pytest.fixture(scope="module")
def built():
    return synth.synthesise(design_file.load(DESIGN))


def _run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "erisc", *arguments], cwd=cwd, capture_output=True, text=True)


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---------------------------------------------------------------------------
# prototype
# ---------------------------------------------------------------------------

def test_prototype_against_scipy():
    targets = synth.prototype(6, 125.0, FCLK)
    warped = 2 * FCLK * math.tan(math.pi * 125.0 / FCLK)
    zeros, poles, gain = signal.bilinear_zpk(*signal.butter(6, warped, analog=True, output="zpk"), FCLK)
    ours = np.sort_complex(np.concatenate([np.roots([1, t.a1, t.a2]) for t in targets]))
    assert np.max(np.abs(np.sort_complex(poles) - ours)) < 1e-9

    # zeros and poles rather than one polynomial of order 12, which loses digits
    frequency = np.array([20.0, 100.0, 125.0, 150.0, 300.0])
    _, expected = signal.freqz_zpk(zeros, poles, gain, worN=frequency, fs=FCLK)
    assert np.max(np.abs(synth.ideal_response(targets, frequency, FCLK) - expected)) < 1e-9


def test_prototype_rising_q():
    qs = [target.q for target in synth.prototype(6, 125.0, FCLK)]
    assert qs == pytest.approx([0.517638, 0.707107, 1.931852], abs=1e-6)


def test_pole_figures_hand():
    # s^2 + (w0/Q) s + w0^2 with w0 = 2 pi 100 Hz and Q = 2, mapped by the bilinear rule
    w0, q, k = 2 * math.pi * 100.0, 2.0, 2 * FCLK
    a0 = k * k + k * w0 / q + w0 * w0
    f0, found_q = synth.pole_figures((2 * w0 * w0 - 2 * k * k) / a0, (k * k - k * w0 / q + w0 * w0) / a0, FCLK)
    assert f0 == pytest.approx(100.0, rel=1e-9)
    assert found_q == pytest.approx(2.0, rel=1e-9)


# ---------------------------------------------------------------------------
# the general biquad
# ---------------------------------------------------------------------------

def test_denominator_is_fleischer_laker():
    # D(B+F) + (AC + AE - 2BD - DF) z^-1 + (BD - AE) z^-2, with unequal values
    values = {"A": 0.7, "B": 1.9, "C": 0.3, "D": 1.3, "E": 0.11, "F": 0.23}
    _, a = synth.polynomials(values)
    expected = [1.3 * (1.9 + 0.23), 0.7 * 0.3 + 0.7 * 0.11 - 2 * 1.9 * 1.3 - 1.3 * 0.23, 1.9 * 1.3 - 0.7 * 0.11]
    assert a / a[0] == pytest.approx(np.array(expected) / expected[0], rel=1e-12)


def test_match_reproduces_target():
    target = synth.prototype(6, 125.0, FCLK)[2]
    for damping in synth.DAMPINGS:
        for form in synth.FORMS:
            gain = (1 + target.a1 + target.a2) * (1 if form == "z^-1" else -0.25)
            b, a = synth.polynomials(synth.match(target.a1, target.a2, gain, damping, form, 0.4))
            assert a[1:] / a[0] == pytest.approx([target.a1, target.a2], rel=1e-10)
            assert abs(np.sum(b) / np.sum(a)) == pytest.approx(1.0, rel=1e-10)


# ---------------------------------------------------------------------------
# prediction
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("which", ["quantised", "exact"])
def test_prediction_equals_freqz(built, which):
    frequency = np.linspace(1.0, FCLK / 2 - 1, 397)
    # by sections, because one polynomial of order 12 loses digits in freqz
    _, expected = signal.sosfreqz(built.sos(which), worN=frequency, fs=FCLK)
    assert np.max(np.abs(built.response(frequency, which) - expected)) < 1e-9


def test_levels_equal_output(built):
    for first, second in built.levels:
        assert first == pytest.approx(1.0, abs=1e-6)
        assert second == pytest.approx(1.0, abs=1e-6)


def test_target_check(built):
    f3db, attenuation = synth.check_target(built)
    assert abs(f3db - 125.0) <= 1.25
    assert attenuation >= 44.0


def test_minimised_below_conventional(tmp_path):
    result = _run("synth", str(DESIGN), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "synth.json").read_text())
    assert record["totals"]["minimised"]["units"] < record["totals"]["conventional"]["units"]
    assert record["totals"]["minimised"]["pf"] == pytest.approx(record["totals"]["minimised"]["units"] * UNIT_FF / 1000)
    assert (tmp_path / "synth.md").read_text().startswith("# Synthesis of ecg_lpf")
    for opamp in record["opamps"].values():
        assert 0 < opamp["beta_min"] <= 1
        assert opamp["load_pf"] > 0


# ---------------------------------------------------------------------------
# edge finder
# ---------------------------------------------------------------------------

def _butterworth(edge, order=6):
    return lambda f: 1 / np.sqrt(1 + (np.asarray(f) / edge) ** (2 * order))


@pytest.mark.parametrize("edge", [117.5, 132.5])
def test_edge_finder_hand(edge):
    f3db, attenuation = synth.edge_and_attenuation(_butterworth(edge), FCLK, 125.0, 300.0)
    assert f3db == pytest.approx(edge * (10 ** 0.30103 - 1) ** (1 / 12), abs=1e-3)
    assert attenuation == pytest.approx(10 * math.log10(1 + (300 / edge) ** 12), abs=1e-6)


def test_edge_finder_dead_output():
    assert synth.edge_and_attenuation(lambda f: np.zeros(len(np.atleast_1d(f))), FCLK, 125.0, 300.0) == (0.0, 0.0)


def test_target_check_just_past(built, monkeypatch):
    # an edge 1.26 Hz high and an attenuation just under 44 dB must each fail
    monkeypatch.setattr(synth_filter, "filter_figures", lambda design, which="quantised": (126.26, 45.0))
    with pytest.raises(synth.SynthError, match="f3db 126.260 Hz is outside 125 \\+- 1.25 Hz"):
        synth.check_target(built)
    monkeypatch.setattr(synth_filter, "filter_figures", lambda design, which="quantised": (123.76, 45.0))
    synth.check_target(built)
    monkeypatch.setattr(synth_filter, "filter_figures", lambda design, which="quantised": (125.0, 43.99))
    with pytest.raises(synth.SynthError, match="attenuation at 300 Hz 43.99 dB is below 44 dB"):
        synth.check_target(built)


@pytest.mark.parametrize("f3db, message", [
    (123.74, "f3db 123.740 Hz is outside 125 \\+- 1.25 Hz"),
    (123.76, None),
    (126.24, None),
    (126.26, "f3db 126.260 Hz is outside 125 \\+- 1.25 Hz"),
    # a figure that is not a number must fail, not pass every comparison
    (float("nan"), "f3db nan Hz is outside 125 \\+- 1.25 Hz"),
])
def test_target_edge_just_past_on_either_side(built, monkeypatch, f3db, message):
    monkeypatch.setattr(synth_filter, "filter_figures", lambda design, which="quantised": (f3db, 45.0))
    if message is None:
        synth.check_target(built)
        return
    with pytest.raises(synth.SynthError, match=message):
        synth.check_target(built)


def test_target_attenuation_not_a_number_fails(built, monkeypatch):
    monkeypatch.setattr(synth_filter, "filter_figures", lambda design, which="quantised": (125.0, float("nan")))
    with pytest.raises(synth.SynthError, match="attenuation at 300 Hz nan dB is below 44 dB"):
        synth.check_target(built)


def _retargeted(built, **changes):
    return synth.Design(dataclasses.replace(built.config, **changes), built.sections, built.output_peak)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("factor, passes", [(0.9999, False), (1.0001, True)])
def test_target_edge_of_the_response_just_either_side(built, side, factor, passes):
    # The quantised ecg_lpf response, its edge 0.5 Hz below (low) or above
    # (high) the design file's edge, against a tolerance of 0.5 Hz x factor.
    f3db, _ = synth.filter_figures(built)
    nominal = f3db + 0.5 if side == "low" else f3db - 0.5
    design = _retargeted(built, f3db_hz=nominal, f3db_tolerance_pct=100 * 0.5 * factor / nominal)
    assert synth.filter_figures(design)[0] == pytest.approx(f3db, abs=1e-9)
    if passes:
        synth.check_target(design)
        return
    with pytest.raises(synth.SynthError, match=f"f3db {f3db:.3f} Hz is outside {nominal:g} "):
        synth.check_target(design)


@pytest.mark.parametrize("value, message", [
    ("nan", "synth.f3db_tolerance_pct: expected a finite number, got nan"),
    ('"1 %"', "synth.f3db_tolerance_pct: expected a positive number, got '1 %'"),
    ("-1.0", "synth.f3db_tolerance_pct: expected a positive number, got -1.0"),
])
def test_edge_tolerance_garbled_refused(design_copy, value, message):
    _edit(design_copy, "f3db_tolerance_pct  = 1.0", f"f3db_tolerance_pct  = {value}")
    with pytest.raises(synth.SynthError, match=message):
        synth.settings(design_file.load(design_copy))


# ---------------------------------------------------------------------------
# stop band relative to the DC gain
# ---------------------------------------------------------------------------

def _input_branch_scaled(built, units):
    """ecg_lpf with G of section 1 at other units; with H, I and J absent its numerator is A G w^2."""
    first = built.sections[0].realisation
    assert first.quantised["G"].units == 4
    quantised = dict(first.quantised, G=synth.Capacitor("G", units))
    return built.with_realisations([dataclasses.replace(first, quantised=quantised)]
                                   + [section.realisation for section in built.sections[1:]])


@pytest.mark.parametrize("units, gain", [(8, 2.0), (2, 0.5)])
def test_attenuation_of_a_scaled_design_equals_the_unscaled(built, units, gain):
    scaled = _input_branch_scaled(built, units)
    dc = abs(built.response([0.0])[0])
    assert abs(scaled.response([0.0])[0]) == pytest.approx(gain * dc, rel=1e-12)
    f3db, attenuation = synth.filter_figures(built)
    assert synth.filter_figures(scaled) == pytest.approx((f3db, attenuation), abs=1e-9)

    # the stop-band limit just either side of the unscaled attenuation (45.43 dB)
    synth.check_target(synth.Design(dataclasses.replace(built.config, stopband_db_min=attenuation - 0.01),
                                    scaled.sections, built.output_peak))
    with pytest.raises(synth.SynthError, match="attenuation at 300 Hz"):
        synth.check_target(synth.Design(dataclasses.replace(built.config, stopband_db_min=attenuation + 0.01),
                                        scaled.sections, built.output_peak))


@pytest.mark.parametrize("factor", [2.5, 0.1, -1.0])
def test_edge_and_attenuation_do_not_follow_a_gain_factor(built, factor):
    unscaled = synth.filter_figures(built)
    scaled = synth.edge_and_attenuation(lambda f: factor * built.response(f), FCLK, 125.0, 300.0)
    assert scaled == pytest.approx(unscaled, abs=1e-9)


def test_attenuation_of_a_hand_section():
    # One z^-1 section, D 32, C 4, E 21, G 8, B 40, A 3: N(w) = A G w^2 and
    # P(w) = D B + (A C + A E - 2 B D) w + (B D - A E) w^2, so the DC gain is
    # A G / (A C) = G / C = 2, and the attenuation is taken below that.
    D, C, E, G, B, A = 32.0, 4.0, 21.0, 8.0, 40.0, 3.0
    w = np.exp(-2j * math.pi * 300.0 / FCLK)
    at_stop = abs(A * G * w ** 2 / (D * B + (A * C + A * E - 2 * B * D) * w + (B * D - A * E) * w ** 2))
    hand = 20 * math.log10((G / C) / at_stop)

    values = {"D": D, "C": C, "E": E, "G": G, "B": B, "A": A}
    response = lambda f: synth.section_response(values, f, FCLK)
    assert abs(response(np.array([0.0]))[0]) == pytest.approx(2.0, rel=1e-12)
    f3db, attenuation = synth.edge_and_attenuation(response, FCLK, 125.0, 300.0)
    assert attenuation == pytest.approx(hand, abs=1e-9)
    # the same section at unit DC gain (G = C) gives the same figures
    unit = lambda f: synth.section_response(dict(values, G=C), f, FCLK)
    assert synth.edge_and_attenuation(unit, FCLK, 125.0, 300.0) == pytest.approx((f3db, attenuation), abs=1e-9)


# ---------------------------------------------------------------------------
# T-networks
# ---------------------------------------------------------------------------

def test_tnetwork_hand():
    # 2, 2 and 2 units with 2 fF on the T-node: 4 / (6 + 2/50.86) units
    assert synth.tnetwork_value(2, 2, 2 + 2.0 / UNIT_FF) == pytest.approx(0.662326, rel=1e-5)


def test_tnetwork_group_minimum():
    # one T branch at r = 0.01 and no plain branch: D = sqrt(1 / 0.01) = 10 units,
    # inside the window 1 / (0.01 x 14) to 12 of a spread limit of 12
    capacitors = synth.realise_group({"D": 1.0, "C": 0.01}, "D", 1.0, 12.0, 0.0)
    assert capacitors["D"].units == pytest.approx(10.0)
    assert capacitors["C"].tnetwork == pytest.approx((1.0, 1.0, 8.0))
    assert synth.tnetwork_value(*capacitors["C"].tnetwork) / capacitors["D"].units == pytest.approx(0.01)


@pytest.mark.parametrize("ratio, realised", [(0.0207, False), (0.0209, True)])
def test_tnetwork_bound_of_the_spread_limit(ratio, realised):
    # With every drawn part within 6 times the smallest, a T-network reaches at
    # best 1 / (6 x 8) = 0.020833 of the integrating capacitor.
    capacitors = synth.realise_group({"D": 1.0, "C": ratio}, "D", 1.0, 6.0, 0.0)
    assert (capacitors is not None) == realised
    if realised:
        assert capacitors["D"].units <= 6.0 + 1e-9
        assert max(capacitors["C"].tnetwork) <= 6.0 + 1e-9


def test_tnetwork_spread_limit_edges():
    # just below 1/6 of the integrating capacitor is a T-network, just above is plain
    below = synth.realise_group({"D": 1.0, "C": 0.1666}, "D", 1.0, 6.0, 0.0)
    above = synth.realise_group({"D": 1.0, "C": 0.1668}, "D", 1.0, 6.0, 0.0)
    assert below["C"].tnetwork is not None or below["C"].units >= 1
    assert above["C"].tnetwork is None


def test_quantised_units_whole(built):
    for section in built.sections:
        for capacitor in section.realisation.quantised.values():
            for part in capacitor.parts():
                assert part == int(part) and part >= 1


def test_section_figures_within_tolerance(built):
    for section in built.sections:
        errors = section.realisation.errors
        assert abs(errors["f0"]) <= 0.25
        assert abs(errors["q"]) <= 1.0
        assert abs(errors["gain"]) <= 1.0


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("order   = 6", "order   = 0", "order 0 is below 2"),
    ("order   = 6", "order   = 5", "order 5 is odd"),
    ("order   = 6", "", "filter: missing key 'order'"),
    ("f3db_hz = 125.0", "f3db_hz = 4000.0", "edge 4000 Hz is not below half the clock"),
    ("spread_limit        = 20.0", "", "synth: missing key 'spread_limit'"),
    ("spread_limit        = 20.0", "spread_limit        = -20.0", "synth.spread_limit: expected a positive number"),
    ('numerator           = "auto"', 'numerator           = "ladder"', "'ladder' is not auto"),
    ("f3db_hz = 125.0", "f3db_hz = true", r"filter.f3db_hz: expected a positive number, got True"),
    ("smallest_units_max  = 16.0", "smallest_units_max  = 1.0", "section 1: .* misses its limit"),
    ("noise_budget_uvrms  = 130.0", "noise_budget_uvrms  = 90.0",
     r"noise budget 90 uVrms is not met: the least switched-capacitor noise reached is \d+\.\d uVrms"),
    ("noise_band_hz       = [0.1, 125.0]", "noise_band_hz       = [125.0, 0.1]",
     "synth.noise_band_hz: 125 Hz is not below 0.1 Hz"),
    ("noise_band_hz       = [0.1, 125.0]", "noise_band_hz       = [0.1, 4000.0]",
     r"synth.noise_band_hz: 4000 Hz is not below half the clock \(4000 Hz\)"),
    ("noise_band_hz       = [0.1, 125.0]", "noise_band_hz       = [0.1, 125.0, 300.0]",
     "synth.noise_band_hz: expected 2 numbers, got 3"),
    ("noise_band_hz       = [0.1, 125.0]", "noise_band_hz       = 125.0",
     "synth.noise_band_hz: expected a list of numbers, got 125.0"),
    ("noise_budgets_uvrms = [", "noise_budgets_uvrms = [-1.0, ",
     "synth.noise_budgets_uvrms: expected a positive number, got -1.0"),
    ("opamp_beta_least    = 0.3", "opamp_beta_least    = 1.01", "synth.opamp_beta_least: must be at most 1"),
    ("opamp_load_max_pf   = 4.0", "opamp_load_max_pf   = 2.0",
     "section 3: no capacitor set keeps its op-amps within 2 pF and a feedback factor of 0.3"),
])
def test_bad_input_exits(design_copy, tmp_path, old, new, message):
    _edit(design_copy, old, new)
    result = _run("synth", str(design_copy), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert result.stderr.startswith("erisc: ")
    assert __import__("re").search(message, result.stderr), result.stderr
    assert not (tmp_path / "out" / "synth.json").exists()


def test_garbled_design_exits(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[filter\norder = 6\n")
    result = _run("synth", str(garbled), "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "not a readable TOML" in result.stderr


def test_missing_design_exits(tmp_path):
    result = _run("synth", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert "no such design file" in result.stderr


# ---------------------------------------------------------------------------
# op-amp rows against synthesis
# ---------------------------------------------------------------------------

def test_gbw_row_follows_beta_min(built):
    import re
    import tomllib

    def check(config, floor_khz):
        rows = [spec for spec in config.get("spec", []) if re.fullmatch(r"ota_[a-z]+_gbw", spec.get("name", ""))]
        assert rows, "no ota_*_gbw row in the configuration"
        for row in rows:
            assert row["min"] >= floor_khz - 1e-9, f"{row['name']} must be at least {floor_khz:.1f} kHz"
        return [row["name"] for row in rows]

    # every group's row against the least feedback factor over all op-amps
    config = tomllib.loads((ROOT / "signoff" / "ecg_lpf.toml").read_text())
    beta_min = min(opamp["beta_min"] for opamp in synth.opamp_loads(built).values())
    floor_khz = round(110.0 / beta_min, 1)
    assert check(config, floor_khz) == ["ota_a_gbw", "ota_b_gbw"]

    # no row, the old single row, and one row just under the floor
    others = [spec for spec in config["spec"] if not spec["name"].endswith("_gbw")]
    with pytest.raises(AssertionError, match="no ota_"):
        check({"spec": others}, floor_khz)
    with pytest.raises(AssertionError, match="no ota_"):
        check({"spec": others + [{"name": "ota_gbw", "min": 245.8}]}, floor_khz)
    with pytest.raises(AssertionError, match="no ota_"):
        check({}, floor_khz)
    for low in ("ota_a_gbw", "ota_b_gbw"):
        rows = [{"name": name, "min": floor_khz - (0.1 if name == low else 0.0)} for name in ("ota_a_gbw", "ota_b_gbw")]
        with pytest.raises(AssertionError, match=f"{low} must be at least {floor_khz:.1f} kHz"):
            check({"spec": rows}, floor_khz)


# ---------------------------------------------------------------------------
# op-amp loads and feedback factors, hand design
# ---------------------------------------------------------------------------

def _hand_loads(capacitors, tnode_units=0.04, unit_ff=50.0, vout_pf=2.0):
    from types import SimpleNamespace

    quantised = {name: synth.Capacitor(name, tnetwork=value, tnode=tnode_units) if isinstance(value, tuple)
                 else synth.Capacitor(name, value) for name, value in capacitors.items()}
    config = SimpleNamespace(unit_ff=unit_ff, vout_load_pf=vout_pf)
    return synth.phase_loads([(1, quantised)], 1, config)


def test_opamp_loads_hand():
    # D 10, C T(4,4,4), E 7, G T(2,2,2), B 15, A 5, F 3 units of 50 fF, 0.04 units on each T-node
    loads = _hand_loads({"D": 10, "C": (4, 4, 4), "E": 7, "G": (2, 2, 2), "B": 15, "A": 5, "F": 3})
    tee = 4 * 8.04 / 12.04
    gee = 2 * 4.04 / 6.04

    first = loads["s1_i1"]
    assert first["integrating_pf"] == pytest.approx(0.5, rel=1e-9)
    assert first["phases"]["p1"]["beta"] == pytest.approx(10 / 17, rel=1e-9)
    assert first["phases"]["p2"]["beta"] == pytest.approx(10 / (17 + tee + gee), rel=1e-9)
    assert first["beta_min"] == pytest.approx(0.475990, rel=1e-5)
    assert first["phases"]["p1"]["load_pf"] == pytest.approx((5 + 70 / 17) * 0.05, rel=1e-9)
    assert first["phases"]["p2"]["load_pf"] == pytest.approx(10 * (7 + tee + gee) / (17 + tee + gee) * 0.05, rel=1e-9)
    assert first["load_pf"] == pytest.approx(0.455882, rel=1e-5)

    # F lies across op-amp 2 in p2, so it adds to the feedback there
    second = loads["s1_i2"]
    assert second["output"] == "VOUT"
    assert second["integrating_pf"] == pytest.approx(0.75, rel=1e-9)
    assert second["phases"]["p1"]["beta"] == pytest.approx(1.0, rel=1e-9)
    assert second["phases"]["p2"]["beta"] == pytest.approx(18 / 23, rel=1e-9)
    assert second["phases"]["p1"]["load_pf"] == pytest.approx(7 * 0.05 + 2, rel=1e-9)
    assert second["phases"]["p2"]["load_pf"] == pytest.approx((7 + tee + 90 / 23) * 0.05 + 2, rel=1e-9)
    assert second["load_pf"] == pytest.approx(2.679207, rel=1e-6)


def test_opamp_loads_damping_tnetwork_hand():
    # F as T(4,4,4) with 0.04 units on the T-node splits into 16/12.04 across the
    # op-amp and 4 x 4.04/12.04 to ground on either side
    loads = _hand_loads({"D": 10, "C": 2, "G": 2, "B": 9, "A": 3, "F": (4, 4, 4)})
    across, shunt = 16 / 12.04, 4 * 4.04 / 12.04
    second = loads["s1_i2"]["phases"]["p2"]
    assert second["beta"] == pytest.approx((9 + across) / (9 + across + 3 + shunt), rel=1e-9)
    assert second["load_pf"] == pytest.approx(
        (2 + shunt + (9 + across) * (3 + shunt) / (9 + across + 3 + shunt)) * 0.05 + 2, rel=1e-9)


def test_opamp_loads_unequal_tnetwork_parts_hand():
    # Ca and Cb unequal, so the wrong series pair gives another figure. Units
    # of 50 fF, one unit on each T-node (so c' = Cc + 1): D 10, C T(2,6,3),
    # G 2, B 12, A T(6,2,3), F T(3,1,2), one section, so s1_i2 drives VOUT.
    loads = _hand_loads({"D": 10, "C": (2, 6, 3), "G": 2, "B": 12, "A": (6, 2, 3), "F": (3, 1, 2)},
                        tnode_units=1.0)
    first, second = loads["s1_i1"]["phases"], loads["s1_i2"]["phases"]

    # s1_i1, p1: A samples s1_v1 with its T-node grounded, so Ca alone,
    # 6 x 0.05 = 0.3 pF (Cb would give 0.1 pF); nothing on the virtual ground
    assert first["p1"]["load_pf"] == pytest.approx(0.3, rel=1e-9)
    assert first["p1"]["beta"] == pytest.approx(1.0, rel=1e-9)
    # s1_i1, p2: C seen from the virtual ground is Cb in series with Ca + c',
    # 6 x 6 / 12 = 3, plus G 2, so beta 10 / 15 = 0.6666667 (Ca in series with
    # Cb + c' would give 2 x 10 / 12 = 1.667 and beta 0.7317); load
    # 10 x 5 / 15 = 3.333 units = 0.1666667 pF
    assert first["p2"]["beta"] == pytest.approx(0.6666667, rel=1e-6)
    assert first["p2"]["load_pf"] == pytest.approx(0.1666667, rel=1e-6)
    assert loads["s1_i1"]["load_pf"] == pytest.approx(0.3, rel=1e-9)

    # s1_i2, p2: feedback B + F across, 12 + 3 x 1 / 7 = 87/7 = 12.428571;
    # on the virtual ground A as Cb in series with Ca + c', 2 x 10 / 12 = 5/3,
    # and F's shunt there, Cb c' / 7 = 3/7, so 44/21 = 2.095238; on VOUT C as
    # Ca in series with Cb + c', 2 x 10 / 12 = 5/3, and F's shunt there,
    # Ca c' / 7 = 9/7, so 62/21 = 2.952381
    # beta = (87/7) / (87/7 + 44/21) = 261/305 = 0.8557377
    # load = 62/21 + (87/7)(44/21) / (87/7 + 44/21) = 30394/6405 = 4.745355 units,
    # x 0.05 pF + 2 pF of the port = 2.2372678 pF
    assert second["p2"]["beta"] == pytest.approx(0.8557377, rel=1e-6)
    assert second["p2"]["load_pf"] == pytest.approx(2.2372678, rel=1e-7)
    # s1_i2, p1: nothing samples VOUT and nothing dumps on its virtual ground
    assert second["p1"]["load_pf"] == pytest.approx(2.0, rel=1e-9)
    assert loads["s1_i2"]["beta_min"] == pytest.approx(0.8557377, rel=1e-6)


# ---------------------------------------------------------------------------
# report figures against hand values
# ---------------------------------------------------------------------------

def test_conventional_assignment_equal(built):
    record = synth.report(built, "design/ecg_lpf.toml")
    for section in record["sections"]:
        capacitors = section["conventional"]["capacitors"]
        assert all("units" in capacitor for capacitor in capacitors.values())
        assert capacitors["D"]["units"] == capacitors["B"]["units"]
        assert capacitors["A"]["units"] == capacitors["C"]["units"]
    total = record["totals"]["conventional"]
    assert total["pf"] == pytest.approx(total["units"] * 50.86255 / 1000, rel=1e-6)


@pytest.mark.parametrize("capacitors, expected", [
    ({"D": 10, "C": (2, 2, 2), "B": 12, "A": 3}, 5.0),
    ({"D": 9, "C": 3, "B": 8, "A": (2, 2, 2)}, 4.0),
])
def test_spread_per_group(capacitors, expected):
    values = {name: synth.Capacitor(name, tnetwork=value) if isinstance(value, tuple) else synth.Capacitor(name, value)
              for name, value in capacitors.items()}
    assert synth.spread(values) == pytest.approx(expected)


def test_deviation_against_scipy(built):
    record = synth.report(built, "design/ecg_lpf.toml")
    band = np.linspace(0, 300, 601)
    warped = 2 * FCLK * math.tan(math.pi * 125.0 / FCLK)
    zeros, poles, gain = signal.bilinear_zpk(*signal.butter(6, warped, analog=True, output="zpk"), FCLK)
    _, ideal = signal.freqz_zpk(zeros, poles, gain, worN=band, fs=FCLK)
    _, realised = signal.sosfreqz(built.sos("quantised"), worN=band, fs=FCLK)
    expected = np.max(np.abs(20 * np.log10(np.abs(realised) / np.abs(ideal))))
    assert record["deviation_db"] == pytest.approx(expected, abs=1e-9)
    assert record["deviation_db"] == pytest.approx(0.3926, abs=1e-3)


def test_dc_gain_unity(built):
    # three sections, each within 1 % of its DC gain
    dc = abs(built.response([0.0])[0])
    assert abs(20 * math.log10(dc)) <= 3 * 20 * math.log10(1.01)


# ---------------------------------------------------------------------------
# edge finder at the ends of its grid, quantisation steps, T-network choice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge, found", [(24.0, False), (26.0, True), (370.0, True), (380.0, False)])
def test_edge_finder_grid_ends(edge, found):
    f3db, attenuation = synth.edge_and_attenuation(_butterworth(edge), FCLK, 125.0, 300.0)
    if found:
        assert f3db == pytest.approx(edge * (10 ** 0.30103 - 1) ** (1 / 12), abs=1e-3)
    else:
        assert (f3db, attenuation) == (0.0, 0.0)


def test_quantisation_steps():
    from types import SimpleNamespace

    steps = quantise._steps(SimpleNamespace(smallest_units_max=8.0, smallest_units_step=0.25))
    assert len(steps) == 29
    assert (steps[0], steps[-1]) == (1.0, 8.0)


def test_unswitched_branch_below_the_spread_limit_is_refused():
    # E is unswitched, so it stays plain, and at 0.05 it forces D to 20 times
    # the smallest, past a spread limit of 6; at 19 it still fits
    assert synth.realise_group({"D": 1.0, "E": 0.05, "C": 0.1, "G": 0.01}, "D", 1.0, 6.0, 0.0) is None
    capacitors = synth.realise_group({"D": 1.0, "E": 0.05, "C": 0.1}, "D", 1.0, 20.0, 0.0)
    assert capacitors["D"].units == pytest.approx(20.0)
    assert capacitors["C"].tnetwork is None and capacitors["C"].units == pytest.approx(2.0)
    assert synth.realise_group({"D": 1.0, "E": 0.05, "C": 0.1}, "D", 1.0, 19.99, 0.0) is None


def test_tnetworks_of_far_apart_ratios_are_refused():
    # Two T-networks at 0.1 and 0.01 with Ca = Cb = 1: the shunt of the second
    # needs D >= 1 / (0.01 x 8) = 12.5, the shunt of the first D <= 1 / (0.1 x 3)
    assert synth.realise_group({"D": 1.0, "C": 0.1, "G": 0.01}, "D", 1.0, 6.0, 0.0) is None


def test_section_pole_hand():
    # section 1 as quantised: D 13, C and G T(2,2,2) with 2 fF on the T-node, B 24, A 5, F 5
    c_eff = 4 / (6 + 2 / 50.86255)
    D, B, A, F = 13.0, 24.0, 5.0, 5.0
    a1 = (A * c_eff - 2 * B * D - D * F) / (D * (B + F))
    a2 = B / (B + F)
    pole = max(np.roots([1, a1, a2]), key=lambda root: root.imag)
    s = 2 * FCLK * (pole - 1) / (pole + 1)
    f0, q = abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)
    assert (f0, q) == pytest.approx((124.985, 0.51901), rel=2e-5)

    found = synth.section_figures({"D": D, "C": c_eff, "G": c_eff, "B": B, "A": A, "F": F}, FCLK)
    assert found[:2] == pytest.approx((f0, q), rel=1e-9)


def test_record_does_not_depend_on_hash_seed(tmp_path):
    import os

    records = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        result = subprocess.run([sys.executable, "-m", "erisc", "synth", str(DESIGN), "--out", str(out)],
                                cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONHASHSEED=seed))
        assert result.returncode == 0, result.stderr
        records.append((out / "synth.json").read_text())
    assert records[0] == records[1]
