# ---------------------------------------------------------------------------
# test_tnetwork_noise.py  branch kT/C charge and tgate off capacitance
# ---------------------------------------------------------------------------

import math
import os
import shutil
import time
import tomllib
from types import SimpleNamespace

import jinja2
import numpy as np
import pytest

from conftest import CASES, DESIGN, synth_record
from erisc import netlist, records, synth, verify

BOLTZMANN   = 1.380649e-23
TEMPERATURE = 300.15

# branch, F
CA          = 200e-15
CB          = 50e-15
CC          = 140e-15
PARASITIC   = 10e-15
PLAIN       = 100e-15
INTEGRATING = 200e-15

# hand figures, fF: Cb (Ca + Cc) / (Ca + Cb + Cc) with Cc holding the parasitic
SEEN_FF         = 50 * 350 / 400
SEEN_SWAPPED_FF = 200 * 200 / 400

# switch noise
# The fastest time constant is 0.31 us, in P1, and NT is a twelfth of it.
RESISTANCE  = 10e6
NOISE_STEP  = 25e-9

# clock, s
# With R = 10 MOhm the slowest time constant is 5.3 us in P1, where the three
# T-network nodes are grounded, and 2 us (2RC) in P2, for the plain branch.
# Each phase holds at least 11 of them.
P1_S            = 60e-6
P2_S            = 22e-6
GAP_S           = 0.98e-6
EDGE_S          = 10e-9
ROWS_PER_PERIOD = 21

# The rms of N independent samples has a relative standard error of about
# 1/sqrt(2N), so 200 charges put the 20 % limit at four standard errors.
CHARGES       = 200
RMS_TOLERANCE = 0.20
SEEDS         = {"tnetwork": 17, "plain": 29}

# off tgate, tt
VDD           = 1.2
VCM           = 0.6
FREQUENCY     = 1e6
CAP_TOLERANCE = 0.25

TIMEOUT_S  = 120
SETUP_KEYS = ("periods", "period_s", "sample_phase", "step_s")


class RecordError(Exception):
    """A run that failed, or a setup, record or figure that is missing or garbled."""


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def render(template, folder, **values):
    environment = netlist.environment()
    environment.loader = jinja2.FileSystemLoader(str(CASES))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / template.removesuffix(".j2")
    deck.write_text(environment.get_template(template).render(**values))
    return deck


def simulate(deck, outputs):
    """ngspice -b on a deck in its own folder; seconds taken."""
    start = time.perf_counter()
    try:
        verify.run(deck, TIMEOUT_S, outputs)
    except verify.VerifyError as error:
        raise RecordError(str(error)) from None
    return time.perf_counter() - start


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# ---------------------------------------------------------------------------
# branch deck and its record
# ---------------------------------------------------------------------------

def branch_deck(folder, tnetwork, seed, periods=CHARGES + 1):
    return render(
        "tnetwork_noise.sp.j2", folder,
        tnetwork=tnetwork, ca=CA, cb=CB, cc=CC, parasitic=PARASITIC, c=PLAIN, integrating=INTEGRATING,
        resistance=RESISTANCE, boltzmann=BOLTZMANN, temperature=TEMPERATURE, noise_step=NOISE_STEP,
        p1=P1_S, p2=P2_S, gap=GAP_S, edge=EDGE_S, rows_per_period=ROWS_PER_PERIOD,
        periods=periods, seed=seed, setup_file="tnetwork_noise_setup.txt", record_file="tnetwork_noise.dat",
    )


def charges(folder, integrating):
    """Charge in C that reached the integrator in each period, from its held output."""
    setup = records.read_setup(folder / "tnetwork_noise_setup.txt", SETUP_KEYS, error=RecordError)
    periods, period = int(setup["periods"]), setup["period_s"]
    if periods != setup["periods"] or periods < 2:
        raise RecordError(f"periods {setup['periods']:g} is not a whole number of at least 2")

    table = records.read_table(folder / "tnetwork_noise.dat", 2, error=RecordError)
    timing = {"fclk_hz": 1 / period, "settle_periods": 0, "record_periods": periods,
              "sample_phase": setup["sample_phase"], "max_step_s": setup["step_s"]}
    try:
        held = verify.samples(table[:, 0], table[:, 1], timing, "tnetwork_noise.dat")
    except verify.VerifyError as error:
        raise RecordError(str(error)) from None
    return integrating * np.diff(held)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """rms charge in C and seconds taken, for each branch."""
    result = {}
    for kind, seed in SEEDS.items():
        folder = tmp_path_factory.mktemp(kind)
        seconds = simulate(branch_deck(folder, kind == "tnetwork", seed),
                           ("tnetwork_noise_setup.txt", "tnetwork_noise.dat"))
        values = charges(folder, INTEGRATING)
        assert len(values) == CHARGES
        result[kind] = (rms(values), seconds)
    return result


def predicted(capacitor):
    config = SimpleNamespace(noise_temperature_k=TEMPERATURE, unit_ff=1.0)
    return math.sqrt(synth.charge_variance(capacitor, config))


TNETWORK = synth.Capacitor("tee", tnetwork=(200, 50, 140), tnode=10)
SWAPPED  = synth.Capacitor("swapped", tnetwork=(50, 200, 140), tnode=10)
PLAIN_BRANCH = synth.Capacitor("plain", 100)


# ---------------------------------------------------------------------------
# model against hand figures
# ---------------------------------------------------------------------------

def test_seen_capacitance_hand():
    assert TNETWORK.seen() == pytest.approx(SEEN_FF, rel=1e-12)
    assert SWAPPED.seen() == pytest.approx(SEEN_SWAPPED_FF, rel=1e-12)
    assert PLAIN_BRANCH.seen() == 100


def test_charge_variance_hand():
    assert predicted(TNETWORK) ** 2 == pytest.approx(3.6260157e-34, rel=1e-6)
    assert predicted(PLAIN_BRANCH) ** 2 == pytest.approx(8.2880359e-34, rel=1e-6)


# ---------------------------------------------------------------------------
# transient against the model
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, capacitor", [("tnetwork", TNETWORK), ("plain", PLAIN_BRANCH)])
def test_branch_charge_follows_the_model(measured, kind, capacitor):
    charge, seconds = measured[kind]
    expected = predicted(capacitor)
    print(f"{kind:8s}  rms {charge:.4e} C  model {expected:.4e} C  ratio {charge / expected:.4f}  "
          f"{CHARGES} charges  ngspice {seconds:.1f} s")
    assert agrees(charge, expected, RMS_TOLERANCE)


# A doubled or halved variance moves the rms by sqrt(2), and swapping Ca and Cb
# moves it by sqrt(100 / 43.75) = 1.51. The run must refuse all three.
@pytest.mark.parametrize("kind, capacitor", [("tnetwork", TNETWORK), ("plain", PLAIN_BRANCH)])
@pytest.mark.parametrize("scale", [math.sqrt(2), 1 / math.sqrt(2)], ids=["doubled", "halved"])
def test_branch_charge_refuses_a_wrong_variance(measured, kind, capacitor, scale):
    charge, _ = measured[kind]
    assert not agrees(charge, scale * predicted(capacitor), RMS_TOLERANCE)


def test_tnetwork_charge_refuses_a_swapped_network(measured):
    charge, _ = measured["tnetwork"]
    assert not agrees(charge, predicted(SWAPPED), RMS_TOLERANCE)


# ---------------------------------------------------------------------------
# branch deck
# ---------------------------------------------------------------------------

def test_deck_holds_the_run(tmp_path):
    lines = branch_deck(tmp_path, True, 17).read_text().splitlines()
    assert not lines[0].startswith("*")
    assert "set num_threads=1" in lines
    assert lines.index("set rndseed=17") + 1 == lines.index("setseed")

    # sqrt(4 k T R / (2 NT)) with 10 MOhm at 300.15 K and NT = 25 ns
    sources = [line for line in lines if line.startswith("V") and "trrandom" in line]
    assert len(sources) == 5
    assert all(line.endswith("trrandom(2 2.5e-08 0 0.00182077302 0)") for line in sources)

    # Ca on the switched left node, Cb on the right, the T-node reset in P1
    assert ["Ca   l t 2e-13", "Cb   t r 5e-14", "Cc   t 0 1.4e-13", "Cpar t 0 1e-14"] == \
        [line for line in lines if line.startswith(("Ca ", "Cb ", "Cc ", "Cpar "))]
    assert "S4  r s4_r P2 0 sw_ideal" in lines
    assert "V4  s4_n vg dc 0 trrandom(2 2.5e-08 0 0.00182077302 0)" in lines
    assert "S5  t s5_r P1 0 sw_ideal" in lines

    # 201 periods of 84 us, rows 4 us apart, the largest step NT
    assert "tran 4e-06 0.016884 0 2.5e-08 uic" in lines
    assert 'echo "periods 201" > tnetwork_noise_setup.txt' in lines
    assert 'echo "step_s 4e-06" >> tnetwork_noise_setup.txt' in lines

    # mid P1, at 0.98 + 0.01 + 30 us of the 84 us period
    assert 'echo "sample_phase 0.368928571" >> tnetwork_noise_setup.txt' in lines


def test_plain_deck_has_one_capacitor(tmp_path):
    lines = branch_deck(tmp_path, False, 29).read_text().splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == ["C1   l r 1e-13", "Cint vg out 2e-13"]
    assert not [line for line in lines if line.startswith(("S5", "R5", "V5"))]


# ---------------------------------------------------------------------------
# synthetic records
# ---------------------------------------------------------------------------

PERIOD = 84e-6
PHASE = 0.368928571
STEP = PERIOD / ROWS_PER_PERIOD


def write_record(folder, values, periods, phase=PHASE):
    """Record holding each value over the period of its sample, and its setup."""
    folder.mkdir(exist_ok=True)
    (folder / "tnetwork_noise_setup.txt").write_text(
        f"periods {periods}\nperiod_s {PERIOD!r}\nsample_phase {phase!r}\nstep_s {STEP!r}\n"
    )
    time_s = np.arange(1, periods * ROWS_PER_PERIOD + 1) * STEP
    index = np.clip(np.round(time_s / PERIOD - phase), 0, len(values) - 1).astype(int)
    rows = [f" {t:.8e}  {v:.8e} " for t, v in zip(time_s, np.asarray(values)[index])]
    (folder / "tnetwork_noise.dat").write_text("\n".join(rows) + "\n")


@pytest.fixture
def held(tmp_path):
    write_record(tmp_path, [0.0, 1e-4, -2e-4, 1e-4, 3e-4], 5)
    return tmp_path


def test_record_gives_each_period_charge(held):
    values = charges(held, 200e-15)
    assert values == pytest.approx([2e-17, -6e-17, 6e-17, 4e-17], rel=1e-6)
    assert rms(values) == pytest.approx(math.sqrt((4 + 36 + 36 + 16) / 4) * 1e-17, rel=1e-6)


def test_record_one_row_short_is_refused(held):
    path = held / "tnetwork_noise.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(RecordError, match=r"record is short, it ends at period 4\.952 and the setup says 5"):
        charges(held, 200e-15)


def test_record_without_setup_is_refused(held):
    (held / "tnetwork_noise_setup.txt").unlink()
    with pytest.raises(RecordError, match="tnetwork_noise_setup.txt: no such file"):
        charges(held, 200e-15)


def test_missing_record_is_refused(held):
    (held / "tnetwork_noise.dat").unlink()
    with pytest.raises(RecordError, match="tnetwork_noise.dat: no such file"):
        charges(held, 200e-15)


def test_garbled_record_line_is_refused(held):
    path = held / "tnetwork_noise.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="tnetwork_noise.dat line 41: .* is not a number"):
        charges(held, 200e-15)


def test_record_with_rows_cut_is_refused(held):
    path = held / "tnetwork_noise.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:30] + lines[32:]) + "\n")
    with pytest.raises(RecordError, match="rows are missing"):
        charges(held, 200e-15)


def test_garbled_setup_line_is_refused(held):
    path = held / "tnetwork_noise_setup.txt"
    path.write_text(path.read_text().replace("periods 5", "periods five"))
    with pytest.raises(RecordError, match="line 1: 'five' is not a number"):
        charges(held, 200e-15)


# ---------------------------------------------------------------------------
# tgate off capacitance
# ---------------------------------------------------------------------------
# By hand at VCM: gate overlap 0.27 fF for both devices at the full oxide
# capacitance, junctions to VSS and VDD 0.23 fF and outer fringe 0.09 fF, so
# at most 0.59 fF. The off gates deplete the overlaps, which brings the total
# towards 0.5 fF.

@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.render_all(DESIGN, folder, synth_record(), CASES / "sized_hand.json")
    return folder / "cells" / "tgate.spice"


def off_capacitance_ff(folder, cell):
    if not cell.is_file():
        raise RecordError(f"{cell}: no cell netlist")
    pdk_root = os.environ["PDK_ROOT"]
    deck = render("tgate_off_cap.sp.j2", folder, models=f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models",
                  cell=cell, vdd=VDD, vcm=VCM, frequency=FREQUENCY, result_file="tgate_off_cap.txt")
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    simulate(deck, ("tgate_off_cap.txt",))
    return read_capacitance_ff(folder / "tgate_off_cap.txt")


def read_capacitance_ff(path):
    value = records.read_setup(path, ("c_off_ff",), error=RecordError)["c_off_ff"]
    if not value > 0:
        raise RecordError(f"{path.name}: c_off_ff {value:g} is not positive")
    return value


def test_tgate_off_capacitance_matches_the_design(tmp_path, cell):
    with open(DESIGN, "rb") as handle:
        design_ff = tomllib.load(handle)["synth"]["tnode_switch_ff"]
    simulated_ff = off_capacitance_ff(tmp_path, cell)
    print(f"tgate off at tt: {simulated_ff:.4f} fF, design {design_ff:g} fF, "
          f"ratio {simulated_ff / design_ff:.4f}")
    assert agrees(simulated_ff, design_ff, CAP_TOLERANCE)


def test_missing_cell_netlist_is_refused(tmp_path):
    with pytest.raises(RecordError, match="no cell netlist"):
        off_capacitance_ff(tmp_path, tmp_path / "tgate.spice")


def test_failed_capacitance_run_is_reported(tmp_path):
    cell = tmp_path / "tgate.spice"
    cell.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(RecordError, match="tgate_off_cap.sp: ngspice"):
        off_capacitance_ff(tmp_path / "run", cell)


@pytest.mark.parametrize("text, message", [
    ("c_off_ff 0.5x\n",        r"line 1: '0.5x' is not a number"),
    ("c_off_ff -0.5\n",        r"c_off_ff -0.5 is not positive"),
    ("c_off_ff\n",             r"expected 'name value'"),
    ("",                       r"no value for c_off_ff"),
])
def test_garbled_capacitance_is_refused(tmp_path, text, message):
    path = tmp_path / "tgate_off_cap.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_capacitance_ff(path)


def test_missing_capacitance_is_refused(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_capacitance_ff(tmp_path / "tgate_off_cap.txt")


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tolerance, value, expected", [
    (RMS_TOLERANCE, 1.1999, True), (RMS_TOLERANCE, 1.2001, False),
    (RMS_TOLERANCE, 0.8001, True), (RMS_TOLERANCE, 0.7999, False),
    (CAP_TOLERANCE, 1.2499, True), (CAP_TOLERANCE, 1.2501, False),
    (CAP_TOLERANCE, 0.7501, True), (CAP_TOLERANCE, 0.7499, False),
])
def test_agreement_limit(tolerance, value, expected):
    assert agrees(value, 1.0, tolerance) is expected
