# ---------------------------------------------------------------------------
# test_synth_netlist.py  written netlists read back by erisc.scnet
# ---------------------------------------------------------------------------

import itertools
import json
import re

import numpy as np
import pytest

from conftest import DESIGN, ROOT, spread_variant
from erisc import design as design_file
from erisc import scnet
from erisc import synth

FCLK = 8000.0
UNIT_FF = 1.5 * 5.77 * 5.77 + 0.04 * 2 * (5.77 + 5.77)
TNODE_FF = 2.0
GRID = np.concatenate([np.linspace(1.0, 400.0, 400), np.linspace(410.0, 3990.0, 180)])
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("synth")
    synth.write(DESIGN, out)
    return {
        "design": synth.synthesise(design_file.load(DESIGN)),
        "record": json.loads((out / "synth.json").read_text()),
        "quantised": out / "fl_filter.spice",
        "exact": out / "fl_filter_exact.spice",
    }


def _db(response):
    return 20 * np.log10(np.abs(response))


# ---------------------------------------------------------------------------
# response
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("which", ["quantised", "exact"])
def test_scnet_response_equals_prediction(written, which):
    network = scnet.read(written[which])
    measured = network.response(GRID, FCLK)
    predicted = written["design"].response(GRID, which)
    deviation = np.max(np.abs(_db(measured) - _db(predicted)))
    assert deviation < 0.01, f"largest deviation {deviation:.4f} dB"


def test_target_from_netlist(written):
    network = scnet.read(written["quantised"])
    f3db, attenuation = synth.edge_and_attenuation(lambda f: network.response(f, FCLK), FCLK, 125.0, 300.0)
    assert abs(f3db - 125.0) <= 1.25, f"f3db {f3db:.3f} Hz"
    assert attenuation >= 44.0, f"attenuation at 300 Hz {attenuation:.2f} dB"


# ---------------------------------------------------------------------------
# coefficient check
# ---------------------------------------------------------------------------

def _expected(written):
    return {(row["out"], row["source"], row["kind"]): row["ratio"] for row in written["record"]["charge_coefficients"]}


def rounding_window(units):
    """Smallest and largest coefficient that capacitors within one unit of these counts can give.

    Every capacitor is rounded down or up from a set that gives the ideal
    coefficient, so that set lies inside this box. The coefficient rises with
    the series capacitors and falls with the shunt and the integrating
    capacitor, so the corners of the box bound it.
    """
    fb = units["fb"]
    names = [name for name in ("a", "b", "c") if name in units]
    values = []
    for signs in itertools.product((-1.0, 1.0), repeat=len(names) + 1):
        parts = {name: units[name] + sign for name, sign in zip(names, signs)}
        integrating = fb + signs[-1]
        if "b" in parts:
            effective = parts["a"] * parts["b"] / (parts["a"] + parts["b"] + parts.get("c", 0) + TNODE_FF / UNIT_FF)
        else:
            effective = parts["a"]
        values.append(effective / integrating)
    return min(values), max(values)


def coefficient_misses(coefficients, expected, quantised):
    misses = []
    if set(coefficients) != set(expected):
        misses.append(f"branches differ: {sorted(set(coefficients) ^ set(expected))}")
    for key in sorted(set(coefficients) & set(expected)):
        ratio, ideal = coefficients[key]["ratio"], expected[key]
        if quantised:
            low, high = rounding_window(coefficients[key]["units"])
            if not low <= ideal <= high:
                misses.append(f"coefficient {key} reads {ratio:.5f}, ideal {ideal:.5f} is outside "
                              f"the rounding window {low:.5f} to {high:.5f}")
        elif abs(ratio / ideal - 1) > 0.01:
            misses.append(f"coefficient {key} reads {ratio:.5f}, ideal {ideal:.5f}, off by {100 * (ratio / ideal - 1):+.2f} %")
    return misses


def test_coefficient_check_unquantised(written):
    coefficients = scnet.read(written["exact"]).coefficients()
    misses = coefficient_misses(coefficients, _expected(written), quantised=False)
    assert not misses, "\n".join(misses)


def test_coefficient_check_quantised(written):
    coefficients = scnet.read(written["quantised"]).coefficients()
    misses = coefficient_misses(coefficients, _expected(written), quantised=True)
    assert not misses, "\n".join(misses)


def test_rounding_window_hand():
    # a plain 5-unit branch on 24 units: 4/25 to 6/23
    low, high = rounding_window({"fb": 24, "a": 5})
    assert low == pytest.approx(4 / 25)
    assert high == pytest.approx(6 / 23)


def test_coefficient_check_just_past():
    expected = {("v", "s", "nd"): 0.2}
    inside = {("v", "s", "nd"): {"ratio": 0.2019, "units": {"fb": 10, "a": 2}}}
    outside = {("v", "s", "nd"): {"ratio": 0.2021, "units": {"fb": 10, "a": 2}}}
    assert coefficient_misses(inside, expected, quantised=False) == []
    assert coefficient_misses(outside, expected, quantised=False)
    # the window of 2 units on 10 is 1/11 to 3/9, so 0.0910 and 0.3333 are inside, 0.0909 and 0.3334 outside
    for ideal, inside_window in ((0.0910, True), (0.0909, False), (0.3333, True), (0.3334, False)):
        misses = coefficient_misses(inside, {("v", "s", "nd"): ideal}, quantised=True)
        assert (misses == []) == inside_window, ideal


def test_coefficient_check_missing_branch():
    expected = {("v", "s", "nd"): 0.2, ("v", "t", "id"): 0.1}
    coefficients = {("v", "s", "nd"): {"ratio": 0.2, "units": {"fb": 10, "a": 2}}}
    assert "branches differ" in coefficient_misses(coefficients, expected, quantised=False)[0]


# ---------------------------------------------------------------------------
# capacitance sum
# ---------------------------------------------------------------------------

def test_capacitance_sum_equals_report(written):
    total = scnet.read(written["quantised"]).capacitance_sum()
    report = written["record"]["totals"]["noise_bounded"]
    assert total["instances"] == report["units"]
    assert total["cap_cmim_ff"] / 1000 == pytest.approx(report["pf"], rel=1e-9)


def test_capacitance_sum_unquantised(written):
    total = scnet.read(written["exact"]).capacitance_sum()["cap_cmim_ff"]
    exact = 0.0
    for section in written["record"]["sections"]:
        for capacitor in section["exact"].values():
            exact += capacitor.get("units", 0) + sum(capacitor.get("tnetwork", []))
    # partial units are written with sides to 0.1 nm
    assert total == pytest.approx(exact * UNIT_FF, rel=1e-4)


# ---------------------------------------------------------------------------
# halved integrating capacitors
# ---------------------------------------------------------------------------

def halved(text, section, letter):
    """The netlist with the later half of one integrating capacitor's units removed."""
    pattern = re.compile(rf"^Xs{section}_{letter}_(\d+) ", re.MULTILINE)
    count = len(pattern.findall(text))
    assert count >= 2
    keep = count // 2
    lines = [line for line in text.splitlines(keepends=True)
             if not ((match := pattern.match(line)) and int(match.group(1)) > keep)]
    return "".join(lines)


def _known_misses():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("erisc:known-miss:half_integrator_cap_"):
            rows[words[0].rsplit("_", 2)[-2] + "_" + words[0].rsplit("_", 1)[-1]] = line
    return rows


CASES = [(1, "D", "s1_i1"), (1, "B", "s1_i2"), (2, "D", "s2_i1"), (2, "B", "s2_i2"), (3, "D", "s3_i1"), (3, "B", "s3_i2")]


@pytest.fixture(scope="module")
def halved_cases(written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("halved")
    text = written["quantised"].read_text()
    results = {}
    for section, letter, name in CASES:
        path = folder / f"{name}.spice"
        path.write_text(halved(text, section, letter))
        network = scnet.read(path)
        f3db, attenuation = synth.edge_and_attenuation(lambda f: network.response(f, FCLK), FCLK, 125.0, 300.0)
        misses = coefficient_misses(network.coefficients(), _expected(written), quantised=True)
        results[name] = (f3db, attenuation, misses)
    return results


@pytest.mark.parametrize("name", [case[2] for case in CASES])
def test_halved_caught_by_coefficient_check(halved_cases, name):
    f3db, attenuation, misses = halved_cases[name]
    print(f"{name}: f3db {f3db:.2f} Hz, attenuation at 300 Hz {attenuation:.2f} dB")
    assert misses


def test_halved_escapes_listed(halved_cases):
    escapes = {name for name, (f3db, attenuation, _) in halved_cases.items()
               if 117.5 <= f3db <= 132.5 and attenuation >= 40.0}
    assert escapes == set(_known_misses())


@pytest.fixture(scope="module")
def tnetwork_written(tmp_path_factory):
    """The filter at a spread limit of 6, where T-networks carry the small branches."""
    out = tmp_path_factory.mktemp("spread6")
    path = spread_variant(out / "spread6.toml", 6.0, 300.0)
    synth.write(path, out)
    return {"record": json.loads((out / "synth.json").read_text()), "quantised": out / "fl_filter.spice"}


def test_tnetwork_read_by_scnet_hand(tnetwork_written):
    # C of section 1 is T(4,4,5) over D of 24 units. Its T-node carries the
    # bottom plate of Cb, 4 x 1.114126 fF (Metal5 of 6.97 um square, 7.136 aF/um2
    # and 27.527 aF/um), the off switch, 0.52 fF, and 30 um of 0.2 um Metal2 at
    # 73.232 aF/um, so 7.173464 fF in all.
    record = tnetwork_written["record"]["sections"][0]["capacitors"]
    assert record["C"] == {"tnetwork": [4, 4, 5], "tnode_ff": pytest.approx(7.173464, abs=1e-6)}
    assert record["D"] == {"units": 24}
    coefficient = scnet.read(tnetwork_written["quantised"]).coefficients()[("s1_v1", "s1_v2", "id")]
    assert coefficient["units"] == {"fb": 24, "a": 4, "b": 4, "c": 5}
    assert coefficient["ratio"] == pytest.approx(16 / (13 + 7.173464 / 50.86255) / 24, rel=1e-6)


def test_tnetwork_design_holds_its_spread(tnetwork_written):
    record = tnetwork_written["record"]
    assert record["spread_limit"] == 6.0
    for section in record["sections"]:
        assert section["spread"] <= 6.0 + 1e-9
        assert section["minimised"]["spread"] <= 6.0 + 1e-9
    assert record["assignments"]["noise_bounded"]["noise_uvrms"] <= 300.0


def test_tnetwork_netlist_target_and_coefficients(tnetwork_written):
    network = scnet.read(tnetwork_written["quantised"])
    f3db, attenuation = synth.edge_and_attenuation(lambda f: network.response(f, FCLK), FCLK, 125.0, 300.0)
    assert abs(f3db - 125.0) <= 1.25
    assert attenuation >= 44.0
