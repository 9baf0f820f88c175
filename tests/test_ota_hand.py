# ---------------------------------------------------------------------------
# test_ota_hand.py  ota testbench figures against the hand calculation
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from conftest import DESIGN, ROOT
from erisc import design as design_file
from erisc import netlist

# cap_cmim at cap_typ
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# Mirror output conductance, from the gm/ID sweep of an L = 8 um sg13_lv_nmos
# at about 150 nA/um and tt. The NMOS of this kit has an Early voltage of
# only a few volts, so the mirror ratios carry a correction for drain voltage.
EARLY_VOLTAGE = 3.0
VGS_M8 = 0.26
VDS_M5 = 0.38


def ratio(devices, name):
    return (devices[name]["w"] / devices[name]["l"]) / (devices["M8"]["w"] / devices["M8"]["l"])


def predicted_supply_ua(design):
    """Tail and second-stage currents from the mirror ratios, output at VCM."""
    cell = design["cell"]["miller_ota"]
    devices, vcm = cell["devices"], design["filter"]["vcm"]
    tail = ratio(devices, "M5") * (1 + (VDS_M5 - VGS_M8) / EARLY_VOLTAGE)
    second = ratio(devices, "M7") * (1 + (vcm - VGS_M8) / EARLY_VOLTAGE)
    return cell["ibias_ua"] * (tail + second)


def compensation_farad(cell):
    return CMIM_AREA * cell["cc_w"] * cell["cc_l"] + CMIM_EDGE * 2 * (cell["cc_w"] + cell["cc_l"])


def printed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_tt_figures_follow_the_hand_calculation(tmp_path):
    pdk_root = os.environ["PDK_ROOT"]
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    netlist.render_all(DESIGN, tmp_path / "netlist")
    bench = (tmp_path / "netlist" / "benches" / "ota.sp").read_text()

    # The operating point is printed first, in the bench's own beta = 1 state.
    body = bench.split("\n", 1)[1].replace(".control\n", ".control\nop\nprint @n.xdut.xm2.nsg13_lv_nmos[gm]\n", 1)
    deck = "\n".join([
        "* ota bench at tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".temp 27",
        ".param vdd=1.2",
        f".include {tmp_path / 'netlist' / 'cells' / 'miller_ota.spice'}",
        body,
    ])
    (tmp_path / "ota.sp").write_text(deck)
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "ota.sp"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    post = subprocess.run([sys.executable, "-m", "erisc.post.ota"], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr

    design = design_file.load(DESIGN)
    cell = design["cell"]["miller_ota"]
    gm2 = printed(run.stdout, r"@n\.xdut\.xm2\.nsg13_lv_nmos\[gm\]")
    gbw_hand_khz = gm2 / (2 * math.pi * compensation_farad(cell)) / 1e3
    gbw_khz = printed(post.stdout, "gbw_khz")
    assert abs(gbw_khz / gbw_hand_khz - 1) < 0.25, f"bench {gbw_khz:.1f} kHz, gm1/(2 pi Cc) {gbw_hand_khz:.1f} kHz"

    idd_ua = printed(run.stdout, "idd_ua")
    predicted = predicted_supply_ua(design)
    assert abs(idd_ua / predicted - 1) < 0.10, f"bench {idd_ua:.3f} uA, predicted {predicted:.3f} uA"
