# ---------------------------------------------------------------------------
# test_ota_hand.py  ota testbench figures against the hand calculation
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import CASES, DESIGN, ROOT, synth_record
from erisc import design as design_file
from erisc import netlist

# Group a of the hand sizing record, at the nominal bias of its deck.
SIZED = CASES / "sized_hand.json"
GROUP = "a"
CELL = "miller_ota_a"
IBIAS_NOMINAL = 25e-9

# cap_cmim at cap_typ
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# Mirror output conductance, from the gm/ID sweep of an L = 8 um sg13_lv_nmos
# at about 150 nA/um and tt. The NMOS of this kit has an Early voltage of
# only a few volts, so the mirror ratios carry a correction for drain voltage.
EARLY_VOLTAGE = 3.0
VGS_M8 = 0.26
VDS_M5 = 0.38

# agreement asked of each figure
GBW_TOLERANCE        = 0.25
IDD_TOLERANCE        = 0.10
GAIN_TOLERANCE_DB    = 1.0
MARGIN_TOLERANCE_DEG = 2.0
SETTLE_RATIO_LOW     = 0.8
SETTLE_RATIO_HIGH    = 1.4

# swing in the open-loop deck
SWING_FLOOR_DB          = 60.0
SWING_EDGE_TOLERANCE_DB = 1.0
SWING_INSIDE_MARGIN_DB  = 3.0
SWING_EXTENT_SLACK_MV   = 1.0
LEVEL_TOLERANCE_MV      = 0.5

# power-down current against a second simulation
IDD_OFF_TOLERANCE  = 0.05
CHANNEL_SHARE_LOW  = 0.85
TAIL_TIE_MV        = 10.0
SUPPLY_DEVICES     = ("M3", "M4", "MP4", "MIP", "MP1", "MP2", "MP3")

# operating point read from the bench
CHANNEL = {"M2": "nmos", "M4": "pmos", "M6": "pmos", "M7": "nmos", "MP2": "pmos"}
OPERATING_POINT = [
    ("M2", "gm"), ("M2", "gds"), ("M4", "gds"), ("M6", "gm"), ("M6", "gds"), ("M7", "gds"),
    ("M6", "cgg"), ("M6", "cgsol"),
    ("M2", "cjd"), ("M2", "cgdol"), ("M4", "cjd"), ("M4", "cgdol"), ("MP2", "cjd"), ("MP2", "cgdol"),
]


# ---------------------------------------------------------------------------
# hand figures
# ---------------------------------------------------------------------------

def ratio(devices, name):
    return (devices[name]["w"] / devices[name]["l"]) / (devices["M8"]["w"] / devices["M8"]["l"])


def predicted_supply_ua(devices, vcm, ibias_ua):
    """Tail and second-stage currents from the mirror ratios, output at VCM."""
    tail = ratio(devices, "M5") * (1 + (VDS_M5 - VGS_M8) / EARLY_VOLTAGE)
    second = ratio(devices, "M7") * (1 + (vcm - VGS_M8) / EARLY_VOLTAGE)
    return ibias_ua * (tail + second)


def compensation_farad(cc):
    return CMIM_AREA * cc["w"] * cc["l"] + CMIM_EDGE * 2 * (cc["w"] + cc["l"])


def hand_gain_db(gm2, gds2, gds4, gm6, gds6, gds7):
    return 20 * math.log10(gm2 / (gds2 + gds4) * gm6 / (gds6 + gds7))


def hand_margin_deg(gm2, gm6, cc, c1, cl):
    unity = gm2 / (2 * math.pi * cc)
    pole = gm6 * cc / (2 * math.pi * (c1 * cl + cc * (c1 + cl)))
    zero = gm6 / (2 * math.pi * cc)
    return 90 - math.degrees(math.atan(unity / pole)) - math.degrees(math.atan(unity / zero))


def hand_settle_us(crossover_khz):
    return math.log(1000) / (2 * math.pi * crossover_khz * 1e3) * 1e6


def two_pole_settle_us(crossover_khz, margin_deg):
    """Settling to 0.1 % on the slower closed-loop pole of an integrator and one more pole.

    The second pole sits at fc tan(PM). With a margin above 76 deg both closed
    loop poles are real and the slower one lies above fc, up to 2 fc.
    """
    crossover = 2 * math.pi * crossover_khz * 1e3
    second = crossover * math.tan(math.radians(margin_deg))
    unity = crossover * math.sqrt(1 + (crossover / second) ** 2)
    discriminant = second * second - 4 * second * unity
    rate = (second - math.sqrt(discriminant)) / 2 if discriminant > 0 else second / 2
    return math.log(1000) / rate * 1e6


def x1_farad(point):
    """Gate of M6 to its source and bulk, with the drains on x1 of M2, M4 and MP2.

    The PSP operating point gives cgg without the overlaps, so the source
    overlap of M6 is added here. Its drain overlap is left with Cc.
    """
    drains = sum(point[device, "cjd"] + point[device, "cgdol"] for device in ("M2", "M4", "MP2"))
    return point["M6", "cgg"] + point["M6", "cgsol"] + drains


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    try:
        return float(found[0])
    except ValueError:
        raise AssertionError(f"{name} = {found[0]!r} is not a number") from None


def vector(device, parameter):
    return f"@n.xdut.x{device.lower()}.nsg13_lv_{CHANNEL[device]}[{parameter}]"


def element_value(deck, name):
    """Value of a two-terminal element, the last word of its line."""
    found = re.findall(rf"(?mi)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*$", deck)
    assert len(found) == 1, f"element {name} found {len(found)} times in the deck"
    try:
        return float(found[0])
    except ValueError:
        raise AssertionError(f"element {name} has value {found[0]!r}, not a number") from None


def parameter_value(deck, name):
    """Value of one .param line of the deck."""
    found = re.findall(rf"(?mi)^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", deck)
    assert len(found) == 1, f"parameter {name} found {len(found)} times in the deck"
    try:
        return float(found[0])
    except ValueError:
        raise AssertionError(f"parameter {name} has value {found[0]!r}, not a number") from None


def sweep_extent_mv(deck):
    found = re.findall(r"(?m)^foreach level((?: \S+)+)\s*$", deck)
    assert len(found) == 1, f"swing sweep found {len(found)} times in the deck"
    try:
        return max(abs(float(word)) for word in found[0].split()) * 1e3
    except ValueError:
        raise AssertionError(f"swing sweep {found[0].strip()!r} is not a list of levels") from None


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

def check_ratio(name, bench, hand, low, high):
    assert low <= bench / hand <= high, \
        f"{name}: bench {bench:.4g} against hand {hand:.4g}, ratio {bench / hand:.3f} outside {low} to {high}"


def check_difference(name, bench, hand, tolerance):
    assert abs(bench - hand) <= tolerance, \
        f"{name}: bench {bench:.4g} against hand {hand:.4g}, apart by more than {tolerance}"


def check_swing_side(side, reported_mv, extent_mv, edge, inside):
    """edge and inside are (level in mV, gain in dB) of the open-loop deck, at the swing and at half of it."""
    assert reported_mv <= extent_mv + SWING_EXTENT_SLACK_MV, \
        f"swing {side} {reported_mv:.1f} mV is beyond the sweep's {extent_mv:.0f} mV"
    sign = 1 if side == "high" else -1
    for (level_mv, _), target_mv in ((edge, sign * reported_mv), (inside, sign * reported_mv / 2)):
        assert abs(level_mv - target_mv) <= LEVEL_TOLERANCE_MV, \
            f"swing {side}: the open-loop deck reached {level_mv:.2f} mV, not {target_mv:.2f} mV"
    gain_db = edge[1]
    if reported_mv >= extent_mv - SWING_EXTENT_SLACK_MV:
        assert gain_db >= SWING_FLOOR_DB, \
            f"swing {side} at the sweep's extent: open-loop gain {gain_db:.2f} dB is below {SWING_FLOOR_DB} dB"
    else:
        assert abs(gain_db - SWING_FLOOR_DB) <= SWING_EDGE_TOLERANCE_DB, \
            f"swing {side} {reported_mv:.1f} mV: open-loop gain {gain_db:.2f} dB, not {SWING_FLOOR_DB} dB"
    assert inside[1] >= SWING_FLOOR_DB + SWING_INSIDE_MARGIN_DB, \
        f"swing {side} at half, {inside[0]:.1f} mV: open-loop gain {inside[1]:.2f} dB is not clearly above {SWING_FLOOR_DB} dB"


def check_lesser_side(swing_mv, high_mv, low_mv):
    assert abs(swing_mv - min(high_mv, low_mv)) <= 0.01, \
        f"swing {swing_mv:.3f} mV is not the lesser of {high_mv:.3f} mV above and {low_mv:.3f} mV below"


# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------

def deck_head(title, folder):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    return [
        title,
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".temp 27",
        ".param vdd=1.2",
        f".include {folder / 'netlist' / 'cells' / f'{CELL}.spice'}",
    ]


def run_ngspice(folder, deck):
    pdk_root = os.environ["PDK_ROOT"]
    (folder / "deck.sp").write_text(deck)
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def group():
    """Sizes, Cc and load of the hand case's group, read from the record."""
    record = json.loads(SIZED.read_text())
    found = [entry for entry in record["groups"] if entry["name"] == GROUP]
    assert len(found) == 1, f"group {GROUP} found {len(found)} times in {SIZED.name}"
    assert found[0]["cell"] == CELL
    return found[0]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_bench")
    netlist.render_all(DESIGN, folder / "netlist", synth_record(), SIZED)
    deck = (folder / "netlist" / "benches" / f"ota_{GROUP}.sp").read_text()
    ibias = parameter_value(deck, "ibias")
    assert ibias == pytest.approx(IBIAS_NOMINAL, rel=1e-9), f"the deck's ibias is {ibias:g} A, not 25 nA"

    # The operating point is printed first, in the bench's own beta = 1 state.
    prints = "".join(f"print {vector(device, parameter)}\n" for device, parameter in OPERATING_POINT)
    body = deck.split("\n", 1)[1].replace(".control\n", f".control\nop\n{prints}", 1)
    run = run_ngspice(folder, "\n".join(deck_head("* ota bench at tt", folder) + [body]))

    post = subprocess.run([sys.executable, "-m", "erisc.post.ota"], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    point = {(device, parameter): printed(run.stdout, vector(device, parameter)) for device, parameter in OPERATING_POINT}
    return SimpleNamespace(folder=folder, deck=deck, stdout=run.stdout, log=run.stdout + run.stderr,
                           post=post.stdout, point=point, ibias=ibias)


@pytest.fixture(scope="module")
def open_loop(bench, design, tmp_path_factory):
    """(level in mV, gain in dB) at each swing edge and at half of it, open loop by an L-C break."""
    folder = tmp_path_factory.mktemp("ota_open_loop")
    shutil.copytree(bench.folder / "netlist", folder / "netlist")
    vcm = design["filter"]["vcm"]
    high = printed(bench.post, "swing_high_mv") / 1e3
    low = printed(bench.post, "swing_low_mv") / 1e3
    targets = {"high": high, "low": -low, "high_inside": high / 2, "low_inside": -low / 2}

    # The 1 TH inductor closes the loop only at DC, so the output sits at VCM
    # plus the level source. At 0.1 Hz it and the 1 F capacitor leave INN at
    # AC ground, and v(out)/v(inp) is the open-loop gain.
    lines = deck_head("* ota open loop by an L-C break", folder) + [
        "Vdd    VDD 0   {vdd}",
        "Vss    VSS 0   0",
        "Ven    EN  0   {vdd}",
        f"Ibias  0   IBIAS {bench.ibias:.9g}",
        f"Vinp   INP 0   dc {vcm:.9g} ac 1",
        f"Xdut   INP INN OUT IBIAS EN VDD VSS {CELL}",
        f"CL     OUT VSS {element_value(bench.deck, 'CL'):.9g}",
        "Lbreak OUT LV  1e12",
        "Vlevel LV  INN dc 0",
        "Cbreak INN 0   1",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, target in targets.items():
        # The input offset moves the output off the level source, so the
        # source is set once more by the error of the first operating point.
        lines += [
            "",
            f"alter vlevel dc = {target:.9g}",
            "op",
            f"let setting = {target:.9g} - (v(out) - {vcm:.9g} - {target:.9g})",
            "alter vlevel dc = $&setting",
            "op",
            f"let level_{name}_mv = (v(out) - {vcm:.9g}) * 1e3",
            f"print level_{name}_mv",
            "ac lin 1 0.1 0.1",
            f"let gain_{name}_db = db(v(out) / v(inp))",
            f"print gain_{name}_db",
        ]
    lines += [".endc", ".end", ""]
    run = run_ngspice(folder, "\n".join(lines))
    assert "Error" not in run.stdout + run.stderr, run.stdout[-2000:] + run.stderr[-2000:]
    return {name: (printed(run.stdout, f"level_{name}_mv"), printed(run.stdout, f"gain_{name}_db")) for name in targets}


@pytest.fixture(scope="module")
def power_down(bench, design, tmp_path_factory):
    """Operating point with EN low and no bias: the VDD pin, the tail and the drain current of each PMOS."""
    folder = tmp_path_factory.mktemp("ota_power_down")
    shutil.copytree(bench.folder / "netlist", folder / "netlist")
    vcm = design["filter"]["vcm"]
    lines = deck_head("* ota in power-down", folder) + [
        "Vdd   VDD 0   {vdd}",
        "Vss   VSS 0   0",
        "Ven   EN  0   0",
        "Ibias 0   IBIAS 0",
        f"Vinp  INP 0   {vcm:.9g}",
        # The bench's reset ties INN to OUT, which power-down parks at VSS.
        "Vinn  INN 0   0",
        f"Xdut  INP INN OUT IBIAS EN VDD VSS {CELL}",
        f"CL    OUT VSS {element_value(bench.deck, 'CL'):.9g}",
        ".options abstol=1e-18",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let pin_na = -i(vdd) * 1e9",
        "let tail_below_vdd_mv = (v(vdd) - v(xdut.tail)) * 1e3",
        "print pin_na tail_below_vdd_mv",
    ]
    for device in SUPPLY_DEVICES:
        lines += [f"let {device.lower()}_na = abs(@n.xdut.x{device.lower()}.nsg13_lv_pmos[ids]) * 1e9",
                  f"print {device.lower()}_na"]
    lines += [".endc", ".end", ""]
    run = run_ngspice(folder, "\n".join(lines))
    currents = {device: printed(run.stdout, f"{device.lower()}_na") for device in SUPPLY_DEVICES}
    return SimpleNamespace(pin_na=printed(run.stdout, "pin_na"), devices=currents,
                           tail_below_vdd_mv=printed(run.stdout, "tail_below_vdd_mv"))


# ---------------------------------------------------------------------------
# bench against hand figures
# ---------------------------------------------------------------------------

def test_gbw_follows_gm_over_cc(bench, group):
    gbw_hand_khz = bench.point["M2", "gm"] / (2 * math.pi * compensation_farad(group["cc"])) / 1e3
    gbw_khz = printed(bench.post, "gbw_khz")
    assert abs(gbw_khz / gbw_hand_khz - 1) < GBW_TOLERANCE, f"bench {gbw_khz:.1f} kHz, gm1/(2 pi Cc) {gbw_hand_khz:.1f} kHz"


@pytest.mark.xfail(strict=True, reason="group a at 25 nA: bench 0.947 uA, mirror-ratio estimate 0.846 uA "
                   "(ratio 1.12, outside 0.9 to 1.1). The Early voltage of 3 V and VGS_M8 of 0.26 V are those of "
                   "an L = 8 um mirror at 150 nA/um. Group a mirrors at L = 5.66 um and 25 nA/um, where the bench "
                   "holds M8 at 0.180 V and M5 and M7 carry 256 and 692 nA for ratios of 9 and 22, an effective "
                   "Early voltage near 1.7 V")
def test_supply_follows_the_mirror_ratios(bench, design, group):
    idd_ua = printed(bench.stdout, "idd_ua")
    predicted = predicted_supply_ua(group["devices"], design["filter"]["vcm"], bench.ibias * 1e6)
    assert abs(idd_ua / predicted - 1) < IDD_TOLERANCE, f"bench {idd_ua:.3f} uA, predicted {predicted:.3f} uA"


def test_gain_follows_the_stage_gains(bench):
    point = bench.point
    hand = hand_gain_db(point["M2", "gm"], point["M2", "gds"], point["M4", "gds"],
                        point["M6", "gm"], point["M6", "gds"], point["M7", "gds"])
    check_difference("gain_db", printed(bench.stdout, "gain_db"), hand, GAIN_TOLERANCE_DB)


@pytest.mark.xfail(strict=True, reason="group a at 25 nA: bench 63.95 deg, two-pole estimate 70.84 deg. "
                   "The estimate leaves out the mirror pole at d1, where M3 and M4 (8 by 4 um) put 250 fF of gate "
                   "against gm3 = 3.35 uS, a pole near 2.0 MHz with its zero near 4.0 MHz and about 6 deg at the "
                   "415 kHz crossover, and the 52 fF gate of M1 that the reset adds to the 0.80 pF load")
def test_margin_follows_the_second_pole(bench, group):
    point = bench.point
    cc = compensation_farad(group["cc"])
    load = group["load_pf"] * 1e-12
    assert abs(element_value(bench.deck, "CL") - load) <= 0.05e-15, "the bench's load is not the record's"
    hand = hand_margin_deg(point["M2", "gm"], point["M6", "gm"], cc, x1_farad(point), load)
    check_difference("pm_deg", printed(bench.post, "pm_deg"), hand, MARGIN_TOLERANCE_DEG)


def test_every_operating_point_converges_without_stepping(bench):
    # A point that falls to ngspice's transient fallback is solved with EN low.
    steps = re.findall(r"(?m)^Note: Starting (.+)$", bench.log)
    assert "Transient op" not in bench.log
    assert steps == [], f"{len(steps)} operating points needed stepping, first: {steps[0]}"


def test_power_down_current_follows_a_second_simulation(bench, power_down):
    check_ratio("idd_off_na", printed(bench.stdout, "idd_off_na"), power_down.pin_na,
                1 - IDD_OFF_TOLERANCE, 1 + IDD_OFF_TOLERANCE)


def test_power_down_current_is_mostly_channel_leakage_on_vdd(power_down):
    # The rest is gate tunnelling and junction leakage, about 11 % for
    # group a at tt.
    channels = sum(power_down.devices[device] for device in SUPPLY_DEVICES)
    check_ratio("channel leakage on VDD", channels, power_down.pin_na, CHANNEL_SHARE_LOW, 1.0)


def test_tail_sits_at_vdd_in_power_down(power_down):
    assert power_down.tail_below_vdd_mv < TAIL_TIE_MV, \
        f"tail {power_down.tail_below_vdd_mv:.1f} mV below VDD with EN low, not tied"


@pytest.mark.xfail(strict=True, reason="listed miss: with beta_min 0.52 the transfer loop of group a has a "
                   "margin of 76.5 deg, its second pole puts the slower closed-loop pole near 1.9 fc, and the "
                   "one-pole estimate is 1.6 times too slow (bench 3.09 us, hand 5.05 us at tt and 25 nA)")
def test_settling_follows_the_transfer_crossover(bench):
    hand = hand_settle_us(printed(bench.post, "fc_transfer_khz"))
    check_ratio("settle_us", printed(bench.post, "settle_us"), hand, SETTLE_RATIO_LOW, SETTLE_RATIO_HIGH)


def test_settling_follows_the_two_pole_loop(bench):
    hand = two_pole_settle_us(printed(bench.post, "fc_transfer_khz"), printed(bench.post, "pm_transfer_deg"))
    check_ratio("settle_us", printed(bench.post, "settle_us"), hand, SETTLE_RATIO_LOW, SETTLE_RATIO_HIGH)


@pytest.mark.parametrize("margin_deg, expected", [(89.999, 1.0), (78.04, 1.497), (76.0, 1.0 / 0.5)])
def test_two_pole_rate_hand(margin_deg, expected):
    # closed-loop rate over fc: s^2 + p2 s + p2 wu = 0 with p2 = fc tan(PM);
    # at 76 deg the two poles meet near 2 fc
    rate = hand_settle_us(100.0) / two_pole_settle_us(100.0, margin_deg)
    assert rate == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("side", ["high", "low"])
def test_swing_edge_holds_60_db_open_loop(bench, open_loop, side):
    check_swing_side(side, printed(bench.post, f"swing_{side}_mv"), sweep_extent_mv(bench.deck),
                     open_loop[side], open_loop[f"{side}_inside"])


def test_swing_is_the_lesser_side(bench):
    check_lesser_side(printed(bench.post, "swing_mv"), printed(bench.post, "swing_high_mv"),
                      printed(bench.post, "swing_low_mv"))


# ---------------------------------------------------------------------------
# hand formulas against the sizing note
# ---------------------------------------------------------------------------

def test_hand_gain_of_the_sizing_note():
    gain = hand_gain_db(2.25e-6, 51e-9, 9e-9, 37.9e-6, 89e-9, 317e-9)
    assert gain == pytest.approx(70.9, abs=0.05)


def test_hand_margin_of_the_sizing_note():
    margin = hand_margin_deg(2.25e-6, 37.9e-6, 0.603e-12, 45e-15, 4e-12)
    assert margin == pytest.approx(63.5, abs=0.1)


def test_hand_settling_of_the_sizing_note():
    assert hand_settle_us(176) == pytest.approx(6.25, abs=0.01)


def test_x1_capacitance_adds_gate_and_drains():
    point = {("M6", "cgg"): 30e-15, ("M6", "cgsol"): 10e-15,
             ("M2", "cjd"): 1e-15, ("M2", "cgdol"): 2e-15, ("M4", "cjd"): 3e-15, ("M4", "cgdol"): 4e-15,
             ("MP2", "cjd"): 5e-15, ("MP2", "cgdol"): 6e-15}
    assert x1_farad(point) == pytest.approx(61e-15)


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def test_printed_reads_one_value():
    assert printed("x\ngain_db = 7.077e+01\nidd_ua = 1.5\n", "gain_db") == pytest.approx(70.77)


@pytest.mark.parametrize("text, message", [
    ("idd_ua = 1.5\n", "gain_db printed 0 times"),
    ("gain_db = 70\ngain_db = 71\n", "gain_db printed 2 times"),
    ("gain_db = 7o.7\n", "gain_db = '7o.7' is not a number"),
])
def test_printed_refuses_missing_repeated_or_garbled(text, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        printed(text, "gain_db")


def test_element_value_reads_the_load():
    deck = "Xdut INP INN OUT miller_ota_a\nCL    OUT VSS 2.6168e-12\nCf    FB  INN 5.086e-13\n"
    assert element_value(deck, "CL") == pytest.approx(2.6168e-12)


@pytest.mark.parametrize("deck, message", [
    ("Cf    FB  INN 5.086e-13\n", "element CL found 0 times in the deck"),
    ("CL    OUT VSS 2.6e-12\nCL    OUT VSS 2.7e-12\n", "element CL found 2 times in the deck"),
    ("CL    OUT VSS 2.6168p\n", "element CL has value '2.6168p', not a number"),
])
def test_element_value_refuses_missing_repeated_or_garbled(deck, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        element_value(deck, "CL")


def test_parameter_value_reads_the_bias():
    deck = ".param ibias = 2.5e-08\nVdd   VDD 0 {vdd}\nIbias 0 IBIAS dc {ibias}\n"
    assert parameter_value(deck, "ibias") == pytest.approx(25e-9)
    assert parameter_value(".PARAM ibias=1.7e-08\n", "ibias") == pytest.approx(17e-9)


@pytest.mark.parametrize("deck, message", [
    ("Ibias 0 IBIAS dc 2.5e-08\n", "parameter ibias found 0 times in the deck"),
    (".param ibias = 2.5e-08\n.param ibias = 3.5e-08\n", "parameter ibias found 2 times in the deck"),
    (".param ibias = 25n\n", "parameter ibias has value '25n', not a number"),
    (".param ibias_low = 1.7e-08\n", "parameter ibias found 0 times in the deck"),
])
def test_parameter_value_refuses_missing_repeated_or_garbled(deck, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        parameter_value(deck, "ibias")


def test_sweep_extent_is_the_largest_level():
    assert sweep_extent_mv("foreach level -0.45 -0.20 0.00 0.30\n  op\nend\n") == pytest.approx(450)
    assert sweep_extent_mv("foreach level -0.30 0.00 0.45\n") == pytest.approx(450)


@pytest.mark.parametrize("deck, message", [
    ("alter vloop dc = 0\n", "swing sweep found 0 times in the deck"),
    ("foreach level -0.45 0.4S\n", "swing sweep '-0.45 0.4S' is not a list of levels"),
])
def test_sweep_extent_refuses_missing_or_garbled(deck, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        sweep_extent_mv(deck)


# ---------------------------------------------------------------------------
# checks at and just past their limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench_value", [80.0, 140.0])
def test_ratio_check_takes_its_limits(bench_value):
    check_ratio("settle_us", bench_value, 100.0, 0.8, 1.4)


@pytest.mark.parametrize("bench_value, shown", [(79.9, "ratio 0.799"), (140.1, "ratio 1.401")])
def test_ratio_check_refuses_just_past_its_limits(bench_value, shown):
    with pytest.raises(AssertionError, match=f"settle_us: .*{shown} outside 0.8 to 1.4"):
        check_ratio("settle_us", bench_value, 100.0, 0.8, 1.4)


@pytest.mark.parametrize("bench_value", [69.0, 71.0])
def test_difference_check_takes_its_limits(bench_value):
    check_difference("gain_db", bench_value, 70.0, 1.0)


@pytest.mark.parametrize("bench_value", [68.99, 71.01])
def test_difference_check_refuses_just_past_its_limits(bench_value):
    with pytest.raises(AssertionError, match="gain_db: bench .* apart by more than 1.0"):
        check_difference("gain_db", bench_value, 70.0, 1.0)


@pytest.mark.parametrize("reported, edge, inside", [
    (300.0, (300.0, 59.0), (150.0, 63.0)),
    (300.0, (300.5, 61.0), (149.5, 70.0)),
    (449.0, (449.0, 60.0), (224.5, 68.0)),
    (451.0, (451.0, 66.0), (225.5, 68.0)),
])
def test_swing_side_check_takes_its_limits(reported, edge, inside):
    check_swing_side("high", reported, 450.0, edge, inside)


@pytest.mark.parametrize("reported, edge, inside, message", [
    (451.1, (451.1, 66.0), (225.6, 68.0), "swing high 451.1 mV is beyond the sweep's 450 mV"),
    (300.0, (300.6, 60.0), (150.0, 68.0), "the open-loop deck reached 300.60 mV, not 300.00 mV"),
    (300.0, (300.0, 60.0), (150.6, 68.0), "the open-loop deck reached 150.60 mV, not 150.00 mV"),
    (300.0, (-300.0, 60.0), (-150.0, 68.0), "the open-loop deck reached -300.00 mV, not 300.00 mV"),
    (300.0, (300.0, 58.99), (150.0, 68.0), "swing high 300.0 mV: open-loop gain 58.99 dB, not 60.0 dB"),
    (300.0, (300.0, 61.01), (150.0, 68.0), "swing high 300.0 mV: open-loop gain 61.01 dB, not 60.0 dB"),
    (448.9, (448.9, 61.01), (224.45, 68.0), "open-loop gain 61.01 dB, not 60.0 dB"),
    (449.0, (449.0, 59.99), (224.5, 68.0), "at the sweep's extent: open-loop gain 59.99 dB is below 60.0 dB"),
    (300.0, (300.0, 60.0), (150.0, 62.99), "at half, 150.0 mV: open-loop gain 62.99 dB is not clearly above"),
])
def test_swing_side_check_refuses_just_past_its_limits(reported, edge, inside, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_swing_side("high", reported, 450.0, edge, inside)


def test_swing_side_check_takes_the_low_side_below_vcm():
    check_swing_side("low", 300.0, 450.0, (-300.0, 60.0), (-150.0, 68.0))
    with pytest.raises(AssertionError, match=re.escape("reached 300.00 mV, not -300.00 mV")):
        check_swing_side("low", 300.0, 450.0, (300.0, 60.0), (150.0, 68.0))


@pytest.mark.parametrize("swing_mv, high_mv, low_mv", [(300.0, 300.0, 400.0), (300.0, 400.0, 300.0)])
def test_lesser_side_check_takes_either_side(swing_mv, high_mv, low_mv):
    check_lesser_side(swing_mv, high_mv, low_mv)


@pytest.mark.parametrize("swing_mv, high_mv, low_mv", [
    (400.0, 300.0, 400.0),
    (400.0, 400.0, 300.0),
    (300.02, 300.0, 400.0),
])
def test_lesser_side_check_refuses_the_greater_or_a_shift(swing_mv, high_mv, low_mv):
    with pytest.raises(AssertionError, match="is not the lesser of"):
        check_lesser_side(swing_mv, high_mv, low_mv)
