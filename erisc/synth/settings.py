# ---------------------------------------------------------------------------
# settings.py  synthesis settings and unit capacitor figures
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from erisc.design import positive
from erisc.synth.prototype import FORMS, SynthError, check_spec

# ---------------------------------------------------------------------------
# design input
# ---------------------------------------------------------------------------

SYNTH_KEYS = {
    "damping_e_above_q": float,
    "numerator": str,
    "spread_limit": float,
    "unit_w_um": float,
    "unit_l_um": float,
    "tnode_switch_ff": float,
    "tnode_route_um": float,
    "smallest_units_step": float,
    "smallest_units_max": float,
    "f0_tolerance_pct": float,
    "q_tolerance_pct": float,
    "gain_tolerance_pct": float,
    "f3db_tolerance_pct": float,
    "stopband_hz": float,
    "stopband_db_min": float,
    "vout_load_pf": float,
    "noise_band_hz": list,
    "noise_temperature_k": float,
    "noise_budget_uvrms": float,
    "noise_budgets_uvrms": list,
    "opamp_load_max_pf": float,
    "opamp_beta_least": float,
    "unit_pitch_um": float,
    "integrating_window_units": int,
    "search_candidates_max": int,
}

# cap_cmim, from the model (cap_carea and the edge term of cornerCAP.lib
# cap_typ) and the PCell, whose Metal5 bottom plate overhangs the MIM by
# Mim.c on every side
CMIM_AREA_FF       = 1.5
CMIM_PERIMETER_FF  = 0.04
CMIM_ENCLOSURE_UM  = 0.6

# Metal5 and Metal2 to substrate, nominal style of the kit's magic extraction
# rules (ihp-sg13g2-extract.tech), in fF/um2 and fF/um
METAL5_AREA_FF      = 7.136e-3
METAL5_PERIMETER_FF = 27.527e-3
METAL2_AREA_FF      = 18.180e-3
METAL2_PERIMETER_FF = 34.798e-3
ROUTE_WIDTH_UM      = 0.2


@dataclass
class Settings:
    order: int
    f3db_hz: float
    fclk_hz: float
    damping_e_above_q: float
    numerator: str
    spread_limit: float
    unit_w_um: float
    unit_l_um: float
    tnode_switch_ff: float
    tnode_route_um: float
    smallest_units_step: float
    smallest_units_max: float
    f0_tolerance_pct: float
    q_tolerance_pct: float
    gain_tolerance_pct: float
    f3db_tolerance_pct: float
    stopband_hz: float
    stopband_db_min: float
    vout_load_pf: float
    noise_band_hz: list
    noise_temperature_k: float
    noise_budget_uvrms: float
    noise_budgets_uvrms: list
    opamp_load_max_pf: float
    opamp_beta_least: float
    unit_pitch_um: float
    integrating_window_units: int
    search_candidates_max: int

    @property
    def unit_ff(self):
        return cmim_ff(self.unit_w_um, self.unit_l_um)

    def tnode_units(self, b_units):
        """T-node parasitic in units, for a T-network whose Cb holds b_units."""
        return tnode_parasitic_ff(b_units, self) / self.unit_ff


def cmim_ff(w_um, l_um):
    return CMIM_AREA_FF * w_um * l_um + CMIM_PERIMETER_FF * 2 * (w_um + l_um)


def bottom_plate_ff(w_um, l_um):
    """Metal5 bottom plate of one cap_cmim to substrate."""
    w, l = w_um + 2 * CMIM_ENCLOSURE_UM, l_um + 2 * CMIM_ENCLOSURE_UM
    return METAL5_AREA_FF * w * l + METAL5_PERIMETER_FF * 2 * (w + l)


def route_ff_per_um():
    return METAL2_AREA_FF * ROUTE_WIDTH_UM + METAL2_PERIMETER_FF * 2


def tnode_parasitic_ff(b_units, config):
    """Estimated T-node capacitance to ground.

    Every capacitor turns its top plate towards the virtual-ground side, so
    Cb has its Metal5 bottom plate on the T-node, while Ca and Cc face it with
    their top plates. The node also carries the off switch that resets it
    and its Metal2 route.
    """
    plates = sum(bottom_plate_ff(w, l) for w, l in instances(b_units, config))
    return plates + config.tnode_switch_ff + config.tnode_route_um * route_ff_per_um()


def _number_list(value, where, count=None):
    if not isinstance(value, list) or not value:
        raise SynthError(f"{where}: expected a list of numbers, got {value!r}")
    if count is not None and len(value) != count:
        raise SynthError(f"{where}: expected {count} numbers, got {len(value)}")
    return [positive(item, where, SynthError) for item in value]


def settings(design):
    """Synthesis settings from a loaded design file, each key checked."""
    filt = design.get("filter")
    if not isinstance(filt, dict):
        raise SynthError("design file has no [filter] table")
    for key in ("order", "f3db_hz", "fclk_hz"):
        if key not in filt:
            raise SynthError(f"filter: missing key '{key}'")
    table = design.get("synth")
    if not isinstance(table, dict):
        raise SynthError("design file has no [synth] table")

    # unknown keys first, so a mistyped key is named rather than the one it hides
    unknown = set(table) - set(SYNTH_KEYS)
    if unknown:
        missing = [key for key in SYNTH_KEYS if key not in table]
        also = f" (missing {', '.join(missing)})" if missing else ""
        raise SynthError(f"synth: unknown keys {sorted(unknown)}{also}")
    values = {}
    for key, kind in SYNTH_KEYS.items():
        if key not in table:
            raise SynthError(f"synth: missing key '{key}'")
        value = table[key]
        if kind is float:
            value = positive(value, f"synth.{key}", SynthError)
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise SynthError(f"synth.{key}: expected a whole number of at least 0, got {value!r}")
        elif kind is list:
            value = _number_list(value, f"synth.{key}", 2 if key == "noise_band_hz" else None)
        elif not isinstance(value, str):
            raise SynthError(f"synth.{key}: expected a string, got {value!r}")
        values[key] = value
    if values["numerator"] not in ("auto",) + FORMS:
        raise SynthError(f"synth.numerator: '{values['numerator']}' is not auto, z^-1 or bilinear")
    if values["spread_limit"] <= 1:
        raise SynthError("synth.spread_limit: must be above 1")
    if values["smallest_units_max"] < 1:
        raise SynthError("synth.smallest_units_max: must be at least 1")
    if values["opamp_beta_least"] > 1:
        raise SynthError("synth.opamp_beta_least: must be at most 1")
    low, high = values["noise_band_hz"]
    if not low < high:
        raise SynthError(f"synth.noise_band_hz: {low:g} Hz is not below {high:g} Hz")

    order, f3db_hz, fclk_hz = filt["order"], filt["f3db_hz"], filt["fclk_hz"]
    check_spec(order, f3db_hz, fclk_hz)
    if not high < fclk_hz / 2:
        raise SynthError(f"synth.noise_band_hz: {high:g} Hz is not below half the clock ({fclk_hz / 2:g} Hz)")
    if not f3db_hz < values["stopband_hz"] < fclk_hz / 2:
        raise SynthError(f"synth.stopband_hz: {values['stopband_hz']:g} Hz is not between the edge "
                         f"({f3db_hz:g} Hz) and half the clock ({fclk_hz / 2:g} Hz)")
    if values["search_candidates_max"] < 1:
        raise SynthError("synth.search_candidates_max: must be at least 1")
    return Settings(order=order, f3db_hz=float(f3db_hz), fclk_hz=float(fclk_hz), **values)


# ---------------------------------------------------------------------------
# unit capacitor instances
# ---------------------------------------------------------------------------

def partial_side_um(capacitance_ff):
    """Side of a square cap_cmim of the given value."""
    perimeter = 4 * CMIM_PERIMETER_FF
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * CMIM_AREA_FF * capacitance_ff)) / (2 * CMIM_AREA_FF)


def instances(units, config):
    """(w, l) of the cap_cmim instances of one capacitor, whole units then one partial unit."""
    whole = int(math.floor(units + 1e-9))
    shapes = [(config.unit_w_um, config.unit_l_um)] * whole
    rest = units - whole
    if rest > 1e-9:
        side = partial_side_um(rest * config.unit_ff)
        shapes.append((side, side))
    return shapes
