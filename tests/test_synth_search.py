# ---------------------------------------------------------------------------
# test_synth_search.py  quantiser search, its bounds and the form choice
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import DESIGN, ROOT
from erisc import design as design_file
from erisc import synth
from erisc.synth import filter as synth_filter
from erisc.synth import noise, quantise

FCLK = 8000.0


@pytest.fixture(scope="module")
def config():
    return synth.settings(design_file.load(DESIGN))


@pytest.fixture(scope="module")
def scaled(config):
    targets = synth.prototype(6, 125.0, FCLK)
    values, _, _ = synth_filter.scale(targets, synth_filter._dampings(targets, config), ["z^-1"] * 3, FCLK)
    return values


def _edited(path, **changes):
    text = DESIGN.read_text()
    for key, value in changes.items():
        line = next(line for line in text.splitlines() if line.startswith(key + " "))
        text = text.replace(line, f"{key} = {json.dumps(value)}")
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# array figures
# ---------------------------------------------------------------------------

def test_pole_figures_array_hand():
    # f0 = 100 Hz and Q = 2 mapped by the bilinear transform at 8 kHz
    k, omega, q = 2 * FCLK, 2 * math.pi * 100.0, 2.0
    a0 = k * k + k * omega / q + omega * omega
    a1, a2 = (2 * omega * omega - 2 * k * k) / a0, (k * k - k * omega / q + omega * omega) / a0
    f0, found = synth.pole_figures_array(np.array([a1]), np.array([a2]), FCLK)
    assert f0[0] == pytest.approx(100.0, rel=1e-12)
    assert found[0] == pytest.approx(2.0, rel=1e-12)


def test_pole_figures_array_equals_the_roots(scaled):
    for values in scaled:
        b, a = synth.polynomials(values)
        single = synth.pole_figures(a[1] / a[0], a[2] / a[0], FCLK)
        array = synth.pole_figures_array(np.array(a[1] / a[0]), np.array(a[2] / a[0]), FCLK)
        assert np.allclose(array, single, rtol=1e-10)


def test_polynomial_arrays_equal_polynomials(scaled):
    values = dict(scaled[2])
    grid = {"D": np.array([[1.0], [1.1]]), "A": np.array([[0.1, 0.12, 0.14]])}
    b, a = synth.polynomial_arrays(dict(values, **grid))
    for i in range(2):
        for j in range(3):
            single = synth.polynomials(dict(values, D=grid["D"][i, 0], A=grid["A"][0, j]))
            assert np.allclose([term[i, j] for term in b], single[0], rtol=1e-13)
            assert np.allclose([term[i, j] for term in a], single[1], rtol=1e-13)


# ---------------------------------------------------------------------------
# ratio limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    ({"D": 1.0, "C": 20.0, "B": 1.0, "A": 1.0}, None),
    ({"D": 1.0, "C": 20.01, "B": 1.0, "A": 1.0}, "section 2: branch C needs 20.01 times its integrating capacitor, "
                                                 "above the spread limit of 20"),
    ({"D": 1.0, "C": 0.1, "E": 0.05, "B": 1.0, "A": 1.0}, None),
    ({"D": 1.0, "C": 0.1, "E": 0.0499, "B": 1.0, "A": 1.0}, "section 2: unswitched branch E needs a ratio of "
                                                            "0.0499 to its integrating capacitor, below 1/20 = 0.05"),
    ({"D": 1.0, "C": 0.00228, "B": 1.0, "A": 1.0}, None),
    ({"D": 1.0, "C": 0.00227, "B": 1.0, "A": 1.0}, "section 2: branch C needs a ratio of 0.00227 to its "
                                                   "integrating capacitor, below the T-network bound 1/(S(S+2)) = "
                                                   "0.002273 of spread limit 20"),
])
def test_ratio_limits_just_either_side(config, values, message):
    # 1 / (20 x 22) = 0.0022727
    if message is None:
        quantise.check_ratios(2, values, config)
        return
    with pytest.raises(synth.SynthError) as error:
        quantise.check_ratios(2, values, config)
    assert str(error.value) == message


def test_order_above_eight_refused():
    assert len(synth.prototype(8, 125.0, FCLK)) == 4
    with pytest.raises(synth.SynthError, match="order 10 is above 8"):
        synth.prototype(10, 125.0, FCLK)
    with pytest.raises(synth.SynthError, match="order 40 is above 8"):
        synth.prototype(40, 125.0, FCLK)


# ---------------------------------------------------------------------------
# rounding and the candidate bound
# ---------------------------------------------------------------------------

def test_rounded_sets_hand(config):
    # D at 10.4 and C at a quarter of it: the analytic set gives D 10 or 11
    # with C 2 or 3, and D from 9 to 11 gives C 2 or 3 from 2.25, 2.5 and 2.75
    exact = {"D": quantise.Capacitor("D", 10.4), "C": quantise.Capacitor("C", 2.6)}
    sets = {(s["D"].units, s["C"].units) for s in quantise.rounded_sets(exact, {"D": 1.0, "C": 0.25}, "D", config)}
    assert sets == {(9, 2), (9, 3), (10, 2), (10, 3), (11, 2), (11, 3)}


def test_rounded_sets_of_a_whole_value(config):
    exact = {"D": quantise.Capacitor("D", 10.0), "C": quantise.Capacitor("C", 5.0)}
    sets = {(s["D"].units, s["C"].units) for s in quantise.rounded_sets(exact, {"D": 1.0, "C": 0.5}, "D", config)}
    assert sets == {(9, 4), (9, 5), (10, 5), (11, 5), (11, 6)}


def test_earlier_rounded_sets_are_searched(config, scaled):
    # commit d0d53cd rounded each capacitor to the nearest unit
    earlier = [
        ({"D": 98, "C": 5, "G": 5}, {"B": 43, "A": 9, "F": 9}),
        ({"D": 86, "C": 6, "G": 6}, {"B": 47, "A": 7, "F": 7}),
        ({"D": 34, "C": 4, "E": 21, "G": 4}, {"B": 25, "A": 2}),
    ]
    for values, groups in zip(scaled, earlier):
        for group, units in zip((1, 2), groups):
            sets = quantise.group_sets(values, group, config, lambda capacitors: 0.0, quantise._steps(config))
            found = [{name: capacitor.units for name, capacitor in s.items()} for s in sets.sets]
            assert units in found


def test_candidate_bound_just_either_side(config, scaled):
    first = quantise.group_sets(scaled[0], 1, config, lambda capacitors: 0.0, [1.0])
    second = quantise.group_sets(scaled[0], 2, config, lambda capacitors: 0.0, [1.0])
    count = len(first.sets) * len(second.sets)
    assert count > 1
    below = dataclasses.replace(config, search_candidates_max=count - 1)
    with pytest.raises(synth.SynthError, match=f"section 1: the first step gives {count} candidates, above the "
                                               f"search bound of {count - 1}"):
        quantise.search_section(1, scaled[0], below, lambda capacitors: 0.0)
    at = dataclasses.replace(config, search_candidates_max=count)
    try:
        search = quantise.search_section(1, scaled[0], at, lambda capacitors: 0.0)
    except synth.SynthError as error:
        assert "misses its limit" in str(error) and f"every one of {count} candidates" in str(error)
    else:
        assert search.count <= count and search.searched_to == 1.0


def test_search_covers_every_step_of_ecg_lpf(config, scaled):
    for index, values in enumerate(scaled, 1):
        search = quantise.search_section(index, values, config, lambda capacitors: 0.0)
        assert search.searched_to == 16.0
        assert search.count == len(search.first.sets) * len(search.second.sets) <= 4000000
        assert len(search.pairs) > 0


# ---------------------------------------------------------------------------
# front and choice
# ---------------------------------------------------------------------------

class _Search(quantise.SectionSearch):
    def realisation(self, position):
        return SimpleNamespace(units=float(self.units[position]), noise_v2=float(self.noise_v2[position]),
                               position=position)


def _search(units, noise_v2, errors=None):
    errors = np.zeros((len(units), 3)) if errors is None else np.array(errors, dtype=float)
    return _Search(None, None, None, np.zeros((len(units), 2), dtype=int), errors, np.array(units, dtype=float),
                   np.array(noise_v2, dtype=float), len(units), 16.0, np.array([0.25, 1.0, 1.0]))


@pytest.mark.parametrize("noise_v2, kept", [([5.0, 4.0], [0, 1]), ([4.0, 5.0], [0])])
def test_front_in_either_order(noise_v2, kept):
    assert [entry.position for entry in _search([10, 12], noise_v2).front(lambda entry: True)] == kept


@pytest.mark.parametrize("second, kept", [(5.49, [0, 1]), (5.51, [0])])
def test_front_margin_just_either_side(second, kept):
    front = _search([10, 12], [5.0, second]).front(lambda entry: True, margin=1.1)
    assert [entry.position for entry in front] == kept


def test_front_skips_sets_out_of_limits():
    front = _search([10, 12, 14], [5.0, 4.0, 3.0]).front(lambda entry: entry.position != 1)
    assert [entry.position for entry in front] == [0, 2]


@pytest.mark.parametrize("q_error, kept", [(0.5, [0, 1]), (0.51, [1])])
def test_front_share_just_either_side(q_error, kept):
    search = _search([10, 12], [5.0, 4.0], [[0.0, q_error, 0.0], [0.1, 0.2, 0.3]])
    assert [entry.position for entry in search.front(lambda entry: True, share=0.5)] == kept


def _entry(units, power):
    return (units, power, (SimpleNamespace(units=units),))


def test_choose_skips_a_target_miss():
    combined = [_entry(10, 1e-12), _entry(12, 1e-12)]
    miss = lambda chosen: "edge" if chosen[0].units == 10 else None
    assert noise.choose(combined, 10.0, lambda chosen: 1e-12, miss)[0] == 12
    assert noise.choose(list(reversed(combined)), 10.0, lambda chosen: 1e-12, miss)[0] == 12


def test_choose_raises_the_first_target_miss():
    combined = [_entry(12, 1e-12), _entry(10, 1e-12)]
    with pytest.raises(synth.SynthError, match="^edge 10$"):
        noise.choose(combined, 10.0, lambda chosen: 1e-12, lambda chosen: f"edge {chosen[0].units}")


# ---------------------------------------------------------------------------
# numerator form after the target check
# ---------------------------------------------------------------------------

def test_cheapest_form_that_meets_the_target(tmp_path, monkeypatch):
    # Both forms serve a 4 kHz clock at spread limit 200, the z^-1 form with
    # fewer units. A target check that refuses the z^-1 form leaves the other.
    path = _edited(tmp_path / "wide.toml", spread_limit=200.0, noise_budget_uvrms=1000.0)
    data = design_file.load(path)
    data["filter"]["fclk_hz"] = 4000.0
    both = synth.synthesise(data)
    assert [section.form for section in both.sections] == ["z^-1"] * 3
    assert both.forms_tried["z^-1"] < both.forms_tried["bilinear"]

    check = synth_filter.check_target

    def refuse_z(design):
        if design.sections[1].form == "z^-1":
            raise synth.SynthError("filter: refused here")
        return check(design)

    monkeypatch.setattr(synth_filter, "check_target", refuse_z)
    design = synth.synthesise(data)
    assert [section.form for section in design.sections] == ["z^-1", "bilinear", "bilinear"]
    assert design.forms_tried["z^-1"] == "filter: refused here"
    assert sum(section.realisation.units for section in design.sections) == design.forms_tried["bilinear"]


def test_one_section_built_once(monkeypatch):
    # An order-2 filter has only the first section, which keeps the z^-1 form.
    data = design_file.load(DESIGN)
    data["filter"]["order"] = 2
    data["synth"].update(stopband_db_min=13.9, noise_budget_uvrms=1000.0)
    build = synth_filter._build
    layouts = []

    def counted(targets, dampings, forms, config):
        layouts.append(list(forms))
        return build(targets, dampings, forms, config)

    monkeypatch.setattr(synth_filter, "_build", counted)
    design = synth.synthesise(data)
    assert layouts == [["z^-1"]]
    assert design.forms_tried["bilinear"] == "the same sections as the z^-1 form"
    assert isinstance(design.forms_tried["z^-1"], int)


def test_both_forms_refused_name_both(tmp_path):
    path = _edited(tmp_path / "fast.toml", spread_limit=6.0)
    data = design_file.load(path)
    data["filter"]["fclk_hz"] = 24000.0
    with pytest.raises(synth.SynthError) as error:
        synth.synthesise(data)
    assert str(error.value).startswith("z^-1 form: section 1: branch C needs a ratio of 0.01694")
    assert " / bilinear form: " in str(error.value)


# ---------------------------------------------------------------------------
# design file: stop band, search keys, name and output folder
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"stopband_hz": 125.0}, "synth.stopband_hz: 125 Hz is not between the edge"),
    ({"stopband_hz": 4000.0}, "synth.stopband_hz: 4000 Hz is not between the edge"),
    ({"search_candidates_max": 0}, "synth.search_candidates_max: must be at least 1"),
    ({"integrating_window_units": -1}, "synth.integrating_window_units: expected a whole number of at least 0"),
    ({"integrating_window_units": 1.5}, "synth.integrating_window_units: expected a whole number of at least 0"),
])
def test_search_and_stop_band_keys_refused(tmp_path, changes, message):
    data = design_file.load(_edited(tmp_path / "bad.toml", **changes))
    with pytest.raises(synth.SynthError, match=message):
        synth.settings(data)


def test_stop_band_just_above_the_edge_accepted(tmp_path):
    data = design_file.load(_edited(tmp_path / "near.toml", stopband_hz=125.01))
    assert synth.settings(data).stopband_hz == 125.01


def test_stop_band_of_the_design_file_is_checked(tmp_path):
    # ecg_lpf reaches 45.43 dB at 300 Hz and about 31 dB at 250 Hz
    data = design_file.load(_edited(tmp_path / "stop.toml", stopband_hz=250.0, stopband_db_min=44.0))
    with pytest.raises(synth.SynthError, match=r"attenuation at 250 Hz \d+\.\d\d dB is below 44 dB"):
        synth.synthesise(data)


@pytest.mark.parametrize("name", ["../ecg", "2nd", "ecg lpf", ""])
def test_filter_name_refused(tmp_path, name):
    path = _edited(tmp_path / "name.toml", name=name)
    with pytest.raises(design_file.DesignError, match="filter.name"):
        design_file.load(path)


def test_output_folder_follows_the_name(tmp_path):
    path = _edited(tmp_path / "other.toml", name="other_lpf")
    run = subprocess.run([sys.executable, "-m", "erisc", "synth", str(path)], cwd=tmp_path,
                         capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "build" / "other_lpf" / "synth.json").is_file()
    assert not (tmp_path / "build" / "ecg_lpf").exists()


def test_netlist_reads_a_synthesis_record_only(tmp_path):
    path = _edited(tmp_path / "other.toml", name="other_lpf")
    run = subprocess.run([sys.executable, "-m", "erisc", "netlist", str(path), "--out", str(tmp_path / "n")],
                         cwd=tmp_path, capture_output=True, text=True,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 2
    assert "build/other_lpf/synth.json: no synthesis record (run 'erisc synth' first)" in run.stderr
