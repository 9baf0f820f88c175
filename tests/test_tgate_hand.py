# ---------------------------------------------------------------------------
# test_tgate_hand.py  tgate testbench figures against a second simulation
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, DESIGN, synth_record
from erisc import netlist

VCM = 0.6

# corner     MOS section  VDD   temperature
CORNERS = {
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_hot":  ("mos_ff", 1.32,  85),
}

# At ss_cold the on-resistance sweep spans 24 to 93 kOhm and peaks at
# VCM + 30 mV, so 5 % separates its largest point from its least and from a
# doubled current. The injected charge varies far less than 10 % from 1 pF to
# 2 pF, so 10 % still catches a factor of two.
RON_TOLERANCE  = 0.05
LEAK_TOLERANCE = 0.05
QINJ_TOLERANCE = 0.10

RON_LEVELS_MV  = (-150, -75, 0, 25, 30, 35, 75, 150)
QINJ_LEVELS_MV = (-150, 0, 150)
LEAK_CASES = {
    "a_low":  (VCM - 0.3, VCM,       "Vb"),
    "a_high": (VCM + 0.3, VCM,       "Vb"),
    "b_low":  (VCM,       VCM - 0.3, "Va"),
    "b_high": (VCM,       VCM + 0.3, "Va"),
}

SUPPLIES = """\
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
"""


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0].strip()!r} is not a number")
    return value


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def simulate(folder, cell, corner, body):
    """Run one deck at one corner in its own folder and return the output."""
    if not cell.is_file():
        raise FileNotFoundError(f"{cell}: no cell netlist")
    section, vdd, temp = CORNERS[corner]
    pdk_root = os.environ["PDK_ROOT"]
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    deck = "\n".join([
        f"* tgate check at {corner}",
        f".lib {models}/cornerMOSlv.lib {section}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {cell}",
        body,
    ])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}\n{run.stdout[-1500:]}\n{run.stderr[-1500:]}")
    return run.stdout


def control(lines, options=()):
    return "\n".join([".control", "set num_threads=1", "option noinit", *options, *lines, ".endc", ".end"])


def with_planted(bench, planted):
    if bench.count("\n.control\n") != 1:
        raise ValueError("bench has no single .control block to plant before")
    return bench.replace("\n.control\n", f"\n{planted}\n\n.control\n")


# ---------------------------------------------------------------------------
# second simulation
# ---------------------------------------------------------------------------

def on_resistances(folder, cell, corner):
    """Resistance in Ohm at each level, from 1 mV across the on switch."""
    circuit = SUPPLIES + f"""\
Vc   C   0 {{vdd}}
Vcb  CB  0 0
Va   A   0 {VCM}
Vb   B   0 {VCM}
Xdut A B C CB VDD VSS tgate
"""
    steps = []
    for level in RON_LEVELS_MV:
        centre = VCM + level / 1000
        steps += [f"alter Va dc={centre + 0.5e-3:.6f}",
                  f"alter Vb dc={centre - 0.5e-3:.6f}",
                  "op",
                  "let current = i(Va)",
                  f'echo "ron_{level} = $&current"']
    output = simulate(folder, cell, corner, circuit + control(steps))
    return {level: 1e-3 / abs(printed(output, f"ron_{level}")) for level in RON_LEVELS_MV}


def off_currents(folder, cell, corner, planted=""):
    """Current in A into the terminal held at VCM, for each case of LEAK_CASES."""
    circuit = SUPPLIES + f"""\
Vc   C   0 0
Vcb  CB  0 {{vdd}}
Va   A   0 {VCM}
Vb   B   0 {VCM}
Xdut A B C CB VDD VSS tgate
{planted}
"""
    steps = []
    for case, (va, vb, held) in LEAK_CASES.items():
        steps += [f"alter Va dc={va:.6f}",
                  f"alter Vb dc={vb:.6f}",
                  "op",
                  f"let current = i({held})",
                  f'echo "{case} = $&current"']
    output = simulate(folder, cell, corner, circuit + control(steps, ["option abstol=1e-18"]))
    return {case: printed(output, case) for case in LEAK_CASES}


def held_charges(folder, cell, corner, hold):
    """Charge in C left on the hold capacitor 0.5 us after turn-off, per level."""
    circuit = SUPPLIES + f"""\
Vc    C   0 pwl(0 {{vdd}} 2.2001u {{vdd}} 2.2002u 0)
Vcb   CB  0 pwl(0 0       2.2001u 0       2.2002u {{vdd}})
Va    A   0 {VCM}
Chold B   VSS {hold}
Xdut  A B C CB VDD VSS tgate
"""
    steps = []
    for level in QINJ_LEVELS_MV:
        steps += [f"alter Va dc={VCM + level / 1000:.6f}",
                  "tran 1n 2.7u",
                  "let last = length(time) - 1",
                  "let step = v(b)[last] - v(a)[last]",
                  f'echo "step_{level} = $&step"']
    output = simulate(folder, cell, corner, circuit + control(steps))
    return {level: hold * abs(printed(output, f"step_{level}")) for level in QINJ_LEVELS_MV}


# ---------------------------------------------------------------------------
# fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.render_all(DESIGN, folder, synth_record(), CASES / "sized_hand.json")
    return folder


@pytest.fixture(scope="module")
def cell(rendered):
    return rendered / "cells" / "tgate.spice"


@pytest.fixture(scope="module")
def bench(rendered):
    return (rendered / "benches" / "tgate.sp").read_text().split("\n", 1)[1]


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory, cell, bench):
    return {corner: simulate(tmp_path_factory.mktemp(f"bench_{corner}"), cell, corner, bench)
            for corner in CORNERS}


# ---------------------------------------------------------------------------
# on-resistance
# ---------------------------------------------------------------------------

def test_on_resistance_is_the_largest_operating_point(tmp_path, cell, bench_output):
    resistances = on_resistances(tmp_path, cell, "ss_cold")
    largest, least = max(resistances.values()), min(resistances.values())
    assert largest / least > 3, f"sweep too flat to tell largest from least: {resistances}"

    ron_kohm = printed(bench_output["ss_cold"], "ron_kohm")
    assert agrees(ron_kohm * 1e3, largest, RON_TOLERANCE), \
        f"bench {ron_kohm:.2f} kOhm, operating points {largest / 1e3:.2f} kOhm"


# ---------------------------------------------------------------------------
# leakage
# ---------------------------------------------------------------------------
# ff_hot is used because the junction leakage is largest there (about
# 1.4 pA), four decades above the bench's abstol. At ss_cold it is a few fA.

def test_leakage_is_the_worst_operating_point(tmp_path, cell, bench_output):
    currents = off_currents(tmp_path, cell, "ff_hot")
    worst = max(abs(current) for current in currents.values())
    assert worst > 0.5e-12, f"leakage {worst:.3g} A is too near the numerical floor"

    leak_pa = printed(bench_output["ff_hot"], "leak_pa")
    assert agrees(leak_pa * 1e-12, worst, LEAK_TOLERANCE), \
        f"bench {leak_pa:.4f} pA, operating points {worst * 1e12:.4f} pA"


# The planted 1 TOhm draws about 0.6 pA out of its terminal, which cancels
# part of the junction current there, so the sweep that holds that terminal
# at VCM reads clearly less than the other.
@pytest.mark.parametrize("terminal, worse", [("B", "a"), ("A", "b")],
                         ids=["planted_on_b", "planted_on_a"])
def test_leakage_takes_the_worse_sweep(tmp_path, cell, bench, terminal, worse):
    planted = f"Rplant {terminal} VSS 1T"
    currents = off_currents(tmp_path / "points", cell, "ff_hot", planted)
    held = {
        "b": max(abs(currents["a_low"]), abs(currents["a_high"])),
        "a": max(abs(currents["b_low"]), abs(currents["b_high"])),
    }
    lesser = "a" if worse == "b" else "b"
    assert held[worse] > 1.3 * held[lesser], f"planting did not split the sweeps: {held}"

    output = simulate(tmp_path / "bench", cell, "ff_hot", with_planted(bench, planted))
    leak_pa = printed(output, "leak_pa")
    assert agrees(leak_pa * 1e-12, held[worse], LEAK_TOLERANCE), \
        f"bench {leak_pa:.4f} pA, worse sweep {held[worse] * 1e12:.4f} pA, lesser {held[lesser] * 1e12:.4f} pA"


# ---------------------------------------------------------------------------
# charge injection
# ---------------------------------------------------------------------------
# The 0.1 ns gate edges are short against the on-resistance times the hold
# capacitor (15 kOhm and 1 pF give 15 ns at ff_hot), so the channel cannot
# drain back to A during the edge and the devices alone set the charge that
# reaches B. The hold capacitor only turns that charge into a step, so
# C × step is the same on 2 pF as on 1 pF while C stays far above the
# few fF of the devices at B.

def test_charge_does_not_depend_on_the_hold_capacitor(tmp_path, cell, bench_output):
    charges = held_charges(tmp_path, cell, "ff_hot", 2e-12)
    largest = max(charges.values())

    qinj_fc = printed(bench_output["ff_hot"], "qinj_fc")
    assert agrees(qinj_fc * 1e-15, largest, QINJ_TOLERANCE), \
        f"bench {qinj_fc:.4f} fC on 1 pF, {largest * 1e15:.4f} fC on 2 pF"


# ---------------------------------------------------------------------------
# own checks
# ---------------------------------------------------------------------------

def test_printed_figure_refuses_missing_repeated_and_garbled_lines():
    assert printed("leak_pa = 1.42687\n", "leak_pa") == 1.42687
    with pytest.raises(ValueError, match="leak_pa printed 0 times"):
        printed("ron_kohm = 92.6791\n", "leak_pa")
    with pytest.raises(ValueError, match="leak_pa printed 2 times"):
        printed("leak_pa = 1.4\nleak_pa = 1.5\n", "leak_pa")
    with pytest.raises(ValueError, match=r"qinj_fc = '\$qinj' is not a number"):
        printed("qinj_fc = $qinj\n", "qinj_fc")
    with pytest.raises(ValueError, match="ron_kohm = 'inf' is not a number"):
        printed("ron_kohm = inf\n", "ron_kohm")


@pytest.mark.parametrize("value, expected", [
    (1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False),
])
def test_agreement_limit(value, expected):
    assert agrees(value, 1.0, 0.05) is expected


def test_planting_needs_one_control_block():
    with pytest.raises(ValueError, match="no single .control block"):
        with_planted("Xdut A B C CB VDD VSS tgate\n.end\n", "Rplant B VSS 1T")


def test_missing_cell_netlist_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no cell netlist"):
        simulate(tmp_path / "run", tmp_path / "tgate.spice", "ff_hot", ".end")


def test_failed_run_is_reported(tmp_path, cell):
    deck = SUPPLIES + "Xdut A B C CB VDD VSS no_such_gate\n" + control(["op"])
    with pytest.raises(RuntimeError, match="unknown subckt"):
        simulate(tmp_path, cell, "ff_hot", deck)
