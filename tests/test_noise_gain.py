# ---------------------------------------------------------------------------
# test_noise_gain.py  op-amp noise gains against ideal-switch ngspice
# ---------------------------------------------------------------------------

import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import DESIGN
from erisc import design as design_file
from erisc import synth, verify

OPAMPS = ["s1_i1", "s1_i2", "s2_i1", "s2_i2", "s3_i1", "s3_i2"]
FIRST = ["s1_i1", "s2_i1", "s3_i1"]
SECOND = ["s1_i2", "s2_i2", "s3_i2"]

TONE = 125.0
FCLK = 8000.0
AMPLITUDE = 1e-3
OFFSET = 1e-3
LIMIT = 0.10
DC_FLOOR = 0.02
RUNS_AT_ONCE = 2

# Section 3 (Q 1.93) has a2 = 0.9505, a pole radius of 0.975, so its transient
# falls by e every 39 periods and is down to 1e-7 after 640. The record of 640
# periods holds ten whole 125 Hz cycles (bin 10), so the tone sums to nothing
# in the mean and the mean is the DC level alone.
SETTLE = 640
RECORD = 640

# Every run places 1e14 Ohm from each node to ground. Without it the s1 probes
# stop on a timestep too small while both phases are low, and 1e12 Ohm leaks
# enough from the virtual grounds, which sit at the probe level here, to raise
# the DC gain by 2.6 %.
SHUNT = 1e14


class NoiseGainMiss(Exception):
    """Measured and predicted noise gains that can't be compared or disagree."""


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def worst_deviation(measured, predicted, limit):
    """(op-amp, relative deviation) of the largest deviation from the prediction; raises past the limit."""
    if not measured:
        raise NoiseGainMiss("no measured noise gains")
    if set(measured) != set(predicted):
        raise NoiseGainMiss(f"measured op-amps {sorted(measured)} differ from predicted {sorted(predicted)}")
    worst_name, worst = None, 0.0
    for name in measured:
        if not (math.isfinite(measured[name]) and math.isfinite(predicted[name]) and predicted[name] != 0):
            raise NoiseGainMiss(f"{name}: measured {measured[name]!r} or predicted {predicted[name]!r} "
                                f"is not a finite, non-zero figure")
        deviation = measured[name] / predicted[name] - 1
        if worst_name is None or abs(deviation) > abs(worst):
            worst_name, worst = name, deviation
    if abs(worst) > limit:
        raise NoiseGainMiss(f"{worst_name} deviates {worst:+.2%} from the prediction, limit {limit:.0%}")
    return worst_name, worst


def largest_residue(measured, floor):
    """(op-amp, value) of the largest magnitude among gains that should be zero; raises past the floor."""
    if not measured:
        raise NoiseGainMiss("no measured residues")
    worst_name = None
    for name, value in measured.items():
        if not math.isfinite(value):
            raise NoiseGainMiss(f"{name}: residue {value!r} is not finite")
        if worst_name is None or abs(value) > abs(measured[worst_name]):
            worst_name = name
    if abs(measured[worst_name]) > floor:
        raise NoiseGainMiss(f"{worst_name} leaves {measured[worst_name]:+.4f} at DC, limit {floor:g}")
    return worst_name, measured[worst_name]


# ---------------------------------------------------------------------------
# ngspice against the prediction
# ---------------------------------------------------------------------------

def measure(netlist, folder):
    """Linear gain at the tone, DC gain from the mean, and ngspice seconds of one probe run."""
    deck = verify.render_deck(netlist, folder, [TONE], FCLK, SETTLE, RECORD, AMPLITUDE,
                              offset=OFFSET, shunt_ohm=SHUNT)
    start = time.perf_counter()
    verify.run(deck)
    seconds = time.perf_counter() - start

    top = 10 ** (verify.gains(folder)[TONE] / 20)
    setup = verify.read_setup(folder / verify.SETUP)
    time_s, value = verify.read_record(folder / verify.RECORD)
    dc = float(np.mean(verify.samples(time_s, value, setup))) / OFFSET
    return top, dc, seconds


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    root = tmp_path_factory.mktemp("noise_gain")
    design = synth.synthesise(design_file.load(DESIGN))
    dc_response, top_response = np.abs(design.response([0.0, TONE], "quantised"))

    # probe netlists
    netlists = {}
    for name in OPAMPS:
        netlists[name] = root / f"fl_filter_{name}.spice"
        netlists[name].write_text(synth.render_netlist(design, "quantised", DESIGN.name, probe=name))

    # two runs at a time
    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(measure, netlists[name], root / name) for name in OPAMPS}
        runs = {name: future.result() for name, future in futures.items()}
    wall = time.perf_counter() - start

    predicted = synth.noise_gains(design)
    result = {
        "top": {name: runs[name][0] / top_response for name in OPAMPS},
        "dc": {name: runs[name][1] / dc_response for name in OPAMPS},
        "predicted_top": {name: predicted[name]["top"] for name in OPAMPS},
        "predicted_dc": {name: predicted[name]["dc"] for name in OPAMPS},
    }

    # table
    print(f"\nnoise gain referred to the input, {TONE:g} Hz and DC, "
          f"{AMPLITUDE * 1e3:g} mV tone on {OFFSET * 1e3:g} mV")
    print("op-amp   ngspice top  synthesis top  deviation   ngspice dc  synthesis dc  ngspice s")
    for name in OPAMPS:
        top, dc = result["top"][name], result["dc"][name]
        expected_top, expected_dc = result["predicted_top"][name], result["predicted_dc"][name]
        print(f"{name:7s}  {top:11.4f}  {expected_top:13.4f}  {top / expected_top - 1:+9.2%}"
              f"  {dc:11.5f}  {expected_dc:12.5f}  {runs[name][2]:9.1f}")
    print(f"six ngspice runs, {RUNS_AT_ONCE} at a time, {wall:.1f} s")
    return result


def test_noise_gain_at_the_band_top_follows_the_synthesis(noise):
    name, deviation = worst_deviation(noise["top"], noise["predicted_top"], LIMIT)
    print(f"largest deviation at {TONE:g} Hz {deviation:+.2%} ({name})")


def test_dc_noise_gain_of_the_first_op_amps_follows_the_synthesis(noise):
    measured = {name: abs(noise["dc"][name]) for name in FIRST}
    predicted = {name: noise["predicted_dc"][name] for name in FIRST}
    name, deviation = worst_deviation(measured, predicted, LIMIT)
    print(f"largest DC deviation {deviation:+.3%} ({name})")


def test_second_op_amps_have_no_dc_noise_gain(noise):
    name, value = largest_residue({name: noise["dc"][name] for name in SECOND}, DC_FLOOR)
    print(f"largest DC residue {value:+.6f} ({name})")


# ---------------------------------------------------------------------------
# comparison limits
# ---------------------------------------------------------------------------

def test_deviation_just_inside_the_limit_passes():
    name, deviation = worst_deviation({"s1_i1": 1.099 * 4.0, "s1_i2": 3.0}, {"s1_i1": 4.0, "s1_i2": 3.0}, LIMIT)
    assert name == "s1_i1"
    assert deviation == pytest.approx(0.099)


@pytest.mark.parametrize("ratio, message", [(1.101, r"\+10\.10%"), (0.899, r"-10\.10%")])
def test_deviation_just_past_the_limit_fails(ratio, message):
    with pytest.raises(NoiseGainMiss, match=r"s1_i2 deviates " + message + r" from the prediction, limit 10%"):
        worst_deviation({"s1_i1": 4.0, "s1_i2": ratio * 3.0}, {"s1_i1": 4.0, "s1_i2": 3.0}, LIMIT)


def test_worst_op_amp_is_picked_in_either_order():
    predicted = {"s1_i1": 4.0, "s2_i1": 5.0, "s3_i1": 6.0}
    assert worst_deviation({"s1_i1": 4.2, "s2_i1": 4.6, "s3_i1": 6.0}, predicted, LIMIT) == \
        ("s2_i1", pytest.approx(-0.08))
    assert worst_deviation({"s1_i1": 3.68, "s2_i1": 5.1, "s3_i1": 6.0}, predicted, LIMIT) == \
        ("s1_i1", pytest.approx(-0.08))
    reverse = dict(reversed(list(predicted.items())))
    assert worst_deviation({"s3_i1": 6.0, "s2_i1": 5.1, "s1_i1": 3.68}, reverse, LIMIT) == \
        ("s1_i1", pytest.approx(-0.08))


@pytest.mark.parametrize("measured, predicted", [
    (["s1_i1", "s1_i2"], ["s1_i1", "s1_i2", "s2_i1"]),
    (["s1_i1", "s1_i2", "s2_i1"], ["s1_i1", "s1_i2"]),
])
def test_a_missing_op_amp_on_either_side_fails(measured, predicted):
    with pytest.raises(NoiseGainMiss, match=r"measured op-amps .* differ from predicted"):
        worst_deviation({name: 4.0 for name in measured}, {name: 4.0 for name in predicted}, LIMIT)


def test_nothing_measured_fails():
    with pytest.raises(NoiseGainMiss, match="no measured noise gains"):
        worst_deviation({}, {}, LIMIT)


@pytest.mark.parametrize("measured, predicted", [
    (float("nan"), 4.0),
    (float("inf"), 4.0),
    (4.0, float("nan")),
    (4.0, 0.0),
])
def test_a_non_finite_figure_fails(measured, predicted):
    with pytest.raises(NoiseGainMiss, match=r"s2_i1: .* is not a finite, non-zero figure"):
        worst_deviation({"s1_i1": 4.0, "s2_i1": measured}, {"s1_i1": 4.0, "s2_i1": predicted}, LIMIT)


def test_dc_residue_either_side_of_the_floor():
    assert largest_residue({"s1_i2": 0.001, "s2_i2": -0.0199}, DC_FLOOR) == ("s2_i2", -0.0199)
    with pytest.raises(NoiseGainMiss, match=r"s2_i2 leaves -0\.0201 at DC, limit 0\.02"):
        largest_residue({"s1_i2": 0.001, "s2_i2": -0.0201}, DC_FLOOR)


@pytest.mark.parametrize("measured, message", [
    ({}, "no measured residues"),
    ({"s1_i2": 0.0, "s3_i2": float("nan")}, "s3_i2: residue nan is not finite"),
])
def test_dc_residue_refuses_what_it_cannot_judge(measured, message):
    with pytest.raises(NoiseGainMiss, match=message):
        largest_residue(measured, DC_FLOOR)


# ---------------------------------------------------------------------------
# probe view
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def quantised():
    return synth.synthesise(design_file.load(DESIGN))


def opamp_lines(text):
    return [line for line in text.splitlines() if line.startswith("Es")]


def test_default_view_grounds_every_non_inverting_input(quantised):
    text = synth.render_netlist(quantised, "quantised", "ecg_lpf.toml")
    assert "Probe view" not in text
    lines = opamp_lines(text)
    assert len(lines) == 6
    assert all(line.split()[3] == "0" for line in lines)
    assert text == synth.render_netlist(quantised, "quantised", "ecg_lpf.toml", probe=None)


@pytest.mark.parametrize("name", OPAMPS)
def test_probe_view_drives_one_op_amp_and_grounds_the_input(quantised, name):
    default = synth.render_netlist(quantised, "quantised", "ecg_lpf.toml").splitlines()
    probe = synth.render_netlist(quantised, "quantised", "ecg_lpf.toml", probe=name).splitlines()
    section, group = name[1], name[-1]

    # header
    header = probe.index(f"* Probe view. VIN drives the non-inverting input of op-amp {name},")
    assert probe[header + 1] == "* and the filter input is tied to node 0."
    del probe[header:header + 2]
    assert len(probe) == len(default)

    # op-amp and filter input
    changed = [(old, new) for old, new in zip(default, probe) if old != new]
    driven = [new for old, new in changed if new.startswith("Es")]
    assert driven == [f"Es{section}_op{group} {'VOUT' if name == 's3_i2' else f's{section}_v{group}'} 0 VIN "
                      f"s{section}_x{group} 1e6"]
    grounded = [(old, new) for old, new in changed if not new.startswith("Es")]
    assert grounded
    assert all(new == old.replace("VIN", "0") for old, new in grounded)
    assert [line for line in probe if "VIN" in line.split()] == [".subckt fl_filter VIN VOUT P1 P2", driven[0]]


@pytest.mark.parametrize("name", ["s4_i1", "s1_i3", "S1_I1", "s1_i1 ", ""])
def test_probe_of_an_unknown_op_amp_is_refused(quantised, name):
    with pytest.raises(synth.SynthError, match=f"no op-amp {name!r} to probe"):
        synth.render_netlist(quantised, "quantised", "ecg_lpf.toml", probe=name)


# ---------------------------------------------------------------------------
# deck offset and shunt
# ---------------------------------------------------------------------------

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "fl_filter.spice"
    path.write_text(".subckt fl_filter VIN VOUT P1 P2\nE1 VOUT 0 VIN 0 1\n.ends fl_filter\n")
    return path


def deck_text(netlist, folder, **options):
    return verify.render_deck(netlist, folder, [TONE], FCLK, SETTLE, RECORD, AMPLITUDE, **options).read_text()


def test_deck_defaults_to_the_shunt_and_no_offset(tmp_path, netlist):
    text = deck_text(netlist, tmp_path / "plain")
    assert text == deck_text(netlist, tmp_path / "zero", offset=0.0, shunt_ohm=1e14)
    assert "Vtone1  VIN 0 sin(0 0.001 125)" in text
    assert "* input tones, 0.001 V each\n" in text
    assert ".options rshunt=1e+14" in text
    assert "rshunt" not in deck_text(netlist, tmp_path / "none", shunt_ohm=None)


@pytest.mark.parametrize("offset, line", [(1e-3, "sin(0.001 0.001 125)"), (-2.5e-3, "sin(-0.0025 0.001 125)")])
def test_deck_offset_sits_under_the_tones(tmp_path, netlist, offset, line):
    text = deck_text(netlist, tmp_path, offset=offset)
    assert f"Vtone1  VIN 0 {line}" in text
    assert f"on a {offset:g} V offset" in text


def test_deck_offset_goes_on_the_first_tone_only(tmp_path, netlist):
    deck = verify.render_deck(netlist, tmp_path, [TONE, 250.0], FCLK, SETTLE, RECORD, AMPLITUDE, offset=1e-3)
    lines = [line for line in deck.read_text().splitlines() if line.startswith("Vtone")]
    assert lines == ["Vtone1  VIN tone1 sin(0.001 0.001 125)", "Vtone2  tone1 0 sin(0 0.001 250)"]


@pytest.mark.parametrize("offset", [float("nan"), float("inf"), "1m", None, True])
def test_deck_refuses_a_garbled_offset(tmp_path, netlist, offset):
    with pytest.raises(verify.VerifyError, match=r"offset .* V is not a finite number"):
        deck_text(netlist, tmp_path, offset=offset)


def test_deck_shunt_is_placed_on_every_node(tmp_path, netlist):
    text = deck_text(netlist, tmp_path, shunt_ohm=SHUNT)
    assert ".options rshunt=1e+14" in text.splitlines()


@pytest.mark.parametrize("shunt", [0.0, -1e14, float("nan"), float("inf"), "1e14", True])
def test_deck_refuses_a_shunt_that_is_not_a_positive_finite_number(tmp_path, netlist, shunt):
    with pytest.raises(verify.VerifyError, match=r"shunt .* Ohm is not a positive finite number"):
        deck_text(netlist, tmp_path, shunt_ohm=shunt)


def test_dc_gain_is_read_from_the_mean_of_a_run(tmp_path, netlist):
    # A unity follower returns the offset as the mean and the tone at 0 dB.
    deck = verify.render_deck(netlist, tmp_path, [TONE], FCLK, 0, 64, AMPLITUDE, offset=OFFSET, shunt_ohm=SHUNT)
    verify.run(deck)
    assert verify.gains(tmp_path)[TONE] == pytest.approx(0.0, abs=1e-4)
    setup = verify.read_setup(tmp_path / verify.SETUP)
    assert np.mean(verify.samples(*verify.read_record(tmp_path / verify.RECORD), setup)) == \
        pytest.approx(1e-3, rel=1e-4)
