# ---------------------------------------------------------------------------
# test_synth_grid.py  synthesis over even orders and clock ratios
# ---------------------------------------------------------------------------

import math
import re
import sys
import tomllib

import numpy as np
import pytest
from scipy import signal

from conftest import CASES
from erisc import synth

sys.path.insert(0, str(CASES))
from synth_grid import GridError, case_data, read_grid   # noqa: E402

GRID = read_grid(CASES / "synth_grid.toml")
IDS = [f"order{case['order']}-ratio{case['ratio']}" for case in GRID]
SYNTHESISED = [case for case in GRID if case["outcome"] == "synthesised"]
SYNTHESISED_IDS = [f"order{case['order']}-ratio{case['ratio']}" for case in SYNTHESISED]
RESULTS = {}


def _result(case):
    key = (case["order"], case["ratio"])
    if key not in RESULTS:
        try:
            RESULTS[key] = synth.synthesise(case_data(case))
        except synth.SynthError as error:
            RESULTS[key] = error
    return RESULTS[key]


def _synthesised(case):
    result = _result(case)
    assert not isinstance(result, synth.SynthError), str(result)
    return result


# ---------------------------------------------------------------------------
# the grid itself
# ---------------------------------------------------------------------------

def test_grid_covers_every_even_order_and_ratio():
    assert sorted((case["order"], case["ratio"]) for case in GRID) == sorted(
        (order, ratio) for order in (2, 4, 6, 8) for ratio in (32, 48, 64, 96, 128, 192, 256))
    for case in GRID:
        assert case["fclk_hz"] == case["ratio"] * 125.0
        assert case["stopband_hz"] == 300.0


def test_committed_grid_passes_the_reader():
    assert len(GRID) == 28
    assert GRID == tomllib.loads((CASES / "synth_grid.toml").read_text())["case"]
    assert len(SYNTHESISED) + sum(case["outcome"] == "refused" for case in GRID) == len(GRID)


@pytest.mark.parametrize("kind, message", [
    ("syntax", r"synth_grid_garbled_syntax.toml: not TOML: .*\(at line 5, column \d+\)"),
    ("no_case", "synth_grid_garbled_no_case.toml: no [[case]] tables"),
    ("missing", "synth_grid_garbled_missing.toml: case 1 (order 2, ratio 32): missing key 'stopband_db_min'"),
    ("unknown", "synth_grid_garbled_unknown.toml: case 1 (order 2, ratio 32): unknown key 'unit'"),
    ("outcome", "synth_grid_garbled_outcome.toml: case 1 (order 2, ratio 32): outcome 'synthesized' is neither "
                "'synthesised' nor 'refused'"),
    ("units", "synth_grid_garbled_units.toml: case 1 (order 2, ratio 32): 'units' must be a positive whole number, "
              "got 57.0"),
    ("message", "synth_grid_garbled_message.toml: case 1 (order 2, ratio 32): 'message' must be a non-empty string, "
                "got ''"),
    ("no_units", "synth_grid_garbled_no_units.toml: case 1 (order 2, ratio 32): synthesised case has no 'units'"),
    ("no_message", "synth_grid_garbled_no_message.toml: case 1 (order 2, ratio 32): refused case has no 'message'"),
    ("both", "synth_grid_garbled_both.toml: case 1 (order 2, ratio 32): has both 'units' and 'message'"),
    ("repeat", "synth_grid_garbled_repeat.toml: case 3 (order 2, ratio 32): repeats case 1"),
    ("type", "synth_grid_garbled_type.toml: case 1 (order 2, ratio 32): 'fclk_hz' must be a positive number, "
             "got '4000.0'"),
])
def test_garbled_grid_refused(kind, message):
    pattern = message if kind == "syntax" else re.escape(message)
    with pytest.raises(GridError) as error:
        read_grid(CASES / f"synth_grid_garbled_{kind}.toml")
    assert re.fullmatch(pattern, str(error.value)), str(error.value)


def test_stop_band_of_order_six_at_ratio_64_by_hand():
    # |H|^2 = 1 / (1 + (tan(pi f / fs) / tan(pi fc / fs))^12) at 300 Hz, 8 kHz
    case = next(case for case in GRID if (case["order"], case["ratio"]) == (6, 64))
    ratio = math.tan(math.pi * 300 / 8000) / math.tan(math.pi * 125 / 8000)
    hand = 10 * math.log10(1 + ratio ** 12)
    assert hand == pytest.approx(45.83, abs=0.01)
    assert case["stopband_db_min"] == pytest.approx(hand - 1.5, abs=0.006)


@pytest.mark.parametrize("case", GRID, ids=IDS)
def test_outcome(case):
    result = _result(case)
    if case["outcome"] == "refused":
        assert isinstance(result, synth.SynthError), f"synthesised with {sum(s.realisation.units for s in result.sections)} units"
        assert str(result) == case["message"]
        return
    assert not isinstance(result, synth.SynthError), str(result)
    assert sum(section.realisation.units for section in result.sections) == case["units"]


# ---------------------------------------------------------------------------
# every synthesised case against its own limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", SYNTHESISED, ids=SYNTHESISED_IDS)
def test_edge_and_stop_band(case):
    design = _synthesised(case)
    f3db, attenuation = synth.filter_figures(design)
    assert abs(f3db - 125.0) <= 1.25
    assert attenuation >= case["stopband_db_min"]


@pytest.mark.parametrize("case", SYNTHESISED, ids=SYNTHESISED_IDS)
def test_spread_after_quantisation(case):
    design = _synthesised(case)
    for section in design.sections:
        for group in (1, 2):
            parts = [part for name, capacitor in section.realisation.quantised.items()
                     if synth.BRANCHES[name][0] == group for part in capacitor.parts()]
            assert max(parts) / min(parts) <= 20.0 + 1e-9, (section.index, group)


@pytest.mark.parametrize("case", SYNTHESISED, ids=SYNTHESISED_IDS)
def test_minimised_below_conventional(case):
    design = _synthesised(case)
    minimised = sum(realisation.units for realisation in design.realisations("minimised"))
    conventional = sum(realisation.units for realisation in design.realisations("conventional"))
    assert minimised < conventional


@pytest.mark.parametrize("case", GRID, ids=IDS)
def test_target_poles_equal_scipy(case):
    targets = synth.prototype(case["order"], 125.0, case["fclk_hz"])
    ours = np.sort_complex(np.concatenate([np.roots([1.0, target.a1, target.a2]) for target in targets]))
    theirs = np.sort_complex(signal.butter(case["order"], 125.0, fs=case["fclk_hz"], output="zpk")[1])
    assert np.max(np.abs(ours - theirs)) < 1e-9


@pytest.mark.parametrize("case", SYNTHESISED, ids=SYNTHESISED_IDS)
def test_quantised_poles_within_section_tolerances(case):
    design = _synthesised(case)
    for section, values in zip(design.sections, design.section_values("quantised")):
        b, a = synth.polynomials(values)
        f0, q = synth.pole_figures(a[1] / a[0], a[2] / a[0], case["fclk_hz"])
        assert abs(f0 / section.target.f0_hz - 1) <= 0.0025 + 1e-12, section.index
        assert abs(q / section.target.q - 1) <= 0.01 + 1e-12, section.index
