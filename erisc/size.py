# ---------------------------------------------------------------------------
# size.py  Miller op-amp sizing from gm/ID tables
# ---------------------------------------------------------------------------

import itertools
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from erisc import design as design_file
from erisc import lut
from erisc.synth.prototype import evaluate, polynomials

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# cap_cmim per um2 and per um of edge, as synthesis takes it
CMIM_AREA_FF      = 1.5
CMIM_PERIMETER_FF = 0.04

# cap_cmim at the capacitor corners of cornerCAP.lib
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# Pelgrom coefficients of sg13g2_moslv_mismatch.lib: threshold in V um and
# mobility factor in um, each the sigma of one device
VT_MISMATCH = {"nmos": 0.0039, "pmos": 0.0022}
UO_MISMATCH = {"nmos": 0.005,  "pmos": 0.0033}

# switch devices of the power-down, never sized
SWITCHES = {
    "MP1": {"w": 0.5, "l": 0.13, "ng": 1},
    "MP2": {"w": 0.5, "l": 0.13, "ng": 1},
    "MP3": {"w": 0.5, "l": 0.13, "ng": 1},
    "MN1": {"w": 0.5, "l": 0.13, "ng": 1},
    "MN2": {"w": 0.5, "l": 0.13, "ng": 1},
    "MIN": {"w": 0.5, "l": 0.13, "ng": 1},
    "MIP": {"w": 1.0, "l": 0.13, "ng": 1},
    "MN3": {"w": 1.0, "l": 0.5,  "ng": 1},
    "MP4": {"w": 2.0, "l": 0.5,  "ng": 2},
}

# candidate sizes: finger counts of the matched pairs and the Miller
# capacitor's side, in um
PAIR_FINGERS = (2, 4, 8, 12, 16, 24)
LOAD_FINGERS = (1, 2, 3, 4, 6, 8, 12)
CC_SIDES_UM  = (8, 10, 12, 14, 16, 18, 20, 23, 26, 30, 34)
TAIL_MAX     = 24
OUT_MAX      = 160
SECOND_L_MAX = 2.0

# The screen's one-pole GBW reads about 10 % above the full model's crossing,
# which the second pole and the mirror doublet pull down.
SCREEN_GBW = 1.12

# Its phase margin reads a few degrees below the full model's, so it lets
# those candidates through, and the full model decides.
SCREEN_PM_SLACK = 4.0

# the target each screen check holds, and the devices that set it
TARGET_DEVICES = {
    "gbw":    "GBW (the input pair M1/M2 against the Miller capacitor, on the tail M5)",
    "wake":   "wake (the tail M5 slewing the Miller capacitor)",
    "noise":  "noise (the input pair M1/M2, the load M3/M4 and the Miller capacitor)",
    "offset": "offset sigma (the areas of M1/M2 and M3/M4)",
    "pm":     "phase margin (the output stage M6/M7 against the load)",
    "idd":    "current at the high bias end (the tail M5 and the output stage M6/M7)",
    "gain":   "gain (the lengths of M1 to M7)",
    "swing":  "swing (the output stage M6/M7)",
}

# Allowances of the design file against the model's error and the layout,
# kept in full where a size meets them, else halved, else given up. The
# record names the share that was kept.
ALLOWANCES = ("margin_pct", "gbw_margin_pct", "pm_layout_deg", "pm_model_deg", "gain_model_db",
              "settle_layout_us", "wake_layout_us", "idd_margin_pct")
ALLOWANCE_STEPS = (1.0, 0.5, 0.0)

# most op-amps that group b may hold
SPLIT_MAX = 1

# candidates worked out in full, and passing ones trimmed
TRIES = 300
KEEP  = 12
FREQUENCIES  = np.logspace(3, 8, 301)

# bench conditions the predictions follow
STEP_V       = 0.15
PAIR_VSB     = 0.3
PAIR_VSB_POINTS = (0.3, 0.45)
TAIL_LEVELS  = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
DRAIN_LEVELS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7)
MIRROR_VSD   = 0.45
SETTLE_BAND  = 1e-3
WAKE_BAND_V  = 0.010
SWING_FLOOR  = 60.0
GAIN_TONES   = (100.0, 120.0, 140.0, 160.0)

SIZE_KEYS = {
    "lut": str, "finger_w_um": float, "ibias_na": list, "groups_max": int,
    "gain_db_min": float, "f3db_shift_pct_max": float, "gbw_khz_min": float,
    "pm_deg_min": float, "pm_layout_deg": float, "settle_us_max": float, "wake_us_max": float,
    "swing_mv_min": float, "idd_ua_max": float, "idd_off_na_max": float, "offset_sigma_mv_max": float,
    "margin_pct": float, "gbw_margin_pct": float, "settle_layout_us": float, "wake_layout_us": float,
    "pm_model_deg": float, "gain_model_db": float, "idd_margin_pct": float,
}


class SizeError(Exception):
    """A sizing input that is missing or unreadable, or a target that no size meets."""


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

def targets(design):
    """The [size] table of a design file, checked."""
    table = design.get("size")
    if not isinstance(table, dict):
        raise SizeError("design file has no [size] table")
    unknown = sorted(set(table) - set(SIZE_KEYS))
    if unknown:
        raise SizeError(f"size: unknown keys {unknown}")
    values = {}
    for key, kind in SIZE_KEYS.items():
        if key not in table:
            raise SizeError(f"size: missing key '{key}'")
        value = table[key]
        if kind is str:
            if not isinstance(value, str) or not value:
                raise SizeError(f"size.{key}: expected a path, got {value!r}")
            values[key] = value
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizeError(f"size.{key}: expected a whole number >= 1, got {value!r}")
            values[key] = value
        elif kind is list:
            if not isinstance(value, list) or len(value) != 3:
                raise SizeError(f"size.{key}: expected [low, nominal, high], got {value!r}")
            ends = [design_file.positive(item, f"size.{key}", SizeError) for item in value]
            if not ends[0] < ends[1] < ends[2]:
                raise SizeError(f"size.{key}: expected low < nominal < high, got {value!r}")
            values[key] = dict(zip(("low", "nominal", "high"), ends))
        else:
            values[key] = design_file.positive(value, f"size.{key}", SizeError)
    if values["groups_max"] > 2:
        raise SizeError(f"size.groups_max: at most 2 groups, got {values['groups_max']}")
    return values


def corners(limits_path):
    """Corners of the locked limits file, by name."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise SizeError(f"{limits_path}: no limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{limits_path}: not a readable TOML file ({error})") from None
    found = {entry.get("name"): entry for entry in data.get("corner", []) if isinstance(entry, dict)}
    if not found or None in found:
        raise SizeError(f"{limits_path}: no named corners")
    return found


@dataclass
class Opamp:
    name: str
    output: str
    load_pf: float
    beta_min: float
    beta_max: float
    integrating_pf: float
    white_gain: float
    flicker_gain: float
    switched_ratio: float


def opamps(record):
    """Op-amps of a synthesis record with their loads, feedback factors and noise gains."""
    try:
        entries = record["opamps"]
        gains = record["noise_gains"]
        coefficients = record["charge_coefficients"]
    except (KeyError, TypeError) as error:
        raise SizeError(f"synthesis record: missing {error}") from None
    result = {}
    for name, entry in entries.items():
        try:
            betas = [phase["beta"] for phase in entry["phases"].values()]
            switched = sum(item["ratio"] for item in coefficients
                           if item["out"] == entry["output"] and item["kind"] != "u")
            opamp = Opamp(name, entry["output"], entry["load_pf"], entry["beta_min"], max(betas),
                          entry["integrating_pf"], gains[name]["white_rms"], gains[name]["flicker_rms"], switched)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SizeError(f"synthesis record: unreadable op-amp {name} ({error!r})") from None
        for key in ("load_pf", "beta_min", "beta_max", "integrating_pf", "white_gain", "flicker_gain",
                    "switched_ratio"):
            value = getattr(opamp, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                    math.isfinite(value) and value > 0):
                raise SizeError(f"synthesis record: op-amp {name} has {key} = {value!r}")
        if opamp.beta_max > 1:
            raise SizeError(f"synthesis record: op-amp {name} has a feedback factor above 1")
        result[name] = opamp
    if not result:
        raise SizeError("synthesis record has no op-amps")
    return result


def noise_budget_uv(record, members=1):
    """Share of the filter's own kT/C noise, at the filter input, of a group of op-amps.

    The op-amps add in power, so each takes total / sqrt(count) and a group
    of n takes total * sqrt(n / count).
    """
    try:
        total = float(record["noise"]["total_uvrms"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"synthesis record: no noise total ({error!r})") from None
    if not (math.isfinite(total) and total > 0):
        raise SizeError(f"synthesis record: noise total {total!r}")
    return total * math.sqrt(members / len(record["opamps"]))


# ---------------------------------------------------------------------------
# device curves
# ---------------------------------------------------------------------------

class Devices:
    """Per-finger operating points against drain current, from the tables."""

    QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cdd", "sid", "sfl")

    def __init__(self, folder, corner_names):
        self.tables = {}
        for corner in corner_names:
            for device in ("nmos", "pmos"):
                self.tables[corner, device] = lut.load(folder, corner, device)
        self.curves = {}

    def lengths(self, corner="tt"):
        return self.tables[corner, "nmos"].lengths

    def curve(self, corner, device, l, vds, vsb=0.0):
        """Quantities over VGS at one length; vds None makes a diode."""
        key = (corner, device, l, vds, vsb)
        if key not in self.curves:
            table = self.tables[corner, device]
            index = table.lengths.index(min(table.lengths, key=lambda value: abs(value - l)))
            if abs(table.lengths[index] - l) > 1e-6:
                raise SizeError(f"{corner}/{device}: L {l:g} um is not a table length")
            vgs, vds_axis, vsb_axis = table.axes["vgs"], table.axes["vds"], table.axes["vsb"]
            weight = np.interp(vsb, vsb_axis, np.arange(len(vsb_axis)))
            below = int(np.floor(weight))
            above = min(below + 1, len(vsb_axis) - 1)
            fraction = weight - below
            count = len(vds_axis)
            columns = np.arange(len(vgs))
            target = vgs if vds is None else np.full(len(vgs), float(vds))
            position = np.clip(np.interp(target, vds_axis, np.arange(count)), 0, count - 1)
            lower = np.minimum(np.floor(position).astype(int), count - 2)
            share = position - lower
            values = {}
            for name in self.QUANTITIES:
                block = table.arrays[name][index]
                plane = block[below] * (1 - fraction) + block[above] * fraction
                values[name] = plane[lower, columns] * (1 - share) + plane[lower + 1, columns] * share
            values["vgs"] = vgs
            keep = (vgs >= vds_axis[0]) if vds is None else np.ones(len(vgs), dtype=bool)

            # keep the branch on which the current rises
            keep &= np.concatenate(([True], np.diff(values["id"]) > 0))
            keep &= values["id"] > 0
            self.curves[key] = {name: array[keep] for name, array in values.items()}
        return self.curves[key]

    def at(self, corner, device, l, current, vds, vsb=0.0):
        """Per-finger figures at a drain current per finger; NaN off the table."""
        curve = self.curve(corner, device, l, vds, vsb)
        current = np.asarray(current, dtype=float)
        outside = ~((current >= curve["id"][0]) & (current <= curve["id"][-1]))
        position = np.log(np.clip(current, curve["id"][0], curve["id"][-1]))
        grid = np.log(curve["id"])
        return {name: np.where(outside, np.nan, np.interp(position, grid, curve[name])) for name in curve}


def stack_leak(table, length, fingers, switch, vdd, kelvin):
    """Leakage of an off device of some fingers over an off switch, both gates at the rail.

    The middle node rises until both carry the same current. The upper
    device then sees a negative VGS, read from its subthreshold slope at
    VGS = 0, and the switch a VDS below the table's first point, read from
    the weak-inversion drain term.
    """
    thermal = BOLTZMANN * kelvin / 1.602176634e-19
    first = table.axes["vds"][0]
    try:
        upper = {vsb: table.at(length, 0.0, vdd - vsb, vsb) for vsb in (0.0, table.axes["vsb"][-1])}
        lower = table.at(switch["l"], 0.0, first, 0.0)["id"] * switch["w"]
    except lut.LutError as error:
        raise SizeError(str(error)) from None

    def through_upper(middle):
        share = middle / table.axes["vsb"][-1]
        current = np.exp((1 - share) * np.log(upper[0.0]["id"]) + share * np.log(upper[table.axes["vsb"][-1]]["id"]))
        slope = upper[0.0]["gm"] / upper[0.0]["id"]
        return fingers * current * np.exp(-slope * middle)

    def through_lower(middle):
        return lower * (1 - np.exp(-middle / thermal)) / (1 - np.exp(-first / thermal))

    low, high = 0.0, float(table.axes["vsb"][-1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if through_upper(middle) > through_lower(middle):
            low = middle
        else:
            high = middle
    return float(through_lower(0.5 * (low + high)))


def interpolate(position, levels, values):
    """Linear interpolation over a few levels of arrays of one shape, clipped at the ends."""
    position = np.clip(position, levels[0], levels[-1])
    stack = np.array([np.broadcast_to(value, np.shape(values[0])) for value in values], dtype=float)
    index = np.clip(np.searchsorted(levels, position, side="right") - 1, 0, len(levels) - 2)
    low, high = np.array(levels)[index], np.array(levels)[index + 1]
    share = (position - low) / (high - low)
    lower = np.take_along_axis(stack, np.expand_dims(index, 0), 0)[0] if stack.ndim > 1 else stack[index]
    upper = np.take_along_axis(stack, np.expand_dims(index + 1, 0), 0)[0] if stack.ndim > 1 else stack[index + 1]
    return lower * (1 - share) + upper * share


def pair_vds(vdd, vcm):
    """Drain-source voltage of the input pair: d1 sits about 0.45 V below VDD."""
    return max(vdd - MIRROR_VSD - (vcm - PAIR_VSB), 0.15)


# ---------------------------------------------------------------------------
# one group's design
# ---------------------------------------------------------------------------

@dataclass
class Candidate:
    cc_side: float
    l_pair: float
    n_pair: int
    l_load: float
    n_load: int
    l_mirror: float
    tail: int = 0
    out: int = 0
    l_second: float = 0.0
    n_second: int = 0

    @property
    def cc_pf(self):
        return (CMIM_AREA_FF * self.cc_side ** 2 + CMIM_PERIMETER_FF * 4 * self.cc_side) / 1000


def devices_of(candidate, finger):
    """Device table of the cell, in um."""
    def fingers(count, length):
        return {"w": round(count * finger, 3), "l": length, "ng": count}
    sizes = {
        "M1": fingers(candidate.n_pair, candidate.l_pair),
        "M2": fingers(candidate.n_pair, candidate.l_pair),
        "M3": fingers(candidate.n_load, candidate.l_load),
        "M4": fingers(candidate.n_load, candidate.l_load),
        "M5": fingers(candidate.tail, candidate.l_mirror),
        "M6": fingers(candidate.n_second, candidate.l_second),
        "M7": fingers(candidate.out, candidate.l_mirror),
        "M8": fingers(1, candidate.l_mirror),
    }
    sizes.update({name: dict(device) for name, device in SWITCHES.items()})
    return sizes


def candidate_of(group, finger):
    """The candidate of a group entry of a sizing record."""
    devices = group["devices"]

    def count(name):
        device = devices[name]
        if abs(device["w"] - device["ng"] * finger) > 1e-6:
            raise SizeError(f"group {group['name']}: {name} is not drawn in {finger:g} um fingers")
        return int(device["ng"])

    if devices["M1"] != devices["M2"] or devices["M3"] != devices["M4"]:
        raise SizeError(f"group {group['name']}: the matched pairs M1/M2 or M3/M4 differ")
    for name in ("M5", "M7", "M8"):
        if devices[name]["l"] != devices["M8"]["l"]:
            raise SizeError(f"group {group['name']}: {name} is not at the length of the bias diode M8")
    if count("M8") != 1 or group["cc"]["w"] != group["cc"]["l"]:
        raise SizeError(f"group {group['name']}: M8 of one finger and a square Miller capacitor are expected")
    return Candidate(float(group["cc"]["w"]), devices["M1"]["l"], count("M1"), devices["M3"]["l"], count("M3"),
                     devices["M8"]["l"], count("M5"), count("M7"), devices["M6"]["l"], count("M6"))


class Model:
    """Small-signal figures of one candidate at one corner and bias current."""

    def __init__(self, devices, corner, vdd, vcm, temp, candidate, ibias, load_pf, cap_scale=1.0):
        c = candidate
        self.corner, self.vdd, self.vcm, self.temp = corner, vdd, vcm, temp
        self.ibias, self.candidate = ibias, c

        # bias mirror, M8 a diode of one finger
        diode = devices.at(corner, "nmos", c.l_mirror, ibias, None)
        vgs8 = float(diode["vgs"])
        if not math.isfinite(vgs8):
            raise SizeError(f"{corner}: IBIAS {ibias * 1e9:.3g} nA is off the nmos table of L {c.l_mirror:g} um "
                            "for the bias diode M8")
        self.vgs8 = vgs8
        table = devices.tables[corner, "nmos"]
        try:
            tail_points = [table.at(c.l_mirror, vgs8, level, 0.0) for level in TAIL_LEVELS]
            out_finger = table.at(c.l_mirror, vgs8, vcm, 0.0)
        except lut.LutError as error:
            raise SizeError(str(error)) from None
        self.i_out = c.out * out_finger["id"]

        # The tail node sits a VGS of the pair below VCM, and M5 carries
        # noticeably more current there than at a fixed VDS, because the
        # output conductance of this kit is high in weak inversion.
        tail_ids = np.array([point["id"] for point in tail_points])
        tail_node = vcm - PAIR_VSB
        for _ in range(3):
            self.i_tail = c.tail * np.interp(tail_node, TAIL_LEVELS, tail_ids)
            i_half = self.i_tail / 2
            sides = [devices.at(corner, "nmos", c.l_pair, i_half / c.n_pair, pair_vds(vdd, vcm), vsb)
                     for vsb in PAIR_VSB_POINTS]
            share = (tail_node - PAIR_VSB_POINTS[0]) / (PAIR_VSB_POINTS[1] - PAIR_VSB_POINTS[0])
            vgs1 = sides[0]["vgs"] * (1 - share) + sides[1]["vgs"] * share
            tail_node = np.clip(vcm - vgs1, TAIL_LEVELS[0], TAIL_LEVELS[-1])
        self.tail_node = tail_node
        tail_cgg = np.interp(tail_node, TAIL_LEVELS, [point["cgg"] for point in tail_points])
        self.bias_gate_f = (diode["cgg"] + c.tail * tail_cgg + c.out * out_finger["cgg"])

        # first stage; the drain voltages of the pair and of M4 are estimates,
        # because the table is read at a fixed VDS
        load = devices.at(corner, "pmos", c.l_load, i_half / c.n_load, None)
        pair = {name: sides[0][name] * (1 - share) + sides[1][name] * share for name in sides[0]}
        # M4 sits at the VSD of the diode M3 and M2 between x1 and the tail
        # node, where the output conductance of this kit moves a lot
        mirror_points = [devices.at(corner, "pmos", c.l_load, i_half / c.n_load, level) for level in DRAIN_LEVELS]
        mirror_out = {name: interpolate(load["vgs"], DRAIN_LEVELS, [point[name] for point in mirror_points])
                      for name in ("gds", "cdd")}
        pair_points = [devices.at(corner, "nmos", c.l_pair, i_half / c.n_pair, level, PAIR_VSB_POINTS[0])
                       for level in DRAIN_LEVELS]
        pair_drain = vdd - load["vgs"] - tail_node
        pair["gds"] = interpolate(pair_drain, DRAIN_LEVELS, [point["gds"] for point in pair_points])
        self.vsg3 = load["vgs"]
        self.gm1 = c.n_pair * pair["gm"]
        self.gm_id1 = pair["gm"] / pair["id"]
        self.gm3 = c.n_load * load["gm"]
        self.g_mirror = c.n_load * (load["gm"] + load["gds"]) + c.n_pair * pair["gds"]
        self.g1 = c.n_pair * pair["gds"] + c.n_load * mirror_out["gds"]
        self.c_mirror = c.n_load * (2 * load["cgg"] + load["cdd"]) + c.n_pair * pair["cdd"]
        self.c_in = 0.5 * c.n_pair * pair["cgg"]

        # tail node: the pair's sources, with the gate of M2 on an AC ground,
        # and the drain of M5
        tail_cdd = np.interp(tail_node, TAIL_LEVELS, [point["cdd"] for point in tail_points])
        tail_gds = np.interp(tail_node, TAIL_LEVELS, [point["gds"] for point in tail_points])
        self.gmb1 = c.n_pair * pair["gmb"]
        self.c_tail = c.n_pair * (2 * pair["cdd"] + pair["cgg"]) + c.tail * tail_cdd
        self.g_tail = c.tail * tail_gds

        # second stage, M6 at the current density of M4
        n6 = c.n_second
        second = devices.at(corner, "pmos", c.l_second, self.i_out / n6, vdd - vcm)
        self.vsg6 = second["vgs"]
        self.gm6 = n6 * second["gm"]
        self.g2 = n6 * second["gds"] + c.out * out_finger["gds"]
        self.c1 = c.n_pair * pair["cdd"] + c.n_load * mirror_out["cdd"] + n6 * second["cgg"]
        self.c_out = n6 * second["cdd"] + c.out * out_finger["cdd"]
        self.cc = c.cc_pf * 1e-12 * cap_scale
        self.load = load_pf * 1e-12

        # noise densities of the input pair and load at the operating point
        self.flicker = 2 * (c.n_pair * pair["sfl"] + c.n_load * load["sfl"]) / self.gm1 ** 2
        self.white = 2 * (c.n_pair * pair["sid"] + c.n_load * load["sid"]) / self.gm1 ** 2

        self.pair_area = c.n_pair * c.l_pair
        self.load_area = c.n_load * c.l_load
        self.gm_id3 = load["gm"] / load["id"]
        self.devices, self.table_pmos = devices, devices.tables[corner, "pmos"]

    @property
    def idd(self):
        return self.i_tail + self.i_out

    def idd_off(self):
        """VDD current in power-down: the tail over MN3, M6 under MP4, and the inverter."""
        c, vdd = self.candidate, self.vdd
        nmos, pmos = self.devices.tables[self.corner, "nmos"], self.devices.tables[self.corner, "pmos"]
        kelvin = self.temp + KELVIN
        tail = stack_leak(nmos, c.l_mirror, c.tail, SWITCHES["MN3"], vdd, kelvin)
        second = stack_leak(pmos, c.l_second, c.n_second, SWITCHES["MP4"], vdd, kelvin)
        try:
            inverter = SWITCHES["MIN"]["w"] * nmos.at(SWITCHES["MIN"]["l"], 0.0, vdd, 0.0)["id"]
        except lut.LutError as error:
            raise SizeError(str(error)) from None
        return float(tail + second + inverter)

    @property
    def gain_db(self):
        return 20 * np.log10(self.gm1 / self.g1 * self.gm6 / self.g2)

    def pair_currents(self, s):
        """Drain currents of M1 and M2 for a unit signal on INN, INP held.

        The tail node follows half the signal at low frequency. Its
        capacitance shunts it higher up, and then M1 alone carries the signal
        through the slower mirror.
        """
        source = self.gm1 + self.gmb1
        tail = self.gm1 / (2 * source + self.g_tail + s * self.c_tail)
        return self.gm1 - source * tail, -source * tail

    def open_loop(self, frequencies, load):
        """Op-amp gain -v(out)/v(inn) with a grounded load, M2 and the mirror both driving x1."""
        s = 2j * np.pi * np.asarray(frequencies)
        near, far = self.pair_currents(s)
        drive = self.gm3 * near / (self.g_mirror + s * self.c_mirror) - far
        c2 = load + self.c_out
        denominator = (self.g1 * self.g2 + s * (self.g1 * (c2 + self.cc) + self.g2 * (self.c1 + self.cc)
                                               + self.gm6 * self.cc)
                       + s ** 2 * (self.c1 * c2 + self.cc * (self.c1 + c2)))
        return drive * (self.gm6 - s * self.cc) / denominator

    def crossing(self, loop):
        """Unity crossing and phase margin of a loop gain over FREQUENCIES."""
        magnitude = np.abs(loop)
        below = np.nonzero(magnitude < 1)[0]
        if len(below) == 0 or below[0] == 0:
            return float("nan"), float("nan")
        k = below[0]
        x0, x1 = np.log(FREQUENCIES[k - 1]), np.log(FREQUENCIES[k])
        y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
        frequency = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
        phase = np.unwrap(np.angle(loop))
        angle = np.interp(math.log(frequency), np.log(FREQUENCIES), phase)
        return frequency, 180 + math.degrees(angle)

    def unity(self):
        """Crossing and margin at beta = 1 (reset) with the full load."""
        return self.crossing(self.open_loop(FREQUENCIES, self.load))

    def transfer(self, beta, integrating_pf):
        """Charge-transfer loop as the ota testbench breaks it: crossing, margin, beta seen.

        The testbench opens the loop with a voltage source between OUT and
        the feedback capacitor, so the network is driven by the source and
        the op-amp's output impedance shows in the loop it reads. The four
        nodes d1, x1, OUT and INN are solved with that source in place.
        """
        cf = integrating_pf * 1e-12
        cs = cf * (1 - beta) / beta
        seen = cf / (cf + cs + self.c_in)
        s = 2j * np.pi * FREQUENCIES
        near, far = self.pair_currents(s)
        zero = np.zeros_like(s)
        matrix = np.stack([
            np.stack([self.g_mirror + s * self.c_mirror, zero, zero, near + zero], axis=-1),
            np.stack([self.gm3 + zero, self.g1 + s * (self.c1 + self.cc), -s * self.cc, far + zero], axis=-1),
            np.stack([zero, self.gm6 - s * self.cc, self.g2 + s * (self.load + self.c_out + self.cc + cf), -s * cf],
                     axis=-1),
            np.stack([zero, zero, -s * cf, s * (cf + cs + self.c_in)], axis=-1),
        ], axis=-2)
        source = np.stack([zero, zero, s * cf, -s * cf], axis=-1)
        output = np.linalg.solve(matrix, source[..., None])[..., 2, 0]
        loop = -output / (output - 1)
        frequency, margin = self.crossing(loop)
        return frequency, margin, seen

    def settle(self, beta, integrating_pf, half_period):
        """Last exit from the 0.1 % band of a step in charge-transfer feedback, linear."""
        cf = integrating_pf * 1e-12
        cs = cf * (1 - beta) / beta
        seen = cf / (cf + cs + self.c_in)
        load = self.load
        c = self

        # states: d1, x1, out, inn; C dv/dt + G v = 0 after a charge step on inn
        caps = np.array([
            [c.c_mirror, 0, 0, 0],
            [0, c.c1 + c.cc, -c.cc, 0],
            [0, -c.cc, load + c.c_out + c.cc + cf, -cf],
            [0, 0, -cf, cf + cs + c.c_in],
        ])
        gm_half = 0.5 * c.gm1
        conductance = np.array([
            [c.g_mirror, 0, 0, gm_half],
            [c.gm3, c.g1, 0, -gm_half],
            [0, c.gm6, c.g2, 0],
            [0, 0, 0, 1e-15],
        ])
        system = -np.linalg.solve(caps, conductance)
        start = np.linalg.solve(caps, np.array([0.0, 0.0, 0.0, 1.0]))
        final = STEP_V
        values, vectors = np.linalg.eig(system)
        weights = np.linalg.solve(vectors, start)
        time = np.linspace(0, half_period, 20001)
        response = np.real((vectors[2][:, None] * weights[:, None] * np.exp(values[:, None] * time)).sum(axis=0))

        # scale the linear step to the bench's output step
        settled = response[-1]
        if not abs(settled) > 0:
            return half_period
        output = response / settled * final
        outside = np.nonzero(np.abs(output - final) > SETTLE_BAND * final)[0]
        if outside[-1] == len(time) - 1:
            return half_period

        # The weak-inversion pair carries I_tail tanh(v / 2 n UT), so the step
        # of a one-pole loop with crossing wc ends later by
        # ln(sinh(x0) / x0) / wc, x0 the step at the input over 2 n UT.
        crossing, _, _ = self.transfer(beta, integrating_pf)
        start = seen * STEP_V * self.gm_id1 / 2
        late = math.log(math.sinh(start) / start) / (2 * math.pi * crossing)
        return min(time[outside[-1] + 1] + late, half_period)

    def wake(self):
        """EN to the output within 10 mV of VCM, in reset, from the power-down state."""
        bias = self.bias_gate_f * self.vgs8 / self.ibias
        fall = (self.c1 + self.cc) * self.vsg6 / self.i_tail
        slew = self.cc * self.vcm / self.i_tail
        frequency, _ = self.unity()
        linear = math.log(max(2 / self.gm_id1, WAKE_BAND_V) / WAKE_BAND_V) / (2 * math.pi * frequency)
        return bias + fall + slew + linear

    def gain_at(self, level):
        """Open-loop gain in dB with the output at a level, the first stage at VCM."""
        c = self.candidate
        table = self.devices.tables[self.corner, "nmos"]
        second = self.devices.at(self.corner, "pmos", c.l_second, self.i_out / c.n_second, self.vdd - level)
        try:
            sink = table.at(c.l_mirror, self.vgs8, level, 0.0)
        except lut.LutError as error:
            raise SizeError(str(error)) from None
        gain = self.gm1 / self.g1 * c.n_second * second["gm"] / (c.n_second * second["gds"] + c.out * sink["gds"])
        return 20 * np.log10(gain)

    def swing(self, floor=SWING_FLOOR):
        """Smaller excursion from VCM over which the gain stays above the floor."""
        edges = []
        for sense in (1, -1):
            reach = 0.0
            for step in np.arange(0.01, min(self.vcm, self.vdd - self.vcm) - 0.01, 0.01):
                if not self.gain_at(self.vcm + sense * step) >= floor:
                    break
                reach = step
            edges.append(reach)
        return min(edges)

    def input_noise(self, band):
        """Flicker and white parts of the input-referred noise over the band."""
        low, high = band
        return np.sqrt(self.flicker * math.log(high / low)), np.sqrt(self.white * (high - low))

    def offset_sigma(self):
        c = self.candidate
        pair = c.n_pair * c.l_pair
        load = c.n_load * c.l_load
        ratio = self.gm3 / self.gm1
        variance = (2 * VT_MISMATCH["nmos"] ** 2 / pair + 2 * ratio ** 2 * VT_MISMATCH["pmos"] ** 2 / load
                    + 2 * (1 / self.gm_id1) ** 2 * (UO_MISMATCH["nmos"] ** 2 / pair + UO_MISMATCH["pmos"] ** 2 / load))
        return np.sqrt(variance)


def folded_uv(beta, cc_pf, temp_c, band, fclk_hz):
    """Sampled white noise of the op-amp folded into the band, at its input."""
    kt = BOLTZMANN * (temp_c + KELVIN)
    per_sample = 4 * kt / (3 * beta * cc_pf * 1e-12)
    share = 2 * (band[1] - band[0]) / fclk_hz
    return np.sqrt(per_sample * share) * beta * 1e6


# ---------------------------------------------------------------------------
# finite-gain error of the filter
# ---------------------------------------------------------------------------

def finite_gain_shift(record, gains_db):
    """f3db shift (%) and largest tone shift (dB) for op-amp gains by name.

    An integrator whose summing node takes switched capacitors of k times its
    integrating capacitor has its pole at 1 - k / A in place of z = 1. With
    both poles of a section moved, a2 falls and a1 rises by (k1 + k2) / A,
    which is d(1/Q) = (k1 + k2) / (A w0 T) and leaves the DC gain alone.
    """
    amps = opamps(record)
    fclk = record["filter"]["fclk_hz"]
    grid = np.linspace(1.0, 3 * record["filter"]["f3db_hz"], 6001)
    nominal = np.ones(len(grid), dtype=complex)
    lossy = np.ones(len(grid), dtype=complex)
    for section in record["sections"]:
        index = section["index"]
        b, a = polynomials(section["coefficients"])
        names = [name for name, opamp in amps.items()
                 if opamp.output in (f"s{index}_v1", f"s{index}_v2")
                 or (opamp.output == "VOUT" and index == len(record["sections"]))]
        loss = sum(amps[name].switched_ratio / 10 ** (gains_db[name] / 20) for name in names)
        shifted = np.array(a, dtype=float) / a[0]
        shifted[1] += loss
        shifted[2] -= loss
        nominal *= evaluate(b, grid, fclk) / evaluate(a, grid, fclk)
        lossy *= evaluate(b / a[0], grid, fclk) / evaluate(shifted, grid, fclk)

    def edge(response):
        level = 20 * np.log10(np.abs(response) / abs(response[0]))
        k = np.nonzero(level < -3.0103)[0][0]
        return np.interp(-3.0103, [level[k], level[k - 1]], [grid[k], grid[k - 1]])

    f3db = edge(nominal)
    shift_pct = (edge(lossy) - f3db) / f3db * 100
    tones = [abs(20 * math.log10(abs(np.interp(tone, grid, np.abs(lossy)) / np.interp(tone, grid, np.abs(nominal)))))
             for tone in GAIN_TONES]
    return shift_pct, max(tones)


# ---------------------------------------------------------------------------
# groups
# ---------------------------------------------------------------------------

@dataclass
class Group:
    name: str
    members: list
    load_pf: float
    load_opamp: str
    beta_min: float
    beta_opamp: str
    integrating_pf: float


def group_of(name, members, amps):
    loaded = max(members, key=lambda member: amps[member].load_pf)
    weakest = min(members, key=lambda member: amps[member].beta_min)
    return Group(name, list(members), amps[loaded].load_pf, loaded, amps[weakest].beta_min, weakest,
                 amps[weakest].integrating_pf)


def groupings(amps, groups_max):
    """Splits of the op-amps ordered by load: the most loaded one forms group b, or all form one group.

    A split with more op-amps in group b is not tried, because each of them
    would carry the largest load, and the split of four and two was refused
    at every allowance (doc/miller_ota.md, section 4).
    """
    order = sorted(amps, key=lambda name: amps[name].load_pf)
    if groups_max > 1:
        for count in range(1, min(SPLIT_MAX, len(order) - 1) + 1):
            yield [order[:-count], order[-count:]]
    yield [order]


# ---------------------------------------------------------------------------
# figures of one candidate
# ---------------------------------------------------------------------------

class Context:
    """Everything a group's figures need besides the candidate."""

    def __init__(self, devices, spec, corner_table, record, amps, group, budget_uv, vcm):
        self.devices, self.spec, self.corners = devices, spec, corner_table
        self.record, self.amps, self.group = record, amps, group
        self.budget_uv = budget_uv
        self.vcm = vcm
        self.fclk = record["filter"]["fclk_hz"]
        self.band = tuple(record["noise"]["band_hz"])
        self.margin = spec["margin_pct"] / 100

    def model(self, corner, bias, candidate):
        entry = self.corners[corner]
        ibias = self.spec["ibias_na"][bias] * 1e-9
        return Model(self.devices, corner, entry["vdd"], self.vcm, entry["temp"], candidate, ibias,
                     self.group.load_pf, CAP_SCALE[entry.get("cap", "typ")])

    def member_noise(self, candidate, parts, temp_c):
        """Each member's noise at the filter input, and its folded share at its own input.

        The flicker part goes through the member's flicker noise gain and the
        white and folded parts through its white noise gain.
        """
        flicker, white = parts
        result = {}
        for name in self.group.members:
            opamp = self.amps[name]
            folded = folded_uv(opamp.beta_max, candidate.cc_pf, temp_c, self.band, self.fclk)
            total = np.sqrt((flicker * opamp.flicker_gain) ** 2
                            + (white ** 2 + folded ** 2) * opamp.white_gain ** 2)
            result[name] = (total, folded)
        return result


def figures(context, candidate):
    """Predicted figures over the corners, each at the bias end that bounds it."""
    g = context.group
    half = 0.5 / context.fclk
    worst = {}

    def keep(key, value, corner, larger_is_worse):
        if key not in worst or (value > worst[key][0] if larger_is_worse else value < worst[key][0]):
            worst[key] = (value, corner)

    for corner in context.corners:
        nominal = context.model(corner, "nominal", candidate)
        low = context.model(corner, "low", candidate)
        high = context.model(corner, "high", candidate)

        keep("gain_db", nominal.gain_db, corner, False)
        crossing, _, seen = low.transfer(g.beta_min, g.integrating_pf)
        keep("gbw_khz", crossing / g.beta_min / 1e3, corner, False)
        keep("pm_deg", high.unity()[1], corner, False)
        keep("settle_us", low.settle(g.beta_min, g.integrating_pf, half) * 1e6, corner, True)
        keep("wake_us", low.wake() * 1e6, corner, True)
        keep("swing_mv", nominal.swing() * 1e3, corner, False)
        keep("idd_ua_high", high.idd * 1e6, corner, True)
        keep("idd_off_na", nominal.idd_off() * 1e9, corner, True)
        ratio = float(nominal.idd / nominal.ibias)
        keep("idd_ratio_low", ratio, corner, False)
        keep("idd_ratio_high", ratio, corner, True)
        parts = [part * 1e6 for part in nominal.input_noise(context.band)]
        input_uv = math.hypot(*parts)
        members = context.member_noise(candidate, parts, context.corners[corner]["temp"])
        keep("noise_uv", float(np.sqrt(sum(total ** 2 for total, _ in members.values()))), corner, True)
        keep("noise_in_uv", input_uv, corner, True)

    typical = context.model("tt", "nominal", candidate)
    result = {key: float(value) for key, (value, _) in worst.items()}
    result["corners"] = {key: corner for key, (_, corner) in worst.items()}
    result["idd_ua"] = float(typical.idd * 1e6)
    result["idd_ratio"] = float(typical.idd / (context.spec["ibias_na"]["nominal"] * 1e-9))
    result["offset_sigma_mv"] = float(typical.offset_sigma() * 1e3)
    members = context.member_noise(candidate, [part * 1e6 for part in typical.input_noise(context.band)],
                                   context.corners["tt"]["temp"])
    result["members"] = {name: {"beta": context.amps[name].beta_max,
                                "white_gain": context.amps[name].white_gain,
                                "flicker_gain": context.amps[name].flicker_gain,
                                "folded_uv": folded} for name, (_, folded) in members.items()}
    result["folded_uv"] = max(folded * context.amps[name].white_gain for name, (_, folded) in members.items())
    return result


def point(context, candidate, corner, bias):
    """Predicted figures at one corner and bias end, as the ota testbench prints them."""
    g = context.group
    model = context.model(corner, bias, candidate)
    crossing, _, _ = model.transfer(g.beta_min, g.integrating_pf)
    flicker, white = model.input_noise(context.band)
    return {
        "gain_db":     float(model.gain_db),
        "gbw_khz":     crossing / g.beta_min / 1e3,
        "pm_deg":      model.unity()[1],
        "settle_us":   model.settle(g.beta_min, g.integrating_pf, 0.5 / context.fclk) * 1e6,
        "wake_us":     model.wake() * 1e6,
        "swing_mv":    model.swing() * 1e3,
        "idd_ua":      float(model.idd) * 1e6,
        "idd_off_na":  model.idd_off() * 1e9,
        "noise_in_uv": float(math.hypot(flicker, white)) * 1e6,
    }


def required_gain_db(context):
    """Least gain that keeps the finite-gain f3db shift inside its share, and the floor."""
    names = list(context.amps)
    gain = context.spec["gain_db_min"]
    while gain < 120:
        shift, _ = finite_gain_shift(context.record, {name: gain for name in names})
        if abs(shift) <= context.spec["f3db_shift_pct_max"]:
            return gain
        gain += 1.0
    raise SizeError("gain: no gain up to 120 dB keeps the f3db shift inside its share")


def misses(context, result):
    """Targets that a candidate's figures miss, with margin, as (name, figure, limit)."""
    spec, m = context.spec, context.margin
    checks = [
        ("gain_db",         result["gain_db"],         ">=", context.gain_db + 20 * math.log10(1 + m)
                                                             + spec["gain_model_db"]),
        ("gbw_khz",         result["gbw_khz"],         ">=", spec["gbw_khz_min"] * (1 + spec["gbw_margin_pct"] / 100)),
        ("pm_deg",          result["pm_deg"],          ">=", spec["pm_deg_min"] + spec["pm_layout_deg"]
                                                             + spec["pm_model_deg"]),
        ("settle_us",       result["settle_us"],       "<=", spec["settle_us_max"] / (1 + m) - spec["settle_layout_us"]),
        ("wake_us",         result["wake_us"],         "<=", spec["wake_us_max"] / (1 + m) - spec["wake_layout_us"]),
        ("swing_mv",        result["swing_mv"],        ">=", spec["swing_mv_min"] * (1 + m)),
        ("idd_ua_high",     result["idd_ua_high"],     "<=", spec["idd_ua_max"] / (1 + spec["idd_margin_pct"] / 100)),
        ("idd_off_na",      result["idd_off_na"],      "<=", spec["idd_off_na_max"] / (1 + m)),
        ("noise_uv",        result["noise_uv"],        "<=", context.budget_uv / (1 + m)),
        ("offset_sigma_mv", result["offset_sigma_mv"], "<=", spec["offset_sigma_mv_max"] / (1 + m)),
    ]
    # written so that a figure that is not a number misses
    return [(name, value, limit) for name, value, sense, limit in checks
            if not (value >= limit if sense == ">=" else value <= limit)]


# ---------------------------------------------------------------------------
# search
# ---------------------------------------------------------------------------

def second_count(context, candidate):
    """Finger count of M6 that puts its VSG at that of M3 at tt, against systematic offset."""
    typical = context.model("tt", "nominal", candidate)
    curve = context.devices.curve("tt", "pmos", candidate.l_second, context.corners["tt"]["vdd"] - context.vcm)
    finger = np.exp(np.interp(typical.vsg3, curve["vgs"], np.log(curve["id"])))
    return np.maximum(1, np.round(typical.i_out / finger)).astype(int)


def length_choices(lengths, low, high, stride):
    return tuple(value for value in lengths if low - 1e-9 <= value <= high + 1e-9)[::stride]


def screen(context):
    """Candidates ordered by typical current, from the first-order figures.

    For each geometry the tail takes the least finger count that meets GBW at
    the low bias end, and the output stage the least that meets phase margin
    (two poles, the right-half-plane zero and the mirror doublet), current and
    wake. The survivors are worked out in full in that order.
    """
    spec, g, m = context.spec, context.group, context.margin
    lengths = context.devices.lengths()
    found = []
    tally = context.screen_misses = {}
    context.screen_error = "no geometry was tried"

    def count(name, passing):
        failed, tried = tally.get(name, (0, 0))
        tally[name] = (failed + int(np.size(passing) - np.count_nonzero(passing)), tried + int(np.size(passing)))
        return passing
    tails = np.arange(1, TAIL_MAX + 1)
    outs = np.arange(1, OUT_MAX + 1)
    sides = np.array(CC_SIDES_UM, dtype=float)

    for l_pair, l_load, l_mirror in itertools.product(
            length_choices(lengths, 0.5, 8.0, 2), length_choices(lengths, 0.5, 8.0, 2),
            length_choices(lengths, 1.0, 8.0, 2)):
        side, n_pair, n_load, tail = np.meshgrid(sides, PAIR_FINGERS, LOAD_FINGERS, tails, indexing="ij")
        first = Candidate(side, l_pair, n_pair, l_load, n_load, l_mirror, tail, tail, l_load, 2 * n_load)
        try:
            ok = np.ones(side.shape, dtype=bool)
            for corner in context.corners:
                low = context.model(corner, "low", first)
                gbw = low.gm1 / (2 * math.pi * low.cc) * (g.integrating_pf * 1e-12 / (
                    g.integrating_pf * 1e-12 / g.beta_min + low.c_in)) / g.beta_min
                ok &= count("gbw", gbw >= spec["gbw_khz_min"] * 1e3 * (1 + spec["gbw_margin_pct"] / 100) * SCREEN_GBW)
                ok &= count("wake", low.cc * (context.vcm + 0.5) / low.i_tail
                            <= (spec["wake_us_max"] / (1 + m) - spec["wake_layout_us"]) * 1e-6)
            noise = np.zeros(side.shape)
            for corner in context.corners:
                nominal = context.model(corner, "nominal", first)
                parts = [part * 1e6 for part in nominal.input_noise(context.band)]
                power = sum(total ** 2 for total, _ in
                            context.member_noise(first, parts, context.corners[corner]["temp"]).values())
                noise = np.maximum(noise, np.sqrt(power))
            typical = context.model("tt", "nominal", first)
            ok &= count("noise", noise <= context.budget_uv / (1 + m))
            ok &= count("offset", typical.offset_sigma() * 1e3 <= spec["offset_sigma_mv_max"] / (1 + m))
        except SizeError as error:
            context.screen_error = str(error)
            continue

        # least tail of each geometry
        ok_any = ok.any(axis=3)
        least = np.argmax(ok, axis=3)
        index = np.nonzero(ok_any)
        if len(index[0]) == 0:
            continue
        chosen_tail = tails[least[index]]
        for l_second in length_choices(lengths, 0.18, min(l_load, SECOND_L_MAX), 2):
            geometry = Candidate(sides[index[0]][:, None], l_pair, np.array(PAIR_FINGERS)[index[1]][:, None],
                                 l_load, np.array(LOAD_FINGERS)[index[2]][:, None], l_mirror,
                                 chosen_tail[:, None], outs[None, :], l_second,
                                 2 * np.array(LOAD_FINGERS)[index[2]][:, None])
            try:
                geometry.n_second = second_count(context, geometry)
                second_ok = np.ones((len(chosen_tail), len(outs)), dtype=bool)
                for corner in context.corners:
                    high = context.model(corner, "high", geometry)
                    unity = high.gm1 / high.cc
                    c2 = high.load + high.c_out
                    p2 = high.gm6 * high.cc / (high.c1 * c2 + high.cc * (high.c1 + c2))
                    zero = high.gm6 / high.cc
                    mirror = high.g_mirror / high.c_mirror
                    margin = 90 - np.degrees(np.arctan(unity / p2) + np.arctan(unity / zero)
                                             + np.arctan(unity / mirror) - np.arctan(unity / (2 * mirror)))
                    second_ok &= count("pm", margin >= spec["pm_deg_min"] + spec["pm_layout_deg"] + spec["pm_model_deg"]
                                       - SCREEN_PM_SLACK)
                    second_ok &= count("idd", high.idd <= spec["idd_ua_max"] * 1e-6 / (1 + spec["idd_margin_pct"] / 100))
                    low = context.model(corner, "low", geometry)
                    wake = (low.bias_gate_f * low.vgs8 / low.ibias + (low.c1 + low.cc) * low.vsg6 / low.i_tail
                            + low.cc * context.vcm / low.i_tail)
                    second_ok &= count("wake", wake <= (spec["wake_us_max"] / (1 + m) - spec["wake_layout_us"]) * 1e-6)
                    nominal = context.model(corner, "nominal", geometry)
                    second_ok &= count("gain", nominal.gain_db >= context.gain_db + 20 * math.log10(1 + m)
                                       + spec["gain_model_db"])
                    reach = spec["swing_mv_min"] * (1 + m) * 1e-3
                    for level in (context.vcm - reach, context.vcm + reach):
                        second_ok &= count("swing", nominal.gain_at(level) >= SWING_FLOOR)

                typical = context.model("tt", "nominal", geometry)
            except SizeError as error:
                context.screen_error = str(error)
                continue
            for row in np.nonzero(second_ok.any(axis=1))[0]:
                first_out = int(np.argmax(second_ok[row]))
                for out in outs[first_out:first_out + 3]:
                    candidate = Candidate(float(geometry.cc_side[row, 0]), l_pair, int(geometry.n_pair[row, 0]),
                                          l_load, int(geometry.n_load[row, 0]), l_mirror, int(chosen_tail[row]),
                                          int(out), l_second, int(geometry.n_second[row, out - 1]))
                    current = float(typical.idd[row, out - 1])
                    area = (candidate.cc_side ** 2 + 2 * candidate.n_pair * l_pair
                            + 2 * candidate.n_load * l_load + candidate.n_second * l_second)
                    found.append((current, area, candidate))
    found.sort(key=lambda entry: (entry[0], entry[1]))
    return found


def binding(context, candidate):
    """Targets that fail when the tail or the output stage loses one finger."""
    names = []
    for field in ("tail", "out"):
        smaller = Candidate(**{**candidate.__dict__, field: getattr(candidate, field) - 1})
        if getattr(smaller, field) < 1:
            names.append(f"{field} at one finger")
            continue
        try:
            smaller.n_second = int(second_count(context, smaller))
            failed = [name for name, _, _ in misses(context, figures(context, smaller))]
        except (SizeError, np.linalg.LinAlgError, ValueError) as error:
            failed = [f"table range ({error})"]
        names.append(f"{field} - 1 misses {', '.join(failed) or 'nothing'}")
    return "; ".join(names)


def work_out(context, candidate):
    """Full figures and misses of a candidate, or None off the tables."""
    try:
        result = figures(context, candidate)
    except (SizeError, np.linalg.LinAlgError, ValueError):
        return None
    return result, misses(context, result)


def trim(context, candidate, result):
    """Take output-stage fingers off while every target still holds in full."""
    while candidate.out > 1:
        smaller = Candidate(**{**candidate.__dict__, "out": candidate.out - 1})
        try:
            smaller.n_second = int(second_count(context, smaller))
        except SizeError:
            break
        outcome = work_out(context, smaller)
        if outcome is None or outcome[1]:
            break
        candidate, result = smaller, outcome[0]
    return candidate, result


def size_group(context, tries=TRIES, keep=KEEP):
    """Least-current candidate that meets every target in full, with its figures.

    The screen's candidates are worked out in full in its order of current.
    The first few that pass lose output-stage fingers while they still pass,
    because the screen's phase margin is a first-order estimate, and the one
    of least current at tt is kept.
    """
    context.gain_db = required_gain_db(context)
    found = screen(context)
    if not found:
        tally = context.screen_misses
        bias = context.spec["ibias_na"]
        if not tally:
            raise SizeError(f"group {context.group.name}: no size is on the tables ({context.screen_error})")

        # the checks that no size passes, or else the one missed most often
        never = [name for name, (failed, tried) in tally.items() if tried and failed == tried]
        named = never or [max(tally, key=lambda name: tally[name][0])]
        raise SizeError(f"group {context.group.name}: no size meets "
                        f"{' or '.join(TARGET_DEVICES[name] for name in named)} to first order, "
                        f"with IBIAS {bias['low']:g} to {bias['high']:g} nA")
    tally = {}
    passed = []
    for _, _, candidate in found[:tries]:
        outcome = work_out(context, candidate)
        if outcome is None:
            tally["table range"] = tally.get("table range", 0) + 1
            continue
        result, failed = outcome
        if not failed:
            passed.append(trim(context, candidate, result))
            if len(passed) == keep:
                break
        for name, value, limit in failed:
            tally[name] = tally.get(name, 0) + 1
    if not passed:
        worst = max(tally, key=tally.get) if tally else "table range"
        raise SizeError(f"group {context.group.name}: none of the {min(len(found), tries)} least-current "
                        f"candidates meets every target in full; {worst} is missed most often")
    return min(passed, key=lambda entry: (entry[1]["idd_ua"], entry[1]["idd_ua_high"]))


def size_with_allowances(context):
    """Size a group with its allowances, given up in steps where no size meets them.

    Returns (context, candidate, result) or the SizeError of the last step.
    """
    full = dict(context.spec)
    for share in ALLOWANCE_STEPS:
        context.spec = {**full, **{key: full[key] * share for key in ALLOWANCES}}
        context.margin = context.spec["margin_pct"] / 100
        context.allowance = share
        try:
            return (context, *size_group(context))
        except SizeError as error:
            refused = error
    return refused


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

def group_entry(context, candidate, result, finger):
    g = context.group
    predicted = {key: round(result[key], 6) for key in (
        "gain_db", "gbw_khz", "pm_deg", "settle_us", "wake_us", "swing_mv", "idd_ua", "idd_ua_high", "idd_off_na",
        "idd_ratio_low", "idd_ratio_high",
        "idd_ratio", "noise_uv", "folded_uv", "offset_sigma_mv")}
    predicted["noise_in_uv"] = round(result["noise_in_uv"], 6)
    return {
        "name": g.name,
        "cell": f"miller_ota_{g.name}",
        "members": g.members,
        "load_pf": g.load_pf,
        "load_opamp": g.load_opamp,
        "beta_min": g.beta_min,
        "beta_opamp": g.beta_opamp,
        "integrating_pf": g.integrating_pf,
        "cc": {"w": candidate.cc_side, "l": candidate.cc_side, "pf": round(candidate.cc_pf, 6)},
        "devices": devices_of(candidate, finger),
        "mirror": {"tail": candidate.tail, "out": candidate.out},
        "noise": {"budget_uv": round(context.budget_uv, 4), "members": result["members"]},
        "predicted": predicted,
        "corners": result["corners"],
        "gain_required_db": context.gain_db,
        "allowance": context.allowance,
        "binding": binding(context, candidate),
    }


def size(design_path, synth_path=None, limits_path="signoff/ecg_lpf.limits.toml", lut_folder=None):
    """Sized op-amp groups of a design, as the sized.json record."""
    design = design_file.load(design_path)
    spec = targets(design)
    name = design["filter"]["name"]
    synth_path = Path(synth_path or f"build/{name}/synth.json")
    try:
        record = json.loads(synth_path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{synth_path}: no synthesis record (run 'erisc synth' first)") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{synth_path}: not a readable synthesis record ({error})") from None
    amps = opamps(record)
    corner_table = corners(limits_path)
    folder = lut_folder or spec["lut"]
    try:
        devices = Devices(folder, corner_table)
    except lut.LutError as error:
        raise SizeError(f"tables: {error} (run 'erisc lut' first)") from None
    if any(abs(devices.tables[key].finger_w_um - spec["finger_w_um"]) > 1e-9 for key in devices.tables):
        raise SizeError(f"{folder}: tables are not swept at the {spec['finger_w_um']:g} um finger of the design file")

    # A group that holds the most loaded op-amp costs each member at least
    # what that op-amp costs alone, so a split whose loaded group already
    # costs more than the best split found is not sized.
    sized = {}
    tried = []
    loaded = max(amps, key=lambda opamp: amps[opamp].load_pf)
    for split in groupings(amps, spec["groups_max"]):
        alone = sized.get((loaded,))
        best = min((entry["idd_ua"] for entry in tried if entry["idd_ua"] is not None), default=None)
        if alone is not None and not isinstance(alone, SizeError) and best is not None and len(split[-1]) > 1:
            floor = alone[2]["idd_ua"] * len(split[-1])
            if floor >= best:
                tried.append({"groups": [list(members) for members in split], "idd_ua": None,
                              "skipped": f"its loaded group costs at least {floor:.3f} uA, and "
                                         f"{best:.3f} uA is found"})
                continue
        total = 0.0
        entries = []
        for index, members in enumerate(split):
            key = tuple(sorted(members))
            if key not in sized:
                group = group_of("ab"[index] if len(split) > 1 else "a", members, amps)
                context = Context(devices, spec, corner_table, record, amps, group,
                                  noise_budget_uv(record, len(members)),
                                  design["filter"]["vcm"])
                sized[key] = size_with_allowances(context)
            outcome = sized[key]
            if isinstance(outcome, SizeError):
                total = None
                break
            context, candidate, result = outcome
            total += result["idd_ua"] * len(members)
            entries.append(outcome)
        tried.append({"groups": [list(members) for members in split],
                      "idd_ua": None if total is None else round(total, 4)})
        if total is None:
            tried[-1]["refused"] = str(outcome)
        if total is not None:
            tried[-1]["_entries"] = entries
    usable = [entry for entry in tried if entry["idd_ua"] is not None]
    if not usable:
        errors = {str(outcome) for outcome in sized.values() if isinstance(outcome, SizeError)}
        raise SizeError("; ".join(sorted(errors)))
    best = min(usable, key=lambda entry: entry["idd_ua"])

    groups = []
    for index, (context, candidate, result) in enumerate(best["_entries"]):
        context.group.name = "ab"[index]
        groups.append(group_entry(context, candidate, result, spec["finger_w_um"]))
    for entry in tried:
        entry.pop("_entries", None)
    return {
        "generator": "erisc size",
        "design_file": Path(design_path).as_posix(),
        "synth_file": synth_path.as_posix(),
        "lut": Path(folder).as_posix(),
        "finger_w_um": spec["finger_w_um"],
        "ibias_na": spec["ibias_na"],
        "groupings": tried,
        "groups": groups,
        "opamps": {member: group["name"] for group in groups for member in group["members"]},
    }


def write(design_path, out=None, synth_path=None, limits_path="signoff/ecg_lpf.limits.toml", lut_folder=None):
    record = size(design_path, synth_path, limits_path, lut_folder)
    name = design_file.load(design_path)["filter"]["name"]
    path = Path(out or f"build/{name}") / "sized.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
