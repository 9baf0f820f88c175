# ---------------------------------------------------------------------------
# test_synth_noise.py  switched-capacitor noise and the noise bound
# ---------------------------------------------------------------------------

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import DESIGN, spread_variant
from erisc import design as design_file
from erisc import synth
from erisc.synth import noise
from erisc.synth.filter import _limits_refusal

# k T at 300.15 K and one unit of 5.77 um x 5.77 um (1.5 fF/um2, 0.04 fF/um)
KT = 1.380649e-23 * 300.15
UNIT_F = (1.5 * 5.77 * 5.77 + 0.04 * 4 * 5.77) * 1e-15
BAND_HZ = 125.0 - 0.1
FCLK = 8000.0


@pytest.fixture(scope="module")
def built():
    return synth.synthesise(design_file.load(DESIGN))


@pytest.fixture(scope="module")
def tnetwork_built(tmp_path_factory):
    path = spread_variant(tmp_path_factory.mktemp("spread6") / "spread6.toml", 6.0, 300.0)
    return synth.synthesise(design_file.load(path))


def _branch(noise, section, name):
    return next(branch for branch in noise["branches"] if branch["section"] == section and branch["name"] == name)


def _config(**values):
    return SimpleNamespace(**dict(dict(noise_temperature_k=300.15, unit_ff=UNIT_F * 1e15, spread_limit=6.0,
                                       f0_tolerance_pct=0.25, q_tolerance_pct=1.0, gain_tolerance_pct=1.0), **values))


# ---------------------------------------------------------------------------
# charge model
# ---------------------------------------------------------------------------

def test_plain_branch_hand(built):
    # G of section 1 reaches V2 exactly as the input does, with w for the
    # delay, so its noise referred to the input is white: 2 k T / G per
    # period, spread over fclk / 2, taken over the band
    units = built.sections[0].realisation.quantised["G"].units
    assert units == 4
    hand = math.sqrt(2 * KT / (4 * UNIT_F) * 2 * BAND_HZ / FCLK) * 1e6
    assert hand == pytest.approx(35.67, abs=0.01)
    assert _branch(synth.switched_noise(built), 1, "G")["uvrms"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("parts, seen", [((3, 5, 2), 2.5), ((5, 3, 2), 2.1), ((2, 2, 2), 4 * 2 / 6 * 2 / 2)])
def test_tnetwork_seen_capacitance_hand(parts, seen):
    # Cb (Ca + Cc) / (Ca + Cb + Cc): 5 x 5 / 10, and with Ca and Cb swapped 3 x 7 / 10
    capacitor = synth.Capacitor("G", tnetwork=parts)
    assert capacitor.seen() == pytest.approx(seen, rel=1e-12)
    variance = synth.charge_variance(capacitor, _config())
    assert variance == pytest.approx(2 * KT * seen * UNIT_F, rel=1e-9)


def test_plain_seen_capacitance_is_the_capacitor():
    assert synth.Capacitor("A", 7).seen() == 7
    assert synth.charge_variance(synth.Capacitor("A", 7), _config()) == pytest.approx(2 * KT * 7 * UNIT_F, rel=1e-9)


def test_tnode_parasitic_hand():
    # bottom plate of one unit: Metal5 of 6.97 um square at 7.136 aF/um2 and
    # 27.527 aF/um; 0.52 fF of switch; 30 um of 0.2 um Metal2 at 73.232 aF/um
    config = SimpleNamespace(unit_w_um=5.77, unit_l_um=5.77, unit_ff=UNIT_F * 1e15, tnode_switch_ff=0.52,
                             tnode_route_um=30.0)
    plate = 6.97 * 6.97 * 7.136e-3 + 4 * 6.97 * 27.527e-3
    assert plate == pytest.approx(1.114126, abs=1e-6)
    for units, expected in ((2, 4.945212), (4, 7.173464)):
        assert synth.tnode_parasitic_ff(units, config) == pytest.approx(units * plate + 0.52 + 30 * 0.073232, rel=1e-9)
        assert synth.tnode_parasitic_ff(units, config) == pytest.approx(expected, abs=1e-5)


def test_band_integrals_hand():
    config = SimpleNamespace(noise_band_hz=[0.1, 125.0])
    grid = synth.band_grid(config)
    assert (grid[0], grid[-1]) == pytest.approx((0.1, 125.0))
    ones = np.ones(len(grid))
    assert noise._band_integral(ones, grid) == pytest.approx(124.9, rel=1e-3)
    assert noise._band_integral(ones, grid, flicker=True) == pytest.approx(math.log(1250), rel=1e-9)


# ---------------------------------------------------------------------------
# noise gains
# ---------------------------------------------------------------------------

def test_noise_gain_dc_hand(built):
    # At DC op-amp 1 of section 1 carries V2 = (G U + (C + G) e) / C, so e
    # reaches the input as (C + G) / G, 2 with C = G. Op-amp 2 sets V1 only.
    gains = synth.noise_gains(built)
    quantised = built.sections[0].realisation.quantised
    assert quantised["C"].units == quantised["G"].units == 4
    assert gains["s1_i1"]["dc"] == pytest.approx(2.0, rel=1e-9)
    for name in ("s1_i2", "s2_i2", "s3_i2"):
        assert gains[name]["dc"] == pytest.approx(0.0, abs=1e-9)
        assert gains[name]["top"] > 1.0
        assert gains[name]["white_rms"] > 0.5
        assert gains[name]["flicker_rms"] > 0.2


def test_noise_gain_dc_of_a_tnetwork_hand(tnetwork_built):
    # C and G of section 1 are T(4,4,5) with 7.173464 fF on the T-node, so
    # the DC gain is 2 Cs / C_eff with Cs = 4 (4 + c) / (8 + c), C_eff = 16 / (8 + c)
    quantised = tnetwork_built.sections[0].realisation.quantised
    assert quantised["C"].tnetwork == quantised["G"].tnetwork == (4, 4, 5)
    c = 5 + 7.173464 / 50.86255
    hand = 2 * (4 * (4 + c) / (8 + c)) / (16 / (8 + c))
    assert hand == pytest.approx(4.5705, abs=1e-4)
    assert synth.noise_gains(tnetwork_built)["s1_i1"]["dc"] == pytest.approx(hand, rel=1e-6)


def test_band_rms_gains_lie_between_dc_and_top(built):
    for name, gain in synth.noise_gains(built).items():
        low, high = sorted((gain["dc"], gain["top"]))
        assert low <= gain["white_rms"] <= high, name
        assert low <= gain["flicker_rms"] <= high, name
        # 1/f noise weighs the low end, where every gain is smallest here
        assert gain["flicker_rms"] <= gain["white_rms"], name


# ---------------------------------------------------------------------------
# estimate and budget
# ---------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: the unquantised weights read the chosen set 7.9 % high")
def test_estimate_follows_the_exact_figure(built):
    weights = synth.noise_weights([section.values for section in built.sections], built.config)
    estimate = sum(synth.estimated_noise(section.realisation.quantised, weights[k], built.config)
                   for k, section in enumerate(built.sections))
    exact = (synth.switched_noise(built)["total_uvrms"] * 1e-6) ** 2
    assert estimate / exact == pytest.approx(1.0, abs=0.05)


def test_section_figures_add_to_the_exact_figure(built):
    # each section on its own quantised transfer, the others unquantised
    values = [section.values for section in built.sections]
    parts = [noise.section_noise(values, section.index, section.realisation.quantised, built.config)
             for section in built.sections]
    exact = (synth.switched_noise(built)["total_uvrms"] * 1e-6) ** 2
    assert sum(parts) / exact == pytest.approx(1.0, abs=0.01)


def test_section_figure_of_the_first_section_is_exact(built):
    # Section 1 has nothing ahead of it, so its figure equals its branches' share.
    first = built.sections[0]
    share = sum(branch["uvrms"] ** 2 for branch in synth.switched_noise(built)["branches"] if branch["section"] == 1)
    figure = noise.section_noise([first.values], 1, first.realisation.quantised, built.config)
    assert figure * 1e12 == pytest.approx(share, rel=1e-9)


def test_chosen_assignment_holds_its_budget(built):
    noise = synth.switched_noise(built)["total_uvrms"]
    assert noise <= built.config.noise_budget_uvrms
    assert synth.spread(built.sections[0].realisation.quantised) <= built.config.spread_limit
    for section in built.sections:
        assert section.realisation.spread <= built.config.spread_limit + 1e-9
        assert section.minimised.units <= section.realisation.units
    minimised = synth.switched_noise(built, "minimised")["total_uvrms"]
    assert minimised > built.config.noise_budget_uvrms


@pytest.mark.parametrize("factor, same", [(1.0001, True), (0.9999, False)])
def test_budget_just_either_side_of_the_chosen_noise(built, design_copy, factor, same):
    noise = synth.switched_noise(built)["total_uvrms"]
    text = design_copy.read_text().replace("noise_budget_uvrms  = 130.0", f"noise_budget_uvrms  = {noise * factor!r}")
    design_copy.write_text(text)
    other = synth.synthesise(design_file.load(design_copy))
    units = sum(section.realisation.units for section in other.sections)
    chosen = sum(section.realisation.units for section in built.sections)
    assert (units == chosen) == same
    assert synth.switched_noise(other)["total_uvrms"] <= noise * factor


def _entries(*pairs):
    return [(units, (noise * 1e-6) ** 2, (f"{units}/{noise}",)) for units, noise in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_fewest_units_in_either_order(order):
    entries = _entries((100, 150.0), (120, 129.0), (140, 110.0))[::order]
    units, _, chosen = synth.choose(entries, 130.0, lambda chosen: float(chosen[0].split("/")[1]) ** 2 * 1e-12)
    assert (units, chosen) == (120, ("120/129.0",))


def test_choose_takes_the_exact_figure_over_the_estimate():
    # 120 units estimated at 129 uVrms is 131 uVrms exactly, so 140 is taken
    entries = _entries((100, 150.0), (120, 129.0), (140, 110.0))
    exact = {"100/150.0": 150.0, "120/129.0": 131.0, "140/110.0": 110.0}
    units, power, _ = synth.choose(entries, 130.0, lambda chosen: (exact[chosen[0]] * 1e-6) ** 2)
    assert units == 140
    assert math.sqrt(power) * 1e6 == pytest.approx(110.0)


def test_choose_refuses_a_budget_out_of_reach():
    entries = _entries((100, 150.0), (140, 110.0))
    with pytest.raises(synth.SynthError, match=r"noise budget 109 uVrms is not met: the least switched-capacitor "
                                               r"noise reached is 110.0 uVrms with 140 units"):
        synth.choose(entries, 109.0, lambda chosen: float(chosen[0].split("/")[1]) ** 2 * 1e-12)


# Entries of (units, estimate, exact) in uVrms. The estimate is what the front
# carries and the exact figure what exact(chosen) works out. The margin is on
# the power, so an estimate of 130 x sqrt(1.1) = 136.34 uVrms is its edge for a
# budget of 130 uVrms.

def _figures(*rows):
    entries = [(units, (estimate * 1e-6) ** 2, (units,)) for units, estimate, _ in rows]
    exact = {units: (figure * 1e-6) ** 2 for units, _, figure in rows}
    worked = []

    def exact_of(chosen):
        worked.append(chosen[0])
        return exact[chosen[0]]

    return entries, exact_of, worked


@pytest.mark.parametrize("order", [1, -1])
def test_choose_works_out_an_estimate_above_the_budget_inside_the_margin(order):
    # 120 units: estimated at 131 uVrms, above the 130 budget but inside the
    # margin ((131/130)^2 = 1.015), and 129.5 uVrms exactly, so it is chosen
    # before the 140 units that the estimate alone would pick
    entries, exact_of, worked = _figures((100, 150.0, 150.0), (120, 131.0, 129.5), (140, 110.0, 110.0))
    units, power, chosen = synth.choose(entries[::order], 130.0, exact_of)
    assert (units, chosen) == (120, (120,))
    assert math.sqrt(power) * 1e6 == pytest.approx(129.5, rel=1e-12)
    assert 120 in worked


@pytest.mark.parametrize("factor, chosen", [(1 - 1e-6, 120), (1 + 1e-6, 140)])
def test_choose_margin_just_either_side(factor, chosen):
    # the estimate of 120 units just inside and just past 1.1 times the budget's power
    estimate = 130.0 * math.sqrt(noise.ESTIMATE_MARGIN * factor)
    assert noise.ESTIMATE_MARGIN == 1.1
    entries, exact_of, worked = _figures((100, 150.0, 150.0), (120, estimate, 129.5), (140, 110.0, 110.0))
    assert synth.choose(entries, 130.0, exact_of)[0] == chosen
    assert (120 in worked) == (chosen == 120)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("rows, message", [
    # both inside the margin and both over the budget exactly; the least exact
    # figure is the cheaper entry in the first case and the dearer in the
    # second, and in the first the estimates rank the other way
    (((100, 129.5, 132.0), (120, 129.0, 134.0)), "132.0 uVrms with 100 units"),
    (((100, 129.5, 134.0), (120, 129.0, 132.0)), "132.0 uVrms with 120 units"),
])
def test_choose_refusal_names_the_least_exact_noise_in_either_order(order, rows, message):
    entries, exact_of, worked = _figures(*rows)
    with pytest.raises(synth.SynthError) as error:
        synth.choose(entries[::order], 130.0, exact_of)
    assert str(error.value) == "noise budget 130 uVrms is not met: the least switched-capacitor noise reached is " \
                               + message
    assert sorted(worked) == [100, 120]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("rows, message", [
    # nothing within the margin of a 100 uVrms budget; 120 and 140 units lie
    # within the margin of the least estimate (139 x sqrt(1.1) = 145.8), 100 units past it
    (((100, 150.0, 151.0), (120, 140.0, 138.5), (140, 139.0, 141.2)), "138.5 uVrms with 120 units"),
    (((100, 150.0, 151.0), (120, 140.0, 141.2), (140, 139.0, 138.5)), "138.5 uVrms with 140 units"),
])
def test_choose_refusal_out_of_the_margin_names_an_exact_figure(order, rows, message):
    # Before, the refusal named the least estimate (139.0 uVrms with 140 units).
    entries, exact_of, _ = _figures(*rows)
    with pytest.raises(synth.SynthError) as error:
        synth.choose(entries[::order], 100.0, exact_of)
    assert str(error.value).endswith("the least switched-capacitor noise reached is " + message)


def test_ecg_lpf_choice_works_out_an_estimate_above_the_budget(built):
    # The fewest units of the combined front whose exact noise holds 133 uVrms.
    # Its estimate lies above 133 uVrms, inside the margin (374 units at commit
    # 9a05602: 133.37 uVrms estimated, 132.91 exactly).
    budget = 133.0
    limit = (budget * 1e-6) ** 2
    combined = sorted(noise.combine(built.section_fronts(1.0)), key=lambda entry: (entry[0], entry[1]))
    units, power, chosen = next(entry for entry in combined if built.exact_noise(entry[2]) <= limit)
    assert limit < power <= limit * noise.ESTIMATE_MARGIN, "the case needs an estimate above the budget"
    assert built.target_miss(chosen) is None
    assert built.choose(budget)[0] == units


def test_ecg_lpf_refusal_names_the_least_exact_noise(built):
    # 90 uVrms lies further than the margin below every estimate. The front's
    # quietest set is worked out exactly (98.9 uVrms with 1129 units at commit
    # 9a05602, where the estimate of 98.1 uVrms was named before).
    combined = noise.combine(built.section_fronts(1.0))
    assert min(power for _, power, _ in combined) > (90e-6) ** 2 * noise.ESTIMATE_MARGIN
    units, power = min(((units, built.exact_noise(chosen)) for units, _, chosen in combined), key=lambda e: e[1])
    with pytest.raises(synth.SynthError) as error:
        built.choose(90.0)
    assert str(error.value) == (f"noise budget 90 uVrms is not met: the least switched-capacitor noise reached is "
                                f"{math.sqrt(power) * 1e6:.1f} uVrms with {units:g} units")


@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_only_undominated_entries(order):
    entries = [(100, 5.0), (110, 6.0), (120, 3.0), (100, 4.0), (130, 3.0)][::order]
    kept = synth.front(entries, lambda entry: entry[0], lambda entry: entry[1])
    assert kept == [(100, 4.0), (120, 3.0)]


def test_combine_adds_units_and_power():
    first = [SimpleNamespace(units=10, noise_v2=4.0), SimpleNamespace(units=20, noise_v2=1.0)]
    second = [SimpleNamespace(units=5, noise_v2=2.0), SimpleNamespace(units=8, noise_v2=0.5)]
    combined = synth.combine([first, second])
    assert [(units, power) for units, power, _ in combined] == [(15, 6.0), (18, 4.5), (25, 3.0), (28, 1.5)]


# ---------------------------------------------------------------------------
# spread after quantisation and op-amp limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("parts, kept", [((1, 5.999), True), ((6, 1), True), ((6.001, 1, 3), False),
                                         ((1, 3, 6.001), False)])
def test_spread_just_past_the_limit(parts, kept):
    assert synth.within_spread(list(parts), 6.0) == kept


def test_spread_refusal_names_section_and_spread():
    # C at 0.06 of D puts D at 16.7 times the smallest, and A at 3 of B with F
    # at 0.06 puts A at 50 times it, past the spread limit of 20 in group 2
    values = {"D": 1.0, "C": 0.06, "G": 0.06, "B": 1.0, "A": 3.0, "F": 0.06}
    config = synth.settings(design_file.load(DESIGN))
    with pytest.raises(synth.SynthError) as error:
        synth.search_section(2, values, config, lambda capacitors: 0.0)
    assert str(error.value) == ("section 2: no capacitor set keeps its drawn capacitors within the spread limit "
                                "of 20 at any step up to the maximum of 16 units")


@pytest.mark.parametrize("key, value, accepted", [
    ("opamp_load_max_pf", 3.346, True),
    ("opamp_load_max_pf", 3.344, False),
    ("opamp_beta_least", 0.5509, True),
    ("opamp_beta_least", 0.5511, False),
])
def test_opamp_limits_just_either_side(design_copy, key, value, accepted):
    # Over the passing sets of section 3 the least load on VOUT (s3_i2) is
    # 3.345 pF and the largest beta of s3_i1 is 27/49 = 0.55102.
    text = design_copy.read_text()
    line = next(line for line in text.splitlines() if line.startswith(key + " "))
    design_copy.write_text(text.replace(line, f"{key:<19} = {value!r}"))
    data = design_file.load(design_copy)
    if accepted:
        synth.synthesise(data)
        return
    with pytest.raises(synth.SynthError, match=r"section 3: no capacitor set keeps its op-amps within"):
        synth.synthesise(data)


# Two passing sets of section 3 of ecg_lpf, the last of three sections, so
# s3_i2 drives VOUT. LIGHT has the smaller load on s3_i2, STEEP the larger
# beta of s3_i1, so the load limit and the beta limit name different sets.
LIGHT = {"D": 34, "C": 4, "E": 21, "G": 4, "B": 25, "A": 2}
STEEP = {"D": 27, "C": 3, "E": 16, "G": 3, "B": 107, "A": 9}


def test_limits_refusal_figures_by_hand():
    # s3_i2 in p2: C and E on VOUT, B in series with A, and the port's 2 pF
    unit_pf = UNIT_F * 1e12
    assert (4 + 21 + 25 * 2 / 27) * unit_pf + 2.0 == pytest.approx(3.36575, abs=1e-5)
    assert (3 + 16 + 107 * 9 / 116) * unit_pf + 2.0 == pytest.approx(3.38864, abs=1e-5)
    assert 25 / 27 == pytest.approx(0.92593, abs=1e-5)
    # s3_i1: beta D / (D + C + E + G) in p2, load A + D E / (D + E) in p1
    assert (34 / 63, 27 / 49) == pytest.approx((0.53968, 0.55102), abs=1e-5)
    assert (9 + 27 * 16 / 43) * unit_pf == pytest.approx(0.96875, abs=1e-5)


@pytest.mark.parametrize("limits, sets, message", [
    # load shares 3.3658 / 3 = 1.122 and 3.3886 / 3 = 1.130
    ({"opamp_load_max_pf": 3.0}, (LIGHT, STEEP), "3 pF and a feedback factor of 0.3 (closest s3_i2 with 3.3658 pF "
                                                 "and beta 0.9259)"),
    ({"opamp_load_max_pf": 3.0}, (STEEP, LIGHT), "3 pF and a feedback factor of 0.3 (closest s3_i2 with 3.3658 pF "
                                                 "and beta 0.9259)"),
    # beta shares 0.6 / 0.5397 = 1.112 and 0.6 / 0.5510 = 1.089
    ({"opamp_beta_least": 0.6}, (LIGHT, STEEP), "4 pF and a feedback factor of 0.6 (closest s3_i1 with 0.9688 pF "
                                                "and beta 0.5510)"),
    ({"opamp_beta_least": 0.6}, (STEEP, LIGHT), "4 pF and a feedback factor of 0.6 (closest s3_i1 with 0.9688 pF "
                                                "and beta 0.5510)"),
])
def test_limits_refusal_names_the_closest_in_either_order(limits, sets, message):
    config = dataclasses.replace(synth.settings(design_file.load(DESIGN)), **limits)
    realisations = [SimpleNamespace(quantised={name: synth.Capacitor(name, units) for name, units in values.items()})
                    for values in sets]
    search = SimpleNamespace(pairs=[(0, 0), (0, 1)], realisation=lambda position: realisations[position])
    error = _limits_refusal(search, 3, 3, config)
    assert isinstance(error, synth.SynthError)
    assert str(error) == "section 3: no capacitor set keeps its op-amps within " + message


# ---------------------------------------------------------------------------
# the earlier T-network assignment against its ideal-switch run
# ---------------------------------------------------------------------------

def _earlier_assignment():
    # commit 4fb6f16 in units, T a/b/c with 2 fF on each T-node
    tnode = 2.0 / (UNIT_F * 1e15)

    def capacitors(values):
        return {name: synth.Capacitor(name, tnetwork=value, tnode=tnode) if isinstance(value, tuple)
                else synth.Capacitor(name, value) for name, value in values.items()}

    sections = [
        {"D": 13, "C": (2, 2, 2), "G": (2, 2, 2), "B": 24, "A": 5, "F": 5},
        {"D": 19, "C": (4, 4, 4), "G": (4, 4, 4), "B": 9, "A": (4, 4, 4), "F": (4, 4, 4)},
        {"D": 10, "C": (4, 4, 4), "E": 7, "G": (4, 4, 4), "B": 15, "A": (4, 4, 7)},
    ]
    realisations = [SimpleNamespace(quantised=capacitors(values)) for values in sections]
    config = SimpleNamespace(fclk_hz=FCLK, noise_band_hz=[0.1, 125.0], noise_temperature_k=300.15,
                             unit_ff=UNIT_F * 1e15)
    return SimpleNamespace(config=config, sections=[SimpleNamespace(index=k) for k in (1, 2, 3)],
                           realisations=lambda which="quantised": realisations)


def test_noise_gains_of_the_earlier_assignment_follow_its_ngspice_run():
    # VOUT over 1 mV at the + input, over |H(125 Hz)| = 0.718, from an
    # ideal-switch ngspice run of that netlist, and the same at DC
    ngspice_top = {"s1_i1": 4.48, "s1_i2": 4.03, "s2_i1": 8.19, "s2_i2": 11.1, "s3_i1": 11.4, "s3_i2": 6.26}
    ngspice_dc = {"s1_i1": 4.04, "s1_i2": 0.0, "s2_i1": 4.02, "s2_i2": 0.0, "s3_i1": 4.02, "s3_i2": 0.0}
    gains = synth.noise_gains(_earlier_assignment())
    for name, top in ngspice_top.items():
        assert gains[name]["top"] == pytest.approx(top, rel=0.10), name
        assert gains[name]["dc"] == pytest.approx(ngspice_dc[name], rel=0.01, abs=1e-9), name


def test_kt_c_noise_of_the_earlier_assignment():
    # the T 2/2/2 input branch of section 1: 2 k T Cs / C_eff^2, white, with
    # C_eff = 4 / (6 + p) and Cs = 2 (4 + p) / (6 + p) units, p = 2 fF in units
    noise = synth.switched_noise(_earlier_assignment())
    p = 2.0 / (UNIT_F * 1e15)
    c_eff, seen = 4 / (6 + p), 2 * (4 + p) / (6 + p)
    hand = math.sqrt(2 * KT * seen * UNIT_F / (c_eff * UNIT_F) ** 2 * 2 * BAND_HZ / FCLK) * 1e6
    assert hand == pytest.approx(124.6, abs=0.1)
    assert _branch(noise, 1, "G")["uvrms"] == pytest.approx(hand, rel=1e-3)
    assert noise["total_uvrms"] == pytest.approx(360.1, abs=0.5)
