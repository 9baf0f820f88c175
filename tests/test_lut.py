# ---------------------------------------------------------------------------
# test_lut.py  gm/ID tables against ngspice and hand figures
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from erisc import lut

LIMITS = ROOT / "signoff" / "ecg_lpf.limits.toml"
TT_LIMITS = CASES / "lut_tt.limits.toml"

# Two lengths, all of VGS and VDS, two VSB points: the sweep of the full
# table on fewer instances.
SMALL = lut.Grid(lengths=(0.5, 4.0), vsb=(0.0, 0.3))

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

FINGER_TOLERANCE = 0.02
SOURCE_TOLERANCE = 0.01
ROUND_TRIP_TOLERANCE = 0.01
EKV_TOLERANCE = 0.03

# Per um of width, a wider finger differs from the 1 um table by the figures
# below, at the points n and p of the direct deck (tt). The NMOS of the kit
# carries more current per um in a wide finger, the PMOS less.
#
# device  width  ID/W error  bound
WIDTH_ERRORS = {
    ("nmos", 2):  (+0.062,   (0.0,   0.10)),
    ("nmos", 10): (+0.624,   (0.55,  0.70)),
    ("pmos", 2):  (-0.065,   (-0.10, 0.0)),
    ("pmos", 10): (-0.158,   (-0.20, -0.10)),
}

# Least and greatest ID/W error of a wider finger over every table length,
# VGS 0.25 to 0.75 V in 50 mV steps, VDS 0.6 V, VSB 0, tt.
#
# device  width  least    greatest
WIDTH_SPREAD = {
    ("nmos", 2):  (+0.022,  +0.284),
    ("nmos", 10): (+0.162,  +1.935),
    ("pmos", 2):  (-0.086,  +0.052),
    ("pmos", 10): (-0.194,  +0.061),
}
WIDTH_SPREAD_SLACK = 0.01

# Reference points of the direct deck:
# name   device  L (um)  VGS   VDS   VSB
POINTS = {
    "n":  ("nmos", 4.0,   0.30, 0.30, 0.0),
    "p":  ("pmos", 0.5,   0.40, 0.60, 0.3),
    "q":  ("nmos", 0.5,   0.50, 0.60, 0.3),
}


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", text)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]!r} is not finite")
    return value


def run_deck(folder, text):
    kit = lut.kit_ngspice()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(lut.spiceinit(kit))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def table_copy(source, target):
    shutil.copytree(source / "tt", target / "tt")
    return target


def rewrite(folder, device="nmos", change=None, header=None):
    """Edit the stored arrays or the header of a table copy."""
    path = folder / "tt" / f"{device}.npz"
    with np.load(path) as data:
        arrays = {name: data[name].copy() for name in data.files}
    if change:
        change(arrays)
    np.savez(path, **arrays)
    if header:
        path = folder / "tt" / f"{device}.json"
        head = json.loads(path.read_text())
        header(head)
        path.write_text(json.dumps(head))


# ---------------------------------------------------------------------------
# fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    paths = lut.build(TT_LIMITS, out, jobs=2, grid=SMALL, command="test_lut small grid")
    assert sorted(path.name for path in paths) == ["nmos.json", "nmos.npz", "pmos.json", "pmos.npz"]
    return out


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Operating points, AC gate and drain currents and a noise run of single devices at tt."""
    models = lut.kit_ngspice() / "models"
    lines = [
        "* direct operating points against the lut",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        "",
        "* point n",
        "Vgn gn 0 0.3",
        "Vdn dn 0 0.3",
        "XN1  dn gn 0 0 sg13_lv_nmos w=1u  l=4u ng=1",
        "XN4  dn gn 0 0 sg13_lv_nmos w=4u  l=4u ng=4",
        "XN2  dn gn 0 0 sg13_lv_nmos w=2u  l=4u ng=1",
        "XN10 dn gn 0 0 sg13_lv_nmos w=10u l=4u ng=1",
        "",
        "* point p, every voltage mirrored",
        "Vgp gp 0 -0.4",
        "Vdp dp 0 -0.6",
        "Vbp bp 0 0.3",
        "XP1  dp gp 0 bp sg13_lv_pmos w=1u  l=0.5u ng=1",
        "XP4  dp gp 0 bp sg13_lv_pmos w=4u  l=0.5u ng=4",
        "XP2  dp gp 0 bp sg13_lv_pmos w=2u  l=0.5u ng=1",
        "XP10 dp gp 0 bp sg13_lv_pmos w=10u l=0.5u ng=1",
        "",
        "* point q: the drain current through Vdq appears as v(out)",
        "Vgq gq 0 dc 0.5 ac 1",
        "Vdq dq 0 dc 0.6",
        "Vbq bq 0 -0.3",
        "Hq  out 0 Vdq 1",
        "XQ  dq gq 0 bq sg13_lv_nmos w=1u l=0.5u ng=1",
        "Vgc gc 0 dc 0.5",
        "Vdc dcap 0 dc 0.6 ac 1",
        "Vbc bc 0 -0.3",
        "XC  dcap gc 0 bc sg13_lv_nmos w=1u l=0.5u ng=1",
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name, model in (("n", "nmos"), ("p", "pmos")):
        for width in (1, 2, 4, 10):
            for output in ("ids", "gm", "gds"):
                vector = f"{output}_{name}{width}"
                lines += [f"let {vector} = @n.x{name}{width}.nsg13_lv_{model}[{output}]", f"print {vector}"]
    lines += [
        "ac lin 1 1e3 1e3",
        "let cgg_q = -imag(i(vgq)) / (2 * pi * 1e3)",
        "let cdd_q = -imag(i(vdc)) / (2 * pi * 1e3)",
        "print cgg_q cdd_q",
        "noise v(out) vgq dec 1 1 1e7",
        "setplot noise1",
        "let total_1hz = onoise_spectrum[0] ^ 2",
        "let total_10mhz = onoise_spectrum[7] ^ 2",
        "print total_1hz total_10mhz",
        ".endc",
        ".end",
    ]
    return run_deck(tmp_path_factory.mktemp("lut_direct"), "\n".join(lines) + "\n")


def table_point(tables, name):
    device, length, vgs, vds, vsb = POINTS[name]
    return lut.load(tables, "tt", device).at(length, vgs, vds, vsb)


# ---------------------------------------------------------------------------
# grid and corners
# ---------------------------------------------------------------------------

def test_lengths_are_the_sqrt2_series():
    assert lut.lengths_um() == (0.13, 0.18, 0.25, 0.35, 0.5, 0.71, 1.0, 1.41, 2.0, 2.83, 4.0, 5.66, 8.0)


def test_bias_axes_hold_their_point_counts():
    axes = lut.Grid().axes(1.2)
    assert axes["vgs"].size == 121 and axes["vgs"][0] == 0.0 and axes["vgs"][-1] == 1.2
    assert np.allclose(np.diff(axes["vgs"]), 0.01)
    assert axes["vds"].size == 24 and axes["vds"][0] == 0.05 and axes["vds"][-1] == 1.2
    assert np.allclose(np.diff(axes["vds"]), 0.05)
    assert axes["vsb"].tolist() == [0.0, 0.15, 0.3, 0.45]
    assert lut.Grid().axes(1.32)["vgs"][-1] == 1.32


def test_corners_of_the_limits_file():
    found = lut.corners(LIMITS)
    assert [(corner["name"], corner["process"], corner["vdd"], corner["temp"]) for corner in found] == [
        ("tt", "tt", 1.2, 27.0),
        ("ss_cold", "ss", 1.08, -40.0),
        ("ss_hot", "ss", 1.08, 85.0),
        ("ff_hot", "ff", 1.32, 85.0),
    ]


@pytest.mark.parametrize("case, message", [
    ("lut_no_corner.limits.toml", "no [[corner]]"),
    ("lut_unknown_process.limits.toml", "unknown process 'typical'"),
    ("lut_nokit.limits.toml", "kit 'nokit'"),
    ("lut_no_vdd.limits.toml", "no vdd"),
    ("lut_garbled.limits.toml", "lut_garbled.limits.toml"),
    ("lut_missing.limits.toml", "no such limits file"),
])
def test_bad_limits_are_refused(case, message):
    with pytest.raises(lut.LutError, match=re.escape(message)):
        lut.corners(CASES / case)


def test_command_exits_on_a_limits_file_without_corners(tmp_path):
    run = subprocess.run([sys.executable, "-m", "erisc", "lut", "--limits", str(CASES / "lut_no_corner.limits.toml"),
                          "--out", str(tmp_path / "lut")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert "no [[corner]]" in run.stderr
    assert not (tmp_path / "lut").exists()


def test_deck_of_a_cold_pmos_corner():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40.0}
    text = lut.deck(corner, "pmos", lut.Grid(), lut.kit_ngspice())
    lines = text.splitlines()
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert ".temp -40" in lines
    assert "set num_threads=1" in lines
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == 13
    assert all(" sg13_lv_pmos w=1u " in line and line.endswith(" ng=1") for line in instances)
    assert [line for line in lines if line.startswith("alter vb")] == [
        "alter vb dc = 0", "alter vb dc = 0.15", "alter vb dc = 0.3", "alter vb dc = 0.45"]
    sweeps = [line for line in lines if line.startswith("dc ")]
    assert len(sweeps) == 4 and len(set(sweeps)) == 1
    assert sweeps[0].startswith("dc Vg 0 -1.0845 -0.009 Vd -0.05 ")
    assert sum(line.startswith("wrdata ") for line in lines) == 4


# ---------------------------------------------------------------------------
# stored table
# ---------------------------------------------------------------------------

def test_header_of_the_small_table(tables):
    head = json.loads((tables / "tt" / "nmos.json").read_text())
    assert head["model"] == "sg13_lv_nmos"
    assert (head["corner"], head["process"], head["vdd"], head["temp"]) == ("tt", "tt", 1.2, 27.0)
    assert head["finger_w_um"] == 1.0
    assert head["axes"]["l_um"] == [0.5, 4.0] and head["axes"]["vsb"] == [0.0, 0.3]
    assert len(head["axes"]["vgs"]) == 121 and len(head["axes"]["vds"]) == 24
    assert head["units"]["sfl"] == "A^2/Hz" and head["units"]["id_w"] == "A/um"
    assert head["ngspice"].startswith("ngspice-")
    assert head["command"] == "test_lut small grid"

    table = lut.load(tables, "tt", "pmos")
    assert (table.corner, table.vdd, table.temp, table.finger_w_um) == ("tt", 1.2, 27.0, 1.0)
    assert table.lengths == (0.5, 4.0)


def test_every_quantity_at_a_point(tables):
    point = lut.load(tables, "tt", "nmos").at(4.0, 0.3, 0.3)
    assert set(point) == {"vgs", "id", "gm", "gds", "gmb", "cgg", "cdd", "sid", "sfl",
                          "id_w", "gm_id", "gm_gds", "ft_hz", "cgg_w", "cdd_w"}
    assert point["gm_id"] == pytest.approx(point["gm"] / point["id"], rel=1e-12)
    assert point["ft_hz"] == pytest.approx(point["gm"] / (2 * math.pi * point["cgg"]), rel=1e-12)


# ---------------------------------------------------------------------------
# against ngspice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["n", "p"])
def test_four_fingers_carry_four_times_the_table(tables, direct, name):
    point = table_point(tables, name)
    for quantity, output in (("id", "ids"), ("gm", "gm"), ("gds", "gds")):
        single = printed(direct, f"{output}_{name}1")
        four = printed(direct, f"{output}_{name}4")
        assert single == pytest.approx(point[quantity], rel=1e-6), f"{quantity}: table against one 1 um finger"
        assert four == pytest.approx(4 * point[quantity], rel=FINGER_TOLERANCE), \
            f"{quantity}: ng=4 device {four:.5g}, four times the table {4 * point[quantity]:.5g}"


def test_plan_point_at_one_and_ten_um(tables, direct):
    # nmos, L 4 um, VGS 0.30 V, VDS 0.3 V: 0.416 uA/um at 1 um, 0.675 uA/um at 10 um
    assert table_point(tables, "n")["id_w"] * 1e6 == pytest.approx(0.416, abs=0.001)
    assert printed(direct, "ids_n10") / 10 * 1e6 == pytest.approx(0.675, abs=0.001)


@pytest.mark.parametrize("device, width", list(WIDTH_ERRORS))
def test_finger_width_error(tables, direct, device, width):
    name = "n" if device == "nmos" else "p"
    measured, (least, greatest) = WIDTH_ERRORS[device, width]
    error = printed(direct, f"ids_{name}{width}") / width / table_point(tables, name)["id_w"] - 1
    assert error == pytest.approx(measured, abs=0.002), f"ID/W error {error:+.4f}, noted {measured:+.3f}"
    assert least <= error <= greatest


def test_finger_width_error_over_the_grid(tmp_path):
    models = lut.kit_ngspice() / "models"
    widths = (1, 2, 10)
    errors = {}
    for device, sign in (("nmos", 1), ("pmos", -1)):
        lines = ["* finger width against the 1 um finger", f".lib {models / 'cornerMOSlv.lib'} mos_tt", ".temp 27",
                 "Vg g 0 0", f"Vd d 0 {sign * 0.6:g}"]
        vectors = []
        for index, length in enumerate(lut.lengths_um()):
            for width in widths:
                lines.append(f"X{index}w{width} d g 0 0 sg13_lv_{device} w={width}u l={length:g}u ng=1")
                vectors.append(f"@n.x{index}w{width}.nsg13_lv_{device}[ids]")
        lines += [".control", "set num_threads=1", "set wr_singlescale", f"save {' '.join(vectors)}",
                  f"dc Vg {sign * 0.25:g} {sign * 0.775:g} {sign * 0.05:g}", f"wrdata width.txt {' '.join(vectors)}",
                  ".endc", ".end"]
        run_deck(tmp_path / device, "\n".join(lines) + "\n")
        data = np.loadtxt(tmp_path / device / "width.txt")
        assert data.shape == (11, 1 + len(vectors))
        assert np.allclose(np.abs(data[:, 0]), np.linspace(0.25, 0.75, 11))
        current = data[:, 1:].reshape(11, len(lut.lengths_um()), len(widths)) / np.array(widths)
        for position, width in enumerate(widths[1:], 1):
            error = current[:, :, position] / current[:, :, 0] - 1
            errors[device, width] = (error.min(), error.max())
    for key, (least, greatest) in WIDTH_SPREAD.items():
        found = errors[key]
        assert found[0] == pytest.approx(least, abs=WIDTH_SPREAD_SLACK), f"{key}: least error {found[0]:+.4f}"
        assert found[1] == pytest.approx(greatest, abs=WIDTH_SPREAD_SLACK), f"{key}: greatest error {found[1]:+.4f}"


def test_capacitances_against_ac_currents(tables, direct):
    point = table_point(tables, "q")
    assert point["cgg"] == pytest.approx(printed(direct, "cgg_q"), rel=SOURCE_TOLERANCE)
    assert point["cdd"] == pytest.approx(printed(direct, "cdd_q"), rel=SOURCE_TOLERANCE)


def test_noise_densities_against_a_noise_run(tables, direct):
    # The kit's flicker exponent EF is 1, so the flicker part at 10 MHz is
    # sfl / 1e7, a quarter of the total at this point.
    point = table_point(tables, "q")
    assert point["sfl"] > 1e6 * point["sid"]
    assert point["sid"] + point["sfl"] == pytest.approx(printed(direct, "total_1hz"), rel=SOURCE_TOLERANCE)
    assert point["sid"] + point["sfl"] / 1e7 == pytest.approx(printed(direct, "total_10mhz"), rel=SOURCE_TOLERANCE)


# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------

def test_ekv_hand_figures(tables):
    """gm/ID and ID/W of nmos, L 4 um, VGS 0.40 V, VDS 0.6 V from the EKV charge equations.

    The slope factor comes from the peak gm/ID (weak inversion, gm/ID = 1/(n UT)),
    the specific current from the gm/ID of the point at VGS 0.30 V. With
    q the normalised inversion charge, IC = q^2 + q, gm/ID = 1/(n UT (1 + q)),
    and VGS moves by n UT (2 dq + d ln q).
    """
    table = lut.load(tables, "tt", "nmos")
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    column = [table.at(4.0, vgs, 0.6) for vgs in np.linspace(0.0, 1.2, 121)]
    slope = 1 / (thermal * max(point["gm_id"] for point in column))
    assert slope == pytest.approx(1.22, abs=0.01)

    reference = table.at(4.0, 0.30, 0.6)
    x = reference["gm_id"] * slope * thermal
    inversion = ((2 / x - 1) ** 2 - 1) / 4
    specific = reference["id"] / inversion
    assert inversion == pytest.approx(2.35, abs=0.05)
    assert specific * 1e6 == pytest.approx(0.196, abs=0.003)

    charge_reference = (math.sqrt(1 + 4 * inversion) - 1) / 2
    target = 2 * charge_reference + math.log(charge_reference) + (0.40 - 0.30) / (slope * thermal)
    charge = charge_reference
    for _ in range(40):
        charge -= (2 * charge + math.log(charge) - target) / (2 + 1 / charge)
    gm_id_hand = 1 / (slope * thermal * (1 + charge))
    id_w_hand = specific * (charge ** 2 + charge)

    # hand figures 9.53 /V and 1.52 uA/um
    assert gm_id_hand == pytest.approx(9.53, abs=0.05)
    assert id_w_hand * 1e6 == pytest.approx(1.52, abs=0.02)
    point = table.at(4.0, 0.40, 0.6)
    assert point["gm_id"] == pytest.approx(gm_id_hand, rel=EKV_TOLERANCE)
    assert point["id_w"] == pytest.approx(id_w_hand, rel=EKV_TOLERANCE)


# ---------------------------------------------------------------------------
# solving for VGS
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("gm_id", [28.0, 20.0, 12.0, 6.0])
def test_gm_id_round_trip(tables, device, gm_id):
    table = lut.load(tables, "tt", device)
    point = table.at_gm_id(4.0, gm_id, 0.47, 0.2)
    assert point["gm_id"] == pytest.approx(gm_id, rel=ROUND_TRIP_TOLERANCE)
    again = table.at_current(4.0, point["id"], 0.47, 0.2)
    assert again["vgs"] == pytest.approx(point["vgs"], rel=ROUND_TRIP_TOLERANCE)
    assert again["gm_id"] == pytest.approx(gm_id, rel=ROUND_TRIP_TOLERANCE)


@pytest.mark.parametrize("current", [1e-9, 1e-8, 1e-7, 1e-6, 1e-5])
def test_current_round_trip(tables, current):
    table = lut.load(tables, "tt", "nmos")
    point = table.at_current(0.5, current, 0.33, 0.1)
    assert point["id"] == pytest.approx(current, rel=ROUND_TRIP_TOLERANCE)
    again = table.at(0.5, point["vgs"], 0.33, 0.1)
    assert again["id"] == pytest.approx(current, rel=ROUND_TRIP_TOLERANCE)


def test_gm_id_takes_the_branch_above_the_peak(tables):
    table = lut.load(tables, "tt", "nmos")
    column = [table.at(4.0, vgs, 0.6) for vgs in np.linspace(0.0, 1.2, 121)]
    peak = max(column, key=lambda point: point["gm_id"])
    low = column[0]
    assert low["gm_id"] < peak["gm_id"] and low["vgs"] < peak["vgs"]
    point = table.at_gm_id(4.0, low["gm_id"], 0.6)
    assert point["vgs"] > peak["vgs"]


# ---------------------------------------------------------------------------
# range limits
# ---------------------------------------------------------------------------

def test_range_edges(tables):
    table = lut.load(tables, "tt", "nmos")
    table.at(4.0, 1.2, 1.2, 0.3)
    table.at(4.0, 0.0, 0.05, 0.0)
    for l, vgs, vds, vsb in ((4.0, 1.201, 0.6, 0.0), (4.0, -0.001, 0.6, 0.0), (4.0, 0.5, 0.049, 0.0),
                             (4.0, 0.5, 1.201, 0.0), (4.0, 0.5, 0.6, 0.301), (4.0, 0.5, 0.6, -0.001)):
        with pytest.raises(lut.LutError, match="is outside"):
            table.at(l, vgs, vds, vsb)


@pytest.mark.parametrize("length", [1.0, 4.01, 3.99, 0.13])
def test_length_off_the_grid(tables, length):
    with pytest.raises(lut.LutError, match="not a table length"):
        lut.load(tables, "tt", "nmos").at(length, 0.5, 0.6)


def test_gm_id_outside_the_table(tables):
    table = lut.load(tables, "tt", "nmos")
    column = [table.at(4.0, vgs, 0.6) for vgs in np.linspace(0.0, 1.2, 121)]
    greatest = max(point["gm_id"] for point in column)
    least = column[-1]["gm_id"]
    assert table.at_gm_id(4.0, greatest, 0.6)["gm_id"] == pytest.approx(greatest, rel=1e-9)
    assert table.at_gm_id(4.0, least, 0.6)["vgs"] == pytest.approx(1.2, abs=1e-9)
    for gm_id in (greatest * 1.01, least * 0.99, 60.0):
        with pytest.raises(lut.LutError, match="gm/ID .* is outside"):
            table.at_gm_id(4.0, gm_id, 0.6)


def test_current_outside_the_table(tables):
    table = lut.load(tables, "tt", "nmos")
    least, greatest = table.at(4.0, 0.0, 0.6)["id"], table.at(4.0, 1.2, 0.6)["id"]
    for current in (least * 0.99, greatest * 1.01):
        with pytest.raises(lut.LutError, match="ID .* is outside"):
            table.at_current(4.0, current, 0.6)


def synthetic(folder, ratios):
    """A one-length table whose gm/ID along VGS is the given list."""
    grid = lut.Grid(lengths=(1.0,), vgs_points=len(ratios), vds_points=2, vsb=(0.0,))
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27.0}
    arrays = grid.axes(1.2)
    shape = (1, 1, 2, len(ratios))
    current = np.broadcast_to(np.logspace(-9, -5, len(ratios)), shape).copy()
    arrays.update({name: np.full(shape, 1e-15) for name in lut.MEASURED})
    arrays["id"] = current
    arrays["gm"] = current * np.array(ratios)
    arrays["gds"] = current * 0.05
    arrays.update(lut.derived(arrays))
    lut.write(folder, lut.header(corner, "nmos", grid, "ngspice-45", "synthetic"), arrays)
    return lut.load(folder, "tt", "nmos"), arrays["vgs"]


@pytest.mark.parametrize("ratios, target, cell", [
    ([5, 20, 30, 20, 10, 15, 12, 8, 6, 4, 3], 18.0, 3),
    ([5, 15, 10, 20, 30, 20, 12, 8, 6, 4, 3], 13.0, 5),
])
def test_gm_id_branch_starts_at_the_greatest_peak(tmp_path, ratios, target, cell):
    table, vgs = synthetic(tmp_path, ratios)
    point = table.at_gm_id(1.0, target, 0.6)
    assert vgs[cell] < point["vgs"] < vgs[cell + 1]
    assert point["gm_id"] == pytest.approx(target, rel=1e-9)


# ---------------------------------------------------------------------------
# faulty tables
# ---------------------------------------------------------------------------

def test_missing_files(tables, tmp_path):
    folder = table_copy(tables, tmp_path)
    with pytest.raises(lut.LutError, match="no such table"):
        lut.load(folder, "ss_cold", "nmos")
    (folder / "tt" / "nmos.npz").unlink()
    with pytest.raises(lut.LutError, match=r"nmos\.npz: no such table"):
        lut.load(folder, "tt", "nmos")
    (folder / "tt" / "pmos.json").unlink()
    with pytest.raises(lut.LutError, match=r"pmos\.json: no such table"):
        lut.load(folder, "tt", "pmos")
    with pytest.raises(lut.LutError, match="unknown device"):
        lut.load(tables, "tt", "nfet")


def drop(name):
    return lambda arrays: arrays.pop(name)


def put(name, index, value):
    def change(arrays):
        arrays[name][index] = value
    return change


def decrease(index):
    def change(arrays):
        low, high = index, index[:3] + (index[3] + 1,)
        arrays["id"][low], arrays["id"][high] = arrays["id"][high], arrays["id"][low]
    return change


@pytest.mark.parametrize("change, message", [
    (drop("sfl"), "no quantity sfl"),
    (drop("gm_gds"), "no quantity gm_gds"),
    (drop("vds"), "no axis vds"),
    (lambda arrays: arrays.update(gm=arrays["gm"][..., :-1]), "gm has shape"),
    (lambda arrays: arrays.update(vsb=np.array([0.3, 0.0])), "axis vsb is not increasing"),
    (put("gds", (1, 0, 5, 60), np.nan), "gds is NaN or infinite at L 4 um, VSB 0 V, VDS 0.3 V, VGS 0.6 V"),
    (put("cgg", (0, 1, 0, 0), np.inf), "cgg is NaN or infinite at L 0.5 um, VSB 0.3 V"),
    (put("ft_hz", (1, 1, 23, 120), np.inf), "ft_hz is NaN or infinite at L 4 um, VSB 0.3 V, VDS 1.2 V, VGS 1.2 V"),
    (put("id", (0, 0, 0, 3), 0.0), "id is not positive at L 0.5 um, VSB 0 V, VDS 0.05 V, VGS 0.03 V"),
    (decrease((0, 1, 2, 10)), "id does not rise along VGS after L 0.5 um, VSB 0.3 V, VDS 0.15 V, VGS 0.1 V"),
    (decrease((1, 0, 23, 119)), "id does not rise along VGS after L 4 um, VSB 0 V, VDS 1.2 V, VGS 1.19 V"),
])
def test_garbled_table_is_refused(tables, tmp_path, change, message):
    folder = table_copy(tables, tmp_path)
    rewrite(folder, change=change)
    with pytest.raises(lut.LutError, match=re.escape(message)):
        lut.load(folder, "tt", "nmos")
    lut.load(folder, "tt", "pmos")


def test_derived_quantity_that_does_not_follow(tables, tmp_path):
    folder = table_copy(tables, tmp_path)
    rewrite(folder, change=lambda arrays: arrays["gm_id"].__imul__(1.001))
    with pytest.raises(lut.LutError, match="gm_id does not follow"):
        lut.load(folder, "tt", "nmos")


@pytest.mark.parametrize("edit, message", [
    (lambda head: head.pop("ngspice"), "header has no ngspice"),
    (lambda head: head.update(corner="ss_hot"), "header names ss_hot/nmos"),
    (lambda head: head.update(model="sg13_lv_pmos"), "with model 'sg13_lv_pmos'"),
    (lambda head: head.update(vdd="1.2"), "header vdd '1.2' is not a number"),
    (lambda head: head.update(vdd=1.3), "axes do not end at vdd 1.3 V"),
    (lambda head: head["axes"].update(vds=head["axes"]["vds"][:-1]), "axis vds differs from the header"),
])
def test_header_faults(tables, tmp_path, edit, message):
    folder = table_copy(tables, tmp_path)
    rewrite(folder, header=edit)
    with pytest.raises(lut.LutError, match=re.escape(message)):
        lut.load(folder, "tt", "nmos")


def test_garbled_files(tables, tmp_path):
    folder = table_copy(tables, tmp_path)
    path = folder / "tt" / "nmos.npz"
    path.write_bytes(path.read_bytes()[:1000])
    with pytest.raises(lut.LutError, match=r"nmos\.npz"):
        lut.load(folder, "tt", "nmos")
    (folder / "tt" / "pmos.json").write_text('{"model": "sg13_lv_pmos",')
    with pytest.raises(lut.LutError, match=r"pmos\.json"):
        lut.load(folder, "tt", "pmos")
