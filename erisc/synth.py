# ---------------------------------------------------------------------------
# synth.py  Fleischer-Laker synthesis from order, edge and clock
# ---------------------------------------------------------------------------

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import sympy

from erisc.design import load as load_design
from erisc.design import positive

# ---------------------------------------------------------------------------
# biquad branches
# ---------------------------------------------------------------------------
# Letters follow Fleischer and Laker. Group 1 charges the virtual ground of
# op-amp 1 (integrating capacitor D), group 2 that of op-amp 2 (B). Kinds:
# fb integrating, nd non-inverting delayed (samples in p1, dumps in p2),
# id inverting delay-free (samples and dumps in p2), u unswitched.

BRANCHES = {
    "D": (1, "v1", "fb"),
    "C": (1, "v2", "id"),
    "E": (1, "v2", "u"),
    "G": (1, "in", "nd"),
    "H": (1, "in", "id"),
    "B": (2, "v2", "fb"),
    "A": (2, "v1", "nd"),
    "F": (2, "v2", "id"),
    "I": (2, "in", "u"),
    "J": (2, "in", "id"),
}
INTEGRATING = {1: "D", 2: "B"}
FORMS = ("z^-1", "bilinear")
DAMPINGS = ("E", "F")
PEAK_POINTS = 20001
DEVIATION_BAND_HZ = 300.0


class SynthError(Exception):
    """A design that synthesis cannot realise, or an input it refuses."""


# ---------------------------------------------------------------------------
# general transfer function
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def derive():
    """Numerator and denominator of V2/U and V1/U in w = z^-1, from the charge equations.

    Every op-amp output and every section input changes in p2 and holds in
    p1, so a branch sampling in p1 sees the value of the period before.
    """
    w = sympy.Symbol("w")
    caps = {name: sympy.Symbol(name, positive=True) for name in BRANCHES}
    v1, v2, u = sympy.symbols("V1 V2 U")
    nodes = {"v1": v1, "v2": v2, "in": u}

    charge = {1: 0, 2: 0}
    for name, (group, source, kind) in BRANCHES.items():
        value, node = caps[name], nodes[source]
        if kind == "nd":
            charge[group] += value * w * node
        elif kind == "id":
            charge[group] -= value * node
        elif kind == "u":
            charge[group] -= value * (1 - w) * node
    equations = [
        sympy.Eq(caps["D"] * (1 - w) * v1, charge[1]),
        sympy.Eq(caps["B"] * (1 - w) * v2, charge[2]),
    ]
    solution = sympy.solve(equations, [v1, v2], dict=True)[0]

    result = {}
    for label, node in (("v2", v2), ("v1", v1)):
        numerator, denominator = sympy.fraction(sympy.together(solution[node] / u))
        numerator = sympy.Poly(sympy.expand(numerator), w).all_coeffs()[::-1]
        denominator = sympy.Poly(sympy.expand(denominator), w).all_coeffs()[::-1]
        numerator += [0] * (3 - len(numerator))
        result[label] = (numerator, denominator)
    return w, caps, result


@functools.lru_cache(maxsize=None)
def _evaluators():
    _, caps, result = derive()
    symbols = [caps[name] for name in BRANCHES]
    functions = {}
    for label, (numerator, denominator) in result.items():
        functions[label] = (
            sympy.lambdify(symbols, numerator, "math"),
            sympy.lambdify(symbols, denominator, "math"),
        )
    return functions


def polynomials(values, node="v2"):
    """(b, a) in powers of z^-1 of one section, from capacitor values by letter."""
    numerator, denominator = _evaluators()[node]
    arguments = [float(values.get(name, 0.0)) for name in BRANCHES]
    return np.array(numerator(*arguments), dtype=float), np.array(denominator(*arguments), dtype=float)


# ---------------------------------------------------------------------------
# coefficient matching
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _matching(damping, form):
    """Charge coefficients of one section as functions of a1, a2, gain and the free A.

    D = B = 1. The section must give gain * n(w) / (1 + a1 w + a2 w^2), with
    n = w^2 for the z^-1 form and (1 + w)^2 / 4 times 4 for the bilinear one.
    """
    w, caps, result = derive()
    numerator, denominator = result["v2"]
    a1, a2, gain = sympy.symbols("a1 a2 gain")
    unknowns = [caps["C"], caps["E" if damping == "E" else "F"]]
    used = {"D", "B", "A", "C", "E" if damping == "E" else "F"}
    if form == "z^-1":
        target = [0, 0, gain]
        unknowns.append(caps["G"])
        used |= {"G"}
    else:
        target = [gain, 2 * gain, gain]
        unknowns += [caps["H"], caps["I"]]
        used |= {"H", "I"}

    fixed = {caps["D"]: 1, caps["B"]: 1}
    fixed.update({caps[name]: 0 for name in BRANCHES if name not in used})
    numerator = [sympy.sympify(term).subs(fixed) for term in numerator]
    denominator = [sympy.sympify(term).subs(fixed) for term in denominator]
    scale = denominator[0]
    equations = [
        sympy.Eq(denominator[1], scale * a1),
        sympy.Eq(denominator[2], scale * a2),
    ] + [sympy.Eq(numerator[k], scale * target[k]) for k in range(3)]
    solutions = sympy.solve(equations, unknowns, dict=True)
    if len(solutions) != 1:
        raise SynthError(f"{damping} damping, {form} form: {len(solutions)} solutions of the coefficient match")
    solution = solutions[0]
    arguments = (a1, a2, gain, caps["A"])
    return {str(symbol): sympy.lambdify(arguments, expression, "math") for symbol, expression in solution.items()}


def match(a1, a2, gain, damping, form, coupling=1.0):
    """Charge coefficients (ratios to the integrating capacitor) of one section."""
    values = {"D": 1.0, "B": 1.0, "A": coupling}
    for name, function in _matching(damping, form).items():
        values[name] = float(function(a1, a2, gain, coupling))
    for name, value in values.items():
        if not value > 0:
            raise SynthError(
                f"{damping} damping, {form} form: coefficient {name} = {value:.4g} is not positive"
            )
    return values


# ---------------------------------------------------------------------------
# prototype
# ---------------------------------------------------------------------------

@dataclass
class Target:
    q: float
    a1: float
    a2: float
    b: list
    f0_hz: float


def _check_spec(order, f3db_hz, fclk_hz):
    if isinstance(order, bool) or not isinstance(order, int):
        raise SynthError(f"order {order!r} is not a whole number")
    if order < 2:
        raise SynthError(f"order {order} is below 2")
    if order % 2:
        raise SynthError(f"order {order} is odd, and a cascade of biquads realises only even orders")
    for value in (f3db_hz, fclk_hz):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SynthError("edge and clock must be numbers")
        if not math.isfinite(value):
            raise SynthError(f"edge and clock must be finite, got {value!r}")
    if not (f3db_hz > 0 and fclk_hz > 0):
        raise SynthError("edge and clock must be positive")
    if f3db_hz >= fclk_hz / 2:
        raise SynthError(f"edge {f3db_hz:g} Hz is not below half the clock ({fclk_hz / 2:g} Hz)")


def prewarp(f3db_hz, fclk_hz):
    return 2 * fclk_hz * math.tan(math.pi * f3db_hz / fclk_hz)


def prototype(order, f3db_hz, fclk_hz):
    """z-domain pole pairs of the Butterworth low-pass, in rising Q."""
    _check_spec(order, f3db_hz, fclk_hz)
    omega = prewarp(f3db_hz, fclk_hz)
    k = 2 * fclk_hz
    targets = []
    for index in range(1, order // 2 + 1):
        angle = math.pi * (2 * index - 1) / (2 * order)
        q = 1 / (2 * math.sin(angle))

        # bilinear map of s^2 + (omega/q) s + omega^2
        a0 = k * k + k * omega / q + omega * omega
        a1 = (2 * omega * omega - 2 * k * k) / a0
        a2 = (k * k - k * omega / q + omega * omega) / a0
        gain = omega * omega / a0
        targets.append(Target(q=q, a1=a1, a2=a2, b=[gain, 2 * gain, gain], f0_hz=omega / (2 * math.pi)))
    return sorted(targets, key=lambda target: target.q)


def pole_figures(a1, a2, fclk_hz):
    """Analog f0 and Q behind a z-domain pole pair, by the inverse bilinear map."""
    roots = np.roots([1.0, a1, a2])
    pole = roots[np.argmax(roots.imag)]
    s = 2 * fclk_hz * (pole - 1) / (pole + 1)
    f0 = abs(s) / (2 * math.pi)
    q = abs(s) / (-2 * s.real)
    return f0, q


# ---------------------------------------------------------------------------
# responses
# ---------------------------------------------------------------------------

def evaluate(polynomial, frequencies_hz, fclk_hz):
    w = np.exp(-2j * np.pi * np.asarray(frequencies_hz, dtype=float) / fclk_hz)
    return sum(coefficient * w ** power for power, coefficient in enumerate(polynomial))


def section_response(values, frequencies_hz, fclk_hz, node="v2"):
    b, a = polynomials(values, node)
    return evaluate(b, frequencies_hz, fclk_hz) / evaluate(a, frequencies_hz, fclk_hz)


def ideal_response(targets, frequencies_hz, fclk_hz):
    response = np.ones(len(np.atleast_1d(frequencies_hz)), dtype=complex)
    for target in targets:
        response *= evaluate(target.b, frequencies_hz, fclk_hz) / evaluate([1, target.a1, target.a2], frequencies_hz, fclk_hz)
    return response


def edge_and_attenuation(response_function, fclk_hz, f3db_hz):
    """-3 dB edge (bisection on the magnitude) and attenuation at 300 Hz below DC."""
    dc = abs(response_function(np.array([0.0]))[0])
    if dc <= 0:
        return 0.0, 0.0

    def level(frequency):
        return 20 * math.log10(abs(response_function(np.array([frequency]))[0]) / dc) + 3.0103

    grid = np.linspace(f3db_hz * 0.2, min(f3db_hz * 3, fclk_hz / 2 * 0.99), 2001)
    levels = 20 * np.log10(np.abs(response_function(grid)) / dc) + 3.0103
    crossing = np.nonzero(levels < 0)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        return 0.0, 0.0
    low, high = grid[crossing[0] - 1], grid[crossing[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if level(middle) > 0 else (low, middle)
    attenuation = -20 * math.log10(abs(response_function(np.array([300.0]))[0]) / dc)
    return 0.5 * (low + high), attenuation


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
    "atten_300_db_min": float,
    "vout_load_pf": float,
    "noise_band_hz": list,
    "noise_temperature_k": float,
    "noise_budget_uvrms": float,
    "noise_budgets_uvrms": list,
    "opamp_load_max_pf": float,
    "opamp_beta_least": float,
    "unit_pitch_um": float,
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

BOLTZMANN = 1.380649e-23
NOISE_POINTS = 241
ESTIMATE_MARGIN = 1.1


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
    atten_300_db_min: float
    vout_load_pf: float
    noise_band_hz: list
    noise_temperature_k: float
    noise_budget_uvrms: float
    noise_budgets_uvrms: list
    opamp_load_max_pf: float
    opamp_beta_least: float
    unit_pitch_um: float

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
    _check_spec(order, f3db_hz, fclk_hz)
    if not high < fclk_hz / 2:
        raise SynthError(f"synth.noise_band_hz: {high:g} Hz is not below half the clock ({fclk_hz / 2:g} Hz)")
    return Settings(order=order, f3db_hz=float(f3db_hz), fclk_hz=float(fclk_hz), **values)


# ---------------------------------------------------------------------------
# dynamic-range scaling
# ---------------------------------------------------------------------------

def _gain_parameter(target, dc_gain, form):
    # The bilinear realisation inverts, so its section gain is negative.
    if form == "z^-1":
        return dc_gain * (1 + target.a1 + target.a2)
    return -dc_gain * (1 + target.a1 + target.a2) / 4


def _peak(response):
    return float(np.max(np.abs(response)))


def scale(targets, dampings, forms, fclk_hz):
    """Section gains and couplings that set every op-amp peak to the output peak."""
    grid = np.linspace(0, fclk_hz / 2, PEAK_POINTS)
    count = len(targets)
    gains = [1.0] * count
    couplings = [1.0] * count

    def coefficients(k):
        target = targets[k]
        return match(target.a1, target.a2, _gain_parameter(target, gains[k], forms[k]),
                     dampings[k], forms[k], couplings[k])

    # section gains
    total = np.ones(len(grid), dtype=complex)
    for k in range(count):
        total *= section_response(coefficients(k), grid, fclk_hz)
    output_peak = _peak(total)
    cumulative = np.ones(len(grid), dtype=complex)
    for k in range(count - 1):
        stage = section_response(coefficients(k), grid, fclk_hz)
        gains[k] *= output_peak / _peak(cumulative * stage)
        cumulative *= section_response(coefficients(k), grid, fclk_hz)
    gains[-1] = 1.0 / math.prod(gains[:-1])

    # integrator 1 levels
    cumulative = np.ones(len(grid), dtype=complex)
    for k in range(count):
        inner = cumulative * section_response(coefficients(k), grid, fclk_hz, node="v1")
        couplings[k] *= _peak(inner) / output_peak
        cumulative *= section_response(coefficients(k), grid, fclk_hz)

    sections = [coefficients(k) for k in range(count)]
    return sections, gains, output_peak


def levels(sections, fclk_hz):
    """Peak of every op-amp output over the output peak, from the filter input."""
    grid = np.linspace(0, fclk_hz / 2, PEAK_POINTS)
    cumulative = np.ones(len(grid), dtype=complex)
    peaks = []
    for values in sections:
        inner = cumulative * section_response(values, grid, fclk_hz, node="v1")
        cumulative = cumulative * section_response(values, grid, fclk_hz)
        peaks.append((_peak(inner), _peak(cumulative)))
    output = peaks[-1][1]
    return [(first / output, second / output) for first, second in peaks]


# ---------------------------------------------------------------------------
# capacitor realisation
# ---------------------------------------------------------------------------

@dataclass
class Capacitor:
    name: str
    units: float = 0.0
    tnetwork: tuple = None
    tnode: float = 0.0

    def effective(self):
        if self.tnetwork is None:
            return self.units
        a, b, c = self.tnetwork
        return tnetwork_value(a, b, c + self.tnode)

    def seen(self):
        """Capacitance the virtual ground sees through the branch while it dumps."""
        if self.tnetwork is None:
            return self.units
        a, b, c = self.tnetwork
        c += self.tnode
        return b * (a + c) / (a + b + c)

    def drawn(self):
        return sum(self.tnetwork) if self.tnetwork else self.units

    def parts(self):
        if self.tnetwork is None:
            return [self.units]
        return list(self.tnetwork)

    def rounded(self, config):
        if self.tnetwork is None:
            return Capacitor(self.name, max(1, round(self.units)))
        parts = tuple(max(1, round(part)) for part in self.tnetwork)
        return Capacitor(self.name, tnetwork=parts, tnode=config.tnode_units(parts[1]))


def tnetwork_value(a, b, c):
    """Effective capacitance of a T-network, c holding everything from the T-node to ground."""
    return a * b / (a + b + c)


def realise_group(ratios, integrating, smallest, spread_limit, tnode_units, tnetworks=True):
    """Unit values of one integrator group, its smallest capacitor at `smallest` units.

    Switched branches below 1/spread_limit of the integrating capacitor become
    T-networks with both series capacitors at the smallest value. The
    integrating capacitor takes the value that minimises the total,
    D = sqrt(sum(Ca^2 / r_T) / (1 + sum(r_plain))), within the window that
    keeps every drawn capacitor, T shunts included, between the smallest and
    spread_limit times the smallest. None when that window is empty.
    """
    m, limit = smallest, spread_limit
    switched = [name for name in ratios if name != integrating and BRANCHES[name][2] in ("nd", "id")]
    tee = [name for name in switched if tnetworks and ratios[name] < 1 / limit]
    plain = [name for name in ratios if name != integrating and name not in tee]

    # shunt Cc = m^2 / (r D) - 2m - Cpar between m and limit * m
    low = max([m] + [m / ratios[name] for name in plain]
              + [m * m / (ratios[name] * ((limit + 2) * m + tnode_units)) for name in tee])
    high = min([limit * m] + [limit * m / ratios[name] for name in plain]
               + [m * m / (ratios[name] * (3 * m + tnode_units)) for name in tee])
    if low > high * (1 + 1e-12):
        return None
    value = low
    if tee:
        best = math.sqrt(sum(m * m / ratios[name] for name in tee) / (1 + sum(ratios[name] for name in plain)))
        value = min(max(best, low), high)

    capacitors = {integrating: Capacitor(integrating, value)}
    for name in plain:
        capacitors[name] = Capacitor(name, ratios[name] * value)
    for name in tee:
        shunt = m * m / (ratios[name] * value) - 2 * m - tnode_units
        capacitors[name] = Capacitor(name, tnetwork=(m, m, shunt), tnode=tnode_units)
    return {name: capacitors[name] for name in BRANCHES if name in capacitors}


def group_ratios(values, group):
    integrating = values[INTEGRATING[group]]
    return {name: value / integrating for name, value in values.items()
            if BRANCHES[name][0] == group and value > 0}


def effective_values(capacitors):
    return {name: capacitor.effective() for name, capacitor in capacitors.items()}


def spread(capacitors):
    """Largest ratio of drawn capacitors within one integrator group, T-network parts included."""
    spreads = []
    for group in (1, 2):
        parts = [part for capacitor in capacitors.values() if BRANCHES[capacitor.name][0] == group
                 for part in capacitor.parts()]
        spreads.append(max(parts) / min(parts))
    return max(spreads)


# ---------------------------------------------------------------------------
# quantisation
# ---------------------------------------------------------------------------

@dataclass
class Realisation:
    exact: dict
    quantised: dict
    smallest: tuple
    errors: dict
    spread: float = 0.0
    noise_v2: float = 0.0

    @property
    def units(self):
        return sum(capacitor.drawn() for capacitor in self.quantised.values())


def section_figures(values, fclk_hz):
    """Pole f0, Q and DC gain of one section from capacitor values by letter."""
    b, a = polynomials(values)
    f0, q = pole_figures(a[1] / a[0], a[2] / a[0], fclk_hz)
    return f0, q, float(np.sum(b) / np.sum(a))


def _errors(values, reference, fclk_hz):
    f0, q, gain = section_figures(values, fclk_hz)
    f0_ref, q_ref, gain_ref = reference
    return {
        "f0": 100 * (f0 / f0_ref - 1),
        "q": 100 * (q / q_ref - 1),
        "gain": 100 * (gain / gain_ref - 1),
    }


def _limits(config):
    return {"f0": config.f0_tolerance_pct, "q": config.q_tolerance_pct, "gain": config.gain_tolerance_pct,
            "spread": config.spread_limit}


def _misses(errors, config):
    limits = _limits(config)
    return {name: abs(value) / limits[name] for name, value in errors.items() if abs(value) > limits[name]}


def _steps(config):
    count = int(math.floor((config.smallest_units_max - 1) / config.smallest_units_step + 1e-9)) + 1
    return [1 + k * config.smallest_units_step for k in range(count)]


def _refusal(index, worst, steps, config):
    if worst is None:
        return SynthError(
            f"section {index}: no capacitor set keeps its drawn capacitors within the spread limit of "
            f"{config.spread_limit:g} at any step up to the maximum of {steps[-1]:g} units")
    _, candidate, figure = worst
    smallest = "/".join(f"{value:g}" for value in candidate.smallest)
    if figure == "spread":
        closest, unit = f"{candidate.spread:.3f}", ""
        limit = f"{config.spread_limit:g}"
    else:
        closest, unit = f"{candidate.errors[figure]:+.3f} %", " %"
        limit = f"{_limits(config)[figure]:g}"
    return SynthError(
        f"section {index}: {figure} misses its limit of {limit}{unit} at every step up to the maximum "
        f"of {steps[-1]:g} units (closest {closest} with the smallest capacitors at {smallest} units)"
    )


def _quantise(exact, smallest, reference, config, held_spread):
    """The rounded set and, when it misses, (score, set, figure) of its worst miss."""
    quantised = {name: capacitor.rounded(config) for name, capacitor in exact.items()}
    errors = _errors(effective_values(quantised), reference, config.fclk_hz)
    candidate = Realisation(exact, quantised, smallest, errors, spread(quantised))
    misses = _misses(dict(errors, spread=candidate.spread) if held_spread else errors, config)
    if not misses:
        return candidate, None
    figure = max(misses, key=misses.get)
    return candidate, (misses[figure], candidate, figure)


def section_candidates(index, values, config, steps=None):
    """Every quantised capacitor set of one section that holds its tolerances and the spread limit.

    Each group's smallest capacitor runs through the steps on its own. A
    SynthError names the figure that came closest when no set passes.
    """
    reference = section_figures(values, config.fclk_hz)
    steps = steps or _steps(config)
    passing, worst = [], None
    for smallest in ((m1, m2) for m1 in steps for m2 in steps):
        exact = {}
        for group in (1, 2):
            realised = realise_group(group_ratios(values, group), INTEGRATING[group], smallest[group - 1],
                                     config.spread_limit, config.tnode_units(smallest[group - 1]))
            if realised is None:
                break
            exact.update(realised)
        else:
            candidate, miss = _quantise(exact, smallest, reference, config, held_spread=True)
            if miss is None:
                passing.append(candidate)
            elif worst is None or miss[0] < worst[0]:
                worst = miss
    if not passing:
        raise _refusal(index, worst, steps, config)
    return passing


def cheapest(candidates):
    return min(candidates, key=lambda candidate: (candidate.units, sum(candidate.smallest)))


def conventional_section(index, values, config, steps):
    """Equal integrating and coupling capacitors scaled to a smallest of m units, no T-networks."""
    reference = section_figures(values, config.fclk_hz)
    least = min(values.values())
    worst = None
    for m in steps:
        exact = {name: Capacitor(name, value / least * m) for name, value in values.items()}
        candidate, miss = _quantise(exact, (m, m), reference, config, held_spread=False)
        if miss is None:
            return candidate
        if worst is None or miss[0] < worst[0]:
            worst = miss
    raise _refusal(index, worst, steps, config)


# ---------------------------------------------------------------------------
# noise-bounded choice
# ---------------------------------------------------------------------------

def front(entries, cost, noise):
    """Entries that no other entry beats on both cost and noise, cheapest first."""
    result, least = [], math.inf
    for entry in sorted(entries, key=lambda entry: (cost(entry), noise(entry))):
        if noise(entry) < least:
            result.append(entry)
            least = noise(entry)
    return result


def combine(fronts):
    """(units, noise power, one candidate per section) along the front of the whole filter."""
    combined = [(0.0, 0.0, ())]
    for section_front in fronts:
        merged = [(units + candidate.units, power + candidate.noise_v2, chosen + (candidate,))
                  for units, power, chosen in combined for candidate in section_front]
        combined = front(merged, lambda entry: entry[0], lambda entry: entry[1])
    return combined


def choose(combined, budget_uvrms, exact):
    """Fewest units whose exact noise, exact(chosen) in V^2, holds the budget.

    The front carries the estimate of each candidate, which can sit a little
    either side of the exact figure, so the exact one decides. A SynthError
    gives the least noise reached when no entry holds the budget.
    """
    limit = (budget_uvrms * 1e-6) ** 2
    least = None
    for units, power, chosen in sorted(combined, key=lambda entry: (entry[0], entry[1])):
        if power > limit * ESTIMATE_MARGIN:
            continue
        actual = exact(chosen)
        if actual <= limit:
            return units, actual, chosen
        if least is None or actual < least[1]:
            least = (units, actual)
    if least is None:
        units, power, _ = min(combined, key=lambda entry: entry[1])
        least = (units, power)
    raise SynthError(
        f"noise budget {budget_uvrms:g} uVrms is not met: the least switched-capacitor noise reached "
        f"is {math.sqrt(least[1]) * 1e6:.1f} uVrms with {least[0]:g} units")


# ---------------------------------------------------------------------------
# filter
# ---------------------------------------------------------------------------

@dataclass
class Section:
    index: int
    target: Target
    damping: str
    form: str
    gain: float
    values: dict
    realisation: Realisation
    minimised: Realisation = None
    conventional: Realisation = None


@dataclass
class Design:
    config: Settings
    sections: list
    output_peak: float
    levels: list = field(default_factory=list)
    forms_tried: dict = field(default_factory=dict)
    fronts: list = field(default_factory=list)

    def realisations(self, which="quantised"):
        if which == "minimised":
            return [section.minimised for section in self.sections]
        if which == "conventional":
            return [section.conventional for section in self.sections]
        return [section.realisation for section in self.sections]

    def section_values(self, which="quantised"):
        if which == "ideal":
            return [section.values for section in self.sections]
        if which == "exact":
            return [effective_values(section.realisation.exact) for section in self.sections]
        return [effective_values(realisation.quantised) for realisation in self.realisations(which)]

    def exact_noise(self, chosen):
        """Input-referred switched-capacitor noise power of one candidate per section, in V^2."""
        probe = Design(self.config, [Section(s.index, s.target, s.damping, s.form, s.gain, s.values, candidate)
                                     for s, candidate in zip(self.sections, chosen)], self.output_peak)
        return (switched_noise(probe)["total_uvrms"] * 1e-6) ** 2

    def response(self, frequencies_hz, which="quantised"):
        frequencies_hz = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
        response = np.ones(len(frequencies_hz), dtype=complex)
        for values in self.section_values(which):
            response *= section_response(values, frequencies_hz, self.config.fclk_hz)
        return response

    def sos(self, which="quantised"):
        """Second-order sections [b0 b1 b2 1 a1 a2] in the form scipy.signal takes."""
        rows = []
        for values in self.section_values(which):
            numerator, denominator = polynomials(values)
            rows.append(np.concatenate([numerator / denominator[0], denominator / denominator[0]]))
        return np.array(rows)


def _conventional_steps(config):
    # The comparison may need a larger smallest capacitor than the design
    # allows, so its search runs on to 100 units in whole steps.
    return [float(m) for m in range(1, 101)]


def _dampings(targets, config):
    return ["E" if target.q > config.damping_e_above_q else "F" for target in targets]


def _within_limits(candidate, index, count, config):
    """The candidate's own op-amps inside the load and feedback limits of the design file."""
    for opamp in phase_loads([(index, candidate.quantised)], count, config).values():
        if opamp["load_pf"] > config.opamp_load_max_pf or opamp["beta_min"] < config.opamp_beta_least:
            return False
    return True


def _build(targets, dampings, forms, config):
    values, gains, output_peak = scale(targets, dampings, forms, config.fclk_hz)
    count = len(targets)
    weights = noise_weights(values, config)
    sections, fronts = [], []
    for k, target in enumerate(targets):
        candidates = section_candidates(k + 1, values[k], config)
        for candidate in candidates:
            candidate.noise_v2 = estimated_noise(candidate.quantised, weights[k], config)
        minimised = cheapest(candidates)
        allowed = [candidate for candidate in candidates if _within_limits(candidate, k + 1, count, config)]
        if not allowed:
            raise SynthError(
                f"section {k + 1}: no capacitor set keeps its op-amps within {config.opamp_load_max_pf:g} pF "
                f"and a feedback factor of {config.opamp_beta_least:g}")
        fronts.append(front(allowed, lambda candidate: candidate.units, lambda candidate: candidate.noise_v2))
        sections.append(Section(k + 1, target, dampings[k], forms[k], gains[k], values[k], minimised, minimised))
    design = Design(config, sections, output_peak, fronts=fronts)
    _, _, chosen = choose(combine(fronts), config.noise_budget_uvrms, design.exact_noise)
    for section, candidate in zip(sections, chosen):
        section.realisation = candidate
    design.levels = levels(design.section_values("exact"), config.fclk_hz)
    return design


def _add_conventional(design):
    """Equal integrating and equal coupling capacitors, no T-networks, for comparison."""
    for section in design.sections:
        target = section.target
        gain = _gain_parameter(target, section.gain, section.form)
        probe = match(target.a1, target.a2, gain, section.damping, section.form, 1.0)
        equal = match(target.a1, target.a2, gain, section.damping, section.form, math.sqrt(probe["C"]))
        section.conventional = conventional_section(section.index, equal, design.config,
                                                    _conventional_steps(design.config))


def synthesise(design_data):
    """The filter of a loaded design file: sections, capacitors and figures."""
    config = settings(design_data)
    targets = prototype(config.order, config.f3db_hz, config.fclk_hz)
    dampings = _dampings(targets, config)

    # The first section sees the continuous input, which only a branch that
    # samples in p1 may take, so it keeps the z^-1 form.
    layouts = {
        "z^-1": ["z^-1"] * len(targets),
        "bilinear": ["z^-1"] + ["bilinear"] * (len(targets) - 1),
    }
    chosen = FORMS if config.numerator == "auto" else (config.numerator,)
    candidates, failures, tried = [], [], {}
    for form in chosen:
        try:
            candidate = _build(targets, dampings, layouts[form], config)
        except SynthError as error:
            failures.append(error)
            tried[form] = str(error)
            continue
        candidates.append(candidate)
        tried[form] = sum(section.realisation.units for section in candidate.sections)
    if not candidates:
        raise failures[0]
    design = min(candidates, key=lambda candidate: sum(s.realisation.units for s in candidate.sections))
    _add_conventional(design)
    design.forms_tried = tried
    check_target(design)
    return design


def filter_figures(design, which="quantised"):
    return edge_and_attenuation(lambda f: design.response(f, which), design.config.fclk_hz, design.config.f3db_hz)


def check_target(design):
    config = design.config
    f3db, attenuation = filter_figures(design)
    tolerance = config.f3db_hz * config.f3db_tolerance_pct / 100
    if abs(f3db - config.f3db_hz) > tolerance:
        raise SynthError(f"filter: f3db {f3db:.3f} Hz is outside {config.f3db_hz:g} +- {tolerance:g} Hz")
    if attenuation < config.atten_300_db_min:
        raise SynthError(f"filter: attenuation at 300 Hz {attenuation:.2f} dB is below {config.atten_300_db_min:g} dB")
    return f3db, attenuation


# ---------------------------------------------------------------------------
# loads and feedback factors
# ---------------------------------------------------------------------------

def _nodes(index, count):
    names = {
        "x1": f"s{index}_x1",
        "v1": f"s{index}_v1",
        "x2": f"s{index}_x2",
        "v2": "VOUT" if index == count else f"s{index}_v2",
        "in": "VIN" if index == 1 else f"s{index - 1}_v2",
    }
    return names


def _series(first, second):
    return first * second / (first + second) if first + second > 0 else 0.0


def _branch_loads(capacitor, kind):
    """Capacitance seen at the source and at the virtual ground while the branch is connected."""
    if capacitor.tnetwork is None:
        return capacitor.units, capacitor.units
    a, b, c = capacitor.tnetwork
    c += capacitor.tnode
    # The T-node is reset in p1, so a source sampling in p1 sees Ca alone.
    source = a if kind == "nd" else _series(a, b + c)
    return source, _series(b, a + c)


def _add(table, key, value):
    table[key] = table.get(key, 0.0) + value


def phase_loads(entries, count, config):
    """Load and feedback factor per phase of the op-amps of (index, capacitors) entries."""
    unit_pf = config.unit_ff / 1000
    source_load, ground_load, feedback, integrating, owner = {}, {}, {}, {}, {}

    for index, capacitors in entries:
        nodes = _nodes(index, count)
        for group in (1, 2):
            out = nodes[f"v{group}"]
            owner[out] = f"s{index}_i{group}"
            integrating[out] = capacitors[INTEGRATING[group]].units
            for phase in ("p1", "p2"):
                feedback[(out, phase)] = integrating[out]
        for name, capacitor in capacitors.items():
            group, source, kind = BRANCHES[name]
            if kind == "fb":
                continue
            out = nodes[f"v{group}"]
            source_node = nodes[source]

            # A damping branch from the op-amp's own output (F) lies across
            # it in p2, so it is feedback there, with the shunts of a
            # T-network to ground on either side.
            if source_node == out and kind == "id":
                if capacitor.tnetwork is None:
                    _add(feedback, (out, "p2"), capacitor.units)
                    continue
                a, b, c = capacitor.tnetwork
                c += capacitor.tnode
                total = a + b + c
                _add(feedback, (out, "p2"), a * b / total)
                _add(source_load, (out, "p2"), a * c / total)
                _add(ground_load, (out, "p2"), b * c / total)
                continue

            at_source, at_ground = _branch_loads(capacitor, kind)
            sampling = ("p1", "p2") if kind == "u" else (("p1",) if kind == "nd" else ("p2",))
            for phase in sampling:
                _add(source_load, (source_node, phase), at_source)
            for phase in (("p1", "p2") if kind == "u" else ("p2",)):
                _add(ground_load, (out, phase), at_ground)

    result = {}
    for out, name in owner.items():
        phases = {}
        for phase in ("p1", "p2"):
            others = ground_load.get((out, phase), 0.0)
            around = feedback[(out, phase)]
            load = source_load.get((out, phase), 0.0) + _series(around, others)
            load_pf = load * unit_pf + (config.vout_load_pf if out == "VOUT" else 0.0)
            phases[phase] = {"load_pf": load_pf, "beta": around / (around + others)}
        result[name] = {
            "output": out,
            "integrating_pf": integrating[out] * unit_pf,
            "load_pf": max(value["load_pf"] for value in phases.values()),
            "beta_min": min(value["beta"] for value in phases.values()),
            "phases": phases,
        }
    return result


def realised_loads(design, realisations):
    """Load and feedback factor of every op-amp for one realisation a section."""
    entries = [(section.index, realisation.quantised) for section, realisation in zip(design.sections, realisations)]
    return phase_loads(entries, len(design.sections), design.config)


def opamp_loads(design, which="quantised"):
    """Load capacitance and feedback factor of every op-amp, per phase."""
    return realised_loads(design, design.realisations(which))


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------
# A switched branch leaves kT/C on its capacitors at the end of each phase.
# Per period the virtual ground takes a charge of variance 2 k T Cs, with Cs
# the capacitance it sees through the branch while the branch dumps (C for a
# plain branch, Cb (Ca + Cc) / (Ca + Cb + Cc) for a T-network). The charges of
# successive periods are independent, because every plate is reset in p1.

def band_grid(config):
    low, high = config.noise_band_hz
    return np.geomspace(low, high, NOISE_POINTS)


def _section_matrices(values, delay):
    """M and the input vector of one section's charge equations, M [V1, V2] = u U + Q."""
    get = lambda name: values.get(name, 0.0)
    matrix = np.zeros((len(delay), 2, 2), dtype=complex)
    matrix[:, 0, 0] = get("D") * (1 - delay)
    matrix[:, 0, 1] = get("C") + get("E") * (1 - delay)
    matrix[:, 1, 0] = -get("A") * delay
    matrix[:, 1, 1] = get("B") * (1 - delay) + get("F")
    drive = np.zeros((len(delay), 2), dtype=complex)
    drive[:, 0] = get("G") * delay - get("H")
    drive[:, 1] = -get("I") * (1 - delay) - get("J")
    return matrix, drive


def transfers(section_values, frequencies_hz, fclk_hz):
    """Per section: V2 per unit charge into each virtual ground, and V2 over the section input."""
    delay = np.exp(-2j * np.pi * np.asarray(frequencies_hz, dtype=float) / fclk_hz)
    result = []
    for values in section_values:
        matrix, drive = _section_matrices(values, delay)
        inverse = np.linalg.inv(matrix)
        response = np.einsum("fij,fj->fi", inverse, drive)[:, 1]
        result.append((inverse[:, 1, :], response))
    return result


def _referred(section_transfers):
    """For each section, the factor that refers its V2 to the filter input."""
    factors, before = [], 1.0
    for _, response in section_transfers:
        factors.append(1.0 / (before * response))
        before = before * response
    return factors


def _band_integral(values, frequencies, flicker=False):
    # trapezoid over ln f, which suits a band of three decades
    weights = values if flicker else values * frequencies
    return float(np.trapezoid(weights, np.log(frequencies)))


def noise_weights(section_values, config):
    """Band integral of |V2 per charge / input gain|^2 of each group, ratio form (D = B = 1).

    A group scaled by its integrating capacitor in units divides the weight
    by that value squared, which estimate_noise does for each candidate.
    """
    frequencies = band_grid(config)
    data = transfers(section_values, frequencies, config.fclk_hz)
    weights = []
    for (per_charge, _), referred in zip(data, _referred(data)):
        weights.append([2 / config.fclk_hz * _band_integral(np.abs(per_charge[:, group] * referred) ** 2, frequencies)
                        for group in (0, 1)])
    return weights


def charge_variance(capacitor, config):
    """Noise charge per period into the virtual ground, in C^2."""
    return 2 * BOLTZMANN * config.noise_temperature_k * capacitor.seen() * config.unit_ff * 1e-15


def estimated_noise(capacitors, weights, config):
    """Input-referred switched-capacitor noise power of one section's candidate, in V^2."""
    unit_c = config.unit_ff * 1e-15
    power = 0.0
    for name, capacitor in capacitors.items():
        group, _, kind = BRANCHES[name]
        if kind in ("fb", "u"):
            continue
        integrating = capacitors[INTEGRATING[group]].units
        power += charge_variance(capacitor, config) * weights[group - 1] / (integrating * unit_c) ** 2
    return power


def switched_noise(design, which="quantised"):
    """Input-referred kT/C noise of every switched branch over the noise band, in uVrms."""
    config = design.config
    frequencies = band_grid(config)
    realisations = design.realisations(which)
    data = transfers([effective_values(r.quantised) for r in realisations], frequencies, config.fclk_hz)
    unit_c = config.unit_ff * 1e-15
    branches, total = [], 0.0
    for section, realisation, (per_charge, _), referred in zip(design.sections, realisations, data, _referred(data)):
        for name, capacitor in realisation.quantised.items():
            group, _, kind = BRANCHES[name]
            if kind in ("fb", "u"):
                continue
            shape = np.abs(per_charge[:, group - 1] / unit_c * referred) ** 2
            power = charge_variance(capacitor, config) * 2 / config.fclk_hz * _band_integral(shape, frequencies)
            total += power
            branches.append({"section": section.index, "name": name, "seen_units": capacitor.seen(),
                             "uvrms": math.sqrt(power) * 1e6})
    return {"branches": branches, "total_uvrms": math.sqrt(total) * 1e6}


def noise_gains(design, which="quantised"):
    """Gain to the input of a source in series with each op-amp's non-inverting input.

    With the virtual ground at e, every capacitor on it carries e as well, so
    e enters the charge equation of its group as K e with
    K = (integrating + unswitched)(1 - z^-1) + the sum of Cs over the switched branches.
    """
    config = design.config
    realisations = design.realisations(which)
    low, high = config.noise_band_hz
    frequencies = np.concatenate([[0.0, high], band_grid(config)])
    delay = np.exp(-2j * np.pi * frequencies / config.fclk_hz)
    data = transfers([effective_values(r.quantised) for r in realisations], frequencies, config.fclk_hz)
    result = {}
    for section, realisation, (per_charge, _), referred in zip(design.sections, realisations, data, _referred(data)):
        for group in (1, 2):
            coupling = np.zeros(len(frequencies), dtype=complex)
            for name, capacitor in realisation.quantised.items():
                if BRANCHES[name][0] != group:
                    continue
                if BRANCHES[name][2] in ("fb", "u"):
                    coupling += capacitor.units * (1 - delay)
                else:
                    coupling += capacitor.seen()
            gain = np.abs(per_charge[:, group - 1] * coupling * referred)
            band = gain[2:] ** 2
            grid = frequencies[2:]
            result[f"s{section.index}_i{group}"] = {
                "dc": float(gain[0]),
                "top": float(gain[1]),
                "white_rms": math.sqrt(_band_integral(band, grid) / (high - low)),
                "flicker_rms": math.sqrt(_band_integral(band, grid, flicker=True) / math.log(high / low)),
            }
    return result


def drawn_area_um2(realisations, config):
    """Capacitor area: one square array per section, its empty places and a ring of dummies included."""
    total = 0.0
    for realisation in realisations:
        side = math.ceil(math.sqrt(sum(len(instances(part, config)) for capacitor in realisation.quantised.values()
                                       for part in capacitor.parts())))
        total += ((side + 2) * config.unit_pitch_um) ** 2
    return total


# ---------------------------------------------------------------------------
# netlist data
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


def netlist_branches(design, which="quantised"):
    """Every capacitor of the filter with its nodes and instances, for the templates."""
    count = len(design.sections)
    branches = []
    for section in design.sections:
        nodes = _nodes(section.index, count)
        realisation = section.realisation
        capacitors = realisation.quantised if which == "quantised" else realisation.exact
        for name in (name for name in BRANCHES if name in capacitors):
            capacitor = capacitors[name]
            group, source, kind = BRANCHES[name]
            entry = {
                "section": section.index,
                "name": name,
                "kind": kind,
                "source": nodes[source],
                "x": nodes[f"x{group}"],
                "out": nodes[f"v{group}"],
                "tnetwork": capacitor.tnetwork is not None,
                "parasitic_ff": capacitor.tnode * design.config.unit_ff,
            }
            if capacitor.tnetwork is None:
                entry["parts"] = {"": instances(capacitor.units, design.config)}
            else:
                entry["parts"] = {
                    part: instances(value, design.config) for part, value in zip("abc", capacitor.tnetwork)
                }
            branches.append(entry)
    return branches


def expected_coefficients(design):
    """Charge coefficients solved from the pole pairs, keyed as erisc.scnet reads them."""
    count = len(design.sections)
    result = {}
    for section in design.sections:
        nodes = _nodes(section.index, count)
        for name, value in section.values.items():
            group, source, kind = BRANCHES[name]
            if kind == "fb":
                continue
            result[(nodes[f"v{group}"], nodes[source], kind)] = value / section.values[INTEGRATING[group]]
    return result


# ---------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------

TEMPLATE = "verify/fl_filter.spice.j2"


def render_netlist(design, which, design_file, probe=None):
    # netlist imports synthesis, so its environment is taken here
    from erisc.netlist import environment
    count = len(design.sections)
    opamps = [f"s{section.index}_i{group}" for section in design.sections for group in (1, 2)]
    if probe is not None and probe not in opamps:
        raise SynthError(f"no op-amp {probe!r} to probe, the filter has {', '.join(opamps)}")
    sections = []
    for section in design.sections:
        nodes = _nodes(section.index, count)
        sections.append({
            "index": section.index,
            "q": section.target.q,
            "damping": section.damping,
            "form": section.form,
            "plus1": "VIN" if probe == f"s{section.index}_i1" else "0",
            "plus2": "VIN" if probe == f"s{section.index}_i2" else "0",
            **nodes,
        })
    branches = netlist_branches(design, which)

    # probe view, filter input grounded
    if probe is not None:
        for branch in branches:
            if branch["source"] == "VIN":
                branch["source"] = "0"
    return environment().get_template(TEMPLATE).render(
        source=f"erisc/templates/{TEMPLATE}",
        design_file=design_file,
        which="quantised" if which == "quantised" else "unquantised",
        unit_w=design.config.unit_w_um,
        unit_l=design.config.unit_l_um,
        probe=probe,
        sections=sections,
        branches=branches,
    )


def _capacitor_record(capacitor, config):
    if capacitor.tnetwork is None:
        return {"units": capacitor.units}
    return {"tnetwork": list(capacitor.tnetwork), "tnode_ff": capacitor.tnode * config.unit_ff}


def _assignment(design, realisations, noise):
    config = design.config
    units = sum(realisation.units for realisation in realisations)
    loads = realised_loads(design, realisations)
    return {
        "units": units,
        "pf": units * config.unit_ff / 1000,
        "area_um2": drawn_area_um2(realisations, config),
        "noise_uvrms": noise,
        "spread": max(realisation.spread for realisation in realisations),
        "load_max_pf": max(opamp["load_pf"] for opamp in loads.values()),
        "beta_min": min(opamp["beta_min"] for opamp in loads.values()),
    }


def _budget_table(design):
    """The noise-bounded choice at each budget of the design file's list."""
    rows = []
    combined = combine(design.fronts)
    for budget in design.config.noise_budgets_uvrms:
        try:
            _, power, chosen = choose(combined, budget, design.exact_noise)
        except SynthError as error:
            rows.append({"budget_uvrms": budget, "refused": str(error)})
            continue
        rows.append(dict(budget_uvrms=budget, **_assignment(design, list(chosen), math.sqrt(power) * 1e6)))
    return rows


def report(design, design_file):
    """The plain-data record of a synthesis, as written to synth.json."""
    config = design.config
    band = np.linspace(0, DEVIATION_BAND_HZ, 601)
    ideal = np.abs(ideal_response([section.target for section in design.sections], band, config.fclk_hz))

    def deviation(which):
        return float(np.max(np.abs(20 * np.log10(np.abs(design.response(band, which)) / ideal))))

    def record(capacitors):
        return {name: _capacitor_record(c, config) for name, c in capacitors.items()}

    f3db, attenuation = filter_figures(design)
    f3db_exact, attenuation_exact = filter_figures(design, "exact")
    sections = []
    for section in design.sections:
        realisation = section.realisation
        entry = {
            "index": section.index,
            "q": section.target.q,
            "f0_hz": section.target.f0_hz,
            "a1": section.target.a1,
            "a2": section.target.a2,
            "damping": section.damping,
            "form": section.form,
            "dc_gain": section.gain * (1 if section.form == "z^-1" else -1),
            "coefficients": section.values,
            "smallest_units": list(realisation.smallest),
            "capacitors": record(realisation.quantised),
            "exact": record(realisation.exact),
            "errors_pct": realisation.errors,
            "units": realisation.units,
            "spread": realisation.spread,
        }
        for which in ("minimised", "conventional"):
            other = getattr(section, which)
            entry[which] = {
                "smallest_units": list(other.smallest),
                "capacitors": record(other.quantised),
                "errors_pct": other.errors,
                "units": other.units,
                "spread": other.spread,
            }
        sections.append(entry)

    noise = {which: switched_noise(design, which) for which in ("quantised", "minimised", "conventional")}
    assignments = {
        "noise_bounded": _assignment(design, design.realisations("quantised"), noise["quantised"]["total_uvrms"]),
        "minimised": _assignment(design, design.realisations("minimised"), noise["minimised"]["total_uvrms"]),
        "conventional": _assignment(design, design.realisations("conventional"),
                                    noise["conventional"]["total_uvrms"]),
    }
    return {
        "design_file": design_file,
        "filter": {
            "order": config.order,
            "f3db_hz": config.f3db_hz,
            "fclk_hz": config.fclk_hz,
            "prewarped_f0_hz": prewarp(config.f3db_hz, config.fclk_hz) / (2 * math.pi),
        },
        "unit": {"w_um": config.unit_w_um, "l_um": config.unit_l_um, "c_ff": config.unit_ff,
                 "pitch_um": config.unit_pitch_um},
        "tnode": {
            "bottom_plate_ff_per_unit": bottom_plate_ff(config.unit_w_um, config.unit_l_um),
            "switch_ff": config.tnode_switch_ff,
            "route_um": config.tnode_route_um,
            "route_ff_per_um": route_ff_per_um(),
        },
        "spread_limit": config.spread_limit,
        "sections": sections,
        "totals": {which: {"units": entry["units"], "pf": entry["pf"]} for which, entry in assignments.items()},
        "assignments": assignments,
        "spread": {which: entry["spread"] for which, entry in assignments.items()},
        "f3db_hz": f3db,
        "atten_300_db": attenuation,
        "unquantised": {"f3db_hz": f3db_exact, "atten_300_db": attenuation_exact},
        "deviation_band_hz": DEVIATION_BAND_HZ,
        "deviation_db": deviation("quantised"),
        "deviation_unquantised_db": deviation("exact"),
        "numerator_forms_tried": design.forms_tried,
        "levels": [{"v1": first, "v2": second} for first, second in design.levels],
        "levels_quantised": [{"v1": first, "v2": second}
                             for first, second in levels(design.section_values("quantised"), config.fclk_hz)],
        "noise": {
            "band_hz": list(config.noise_band_hz),
            "temperature_k": config.noise_temperature_k,
            "budget_uvrms": config.noise_budget_uvrms,
            "branches": noise["quantised"]["branches"],
            "total_uvrms": noise["quantised"]["total_uvrms"],
            "budgets": _budget_table(design),
        },
        "noise_gains": noise_gains(design),
        "opamps": opamp_loads(design),
        "charge_coefficients": [
            {"out": out, "source": source, "kind": kind, "ratio": ratio}
            for (out, source, kind), ratio in expected_coefficients(design).items()
        ],
    }


def _units_text(record):
    if "units" in record:
        return f"{record['units']:g}"
    return "T " + "/".join(f"{part:g}" for part in record["tnetwork"])


def _capacitor_rows(sections, key=None):
    rows = []
    for section in sections:
        source = section if key is None else section[key]
        cells = [_units_text(source["capacitors"][name]) if name in source["capacitors"] else ""
                 for name in "DCEGHBAFI"]
        rows.append(f"| {section['index']} | {section['q']:.4f} | {section['damping']} | {section['form']} | "
                    + " | ".join(cells) + f" | {source['units']:g} | {source['spread']:.2f} |")
    return rows


def summary(record):
    """synth.md, a short report of one synthesis."""
    header = ["| section | Q | damping | numerator | D | C | E | G | H | B | A | F | I | units | spread |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    noise = record["noise"]
    low, high = noise["band_hz"]
    lines = [
        f"# Synthesis of {Path(record['design_file']).stem}",
        "",
        "Generated by erisc synth from " + record["design_file"] + ".",
        "",
        "## 1. Sections",
        "",
        "The noise-bounded capacitors below are the ones the netlists carry, listed in cascade order.",
        "T a/b/c is a T-network with its two series capacitors and its shunt, in units. The spread",
        f"is the largest ratio of drawn capacitors within one integrator group (limit {record['spread_limit']:g}).",
        "",
    ] + header + _capacitor_rows(record["sections"]) + [
        "",
        "The area-minimised assignment, without the noise budget, is listed below.",
        "",
    ] + header + _capacitor_rows(record["sections"], "minimised") + [
        "",
        "The numerator forms tried are listed below with the units of their noise-bounded assignment.",
        "The first section keeps the z^-1 form in both, because its input is not held during p2.",
        "",
        "| numerator form | units |",
        "|---|---|",
    ]
    for form, units in record["numerator_forms_tried"].items():
        lines.append(f"| {form} | {units} |")

    unit = record["unit"]
    lines += [
        "",
        "## 2. Assignments",
        "",
        f"The unit capacitor is a cap_cmim of {unit['w_um']:g} um x {unit['l_um']:g} um, {unit['c_ff']:.2f} fF. The drawn",
        f"area counts each section as one square array at a pitch of {unit['pitch_um']:g} um, its empty places",
        "and a ring of dummies included. The noise is the switched-capacitor noise referred to the",
        f"input over {low:g} to {high:g} Hz at {noise['temperature_k']:g} K. The conventional assignment has equal",
        "integrating and equal coupling capacitors and no T-networks, and does not hold the spread limit.",
        "",
        "| assignment | units | pF | area (um2) | noise (uVrms) | spread | largest load (pF) | least beta |",
        "|---|---|---|---|---|---|---|---|",
    ]
    names = {"noise_bounded": "noise-bounded", "minimised": "area-minimised", "conventional": "conventional"}
    for key, name in names.items():
        entry = record["assignments"][key]
        lines.append(f"| {name} | {entry['units']:g} | {entry['pf']:.2f} | {entry['area_um2']:.0f} | "
                     f"{entry['noise_uvrms']:.1f} | {entry['spread']:.2f} | {entry['load_max_pf']:.3f} | "
                     f"{entry['beta_min']:.3f} |")
    lines += [
        "",
        "The noise-bounded choice at other budgets is listed below.",
        "",
        "| budget (uVrms) | units | pF | area (um2) | noise (uVrms) | largest load (pF) | least beta |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in noise["budgets"]:
        if "refused" in row:
            lines.append(f"| {row['budget_uvrms']:g} | not met | | | | | |")
            continue
        lines.append(f"| {row['budget_uvrms']:g} | {row['units']:g} | {row['pf']:.2f} | {row['area_um2']:.0f} | "
                     f"{row['noise_uvrms']:.1f} | {row['load_max_pf']:.3f} | {row['beta_min']:.3f} |")

    lines += [
        "",
        "## 3. Noise",
        "",
        f"Each switched branch of the chosen assignment is listed below (budget {noise['budget_uvrms']:g} uVrms). Cs is",
        "the capacitance that the virtual ground sees through the branch while it dumps.",
        "",
        "| section | branch | Cs (units) | noise (uVrms) |",
        "|---|---|---|---|",
    ]
    for branch in noise["branches"]:
        lines.append(f"| {branch['section']} | {branch['name']} | {branch['seen_units']:.3f} | {branch['uvrms']:.1f} |")
    lines += [
        f"| total | | | {noise['total_uvrms']:.1f} |",
        "",
        "The gain of each op-amp's input noise to the filter input is listed below, at DC, at the",
        "top of the band, and as band-rms figures for white and for 1/f noise.",
        "",
        f"| op-amp | DC | {high:g} Hz | white, band rms | 1/f, band rms |",
        "|---|---|---|---|---|",
    ]
    for name, gain in record["noise_gains"].items():
        lines.append(f"| {name} | {gain['dc']:.3f} | {gain['top']:.3f} | {gain['white_rms']:.3f} | {gain['flicker_rms']:.3f} |")

    lines += [
        "",
        "## 4. Response",
        "",
        "The figures below are those of the quantised capacitors, with the unquantised design beside them.",
        "",
        "| figure | quantised | unquantised |",
        "|---|---|---|",
        f"| f3db (Hz) | {record['f3db_hz']:.3f} | {record['unquantised']['f3db_hz']:.3f} |",
        f"| attenuation at 300 Hz (dB) | {record['atten_300_db']:.2f} | {record['unquantised']['atten_300_db']:.2f} |",
        f"| largest deviation from the ideal, 0 to {record['deviation_band_hz']:g} Hz (dB) | "
        f"{record['deviation_db']:.3f} | {record['deviation_unquantised_db']:.3f} |",
        "",
        "## 5. Op-amps",
        "",
        "Each op-amp's load and smallest feedback factor are taken over both phases, without its own",
        "input capacitance. The level is the peak of its output over the peak of the filter output,",
        "with the quantised capacitors.",
        "",
        "| op-amp | output | load (pF) | beta_min | level |",
        "|---|---|---|---|---|",
    ]
    quantised_levels = {}
    for index, level in enumerate(record["levels_quantised"], 1):
        quantised_levels[f"s{index}_i1"] = level["v1"]
        quantised_levels[f"s{index}_i2"] = level["v2"]
    for name, opamp in record["opamps"].items():
        lines.append(f"| {name} | {opamp['output']} | {opamp['load_pf']:.3f} | {opamp['beta_min']:.3f} | "
                     f"{quantised_levels[name]:.3f} |")
    return "\n".join(lines) + "\n"


def write(design_path, out_dir):
    """Run synthesis on a design file and write its record, report and netlists."""
    import json

    data = load_design(design_path)
    design = synthesise(data)
    design_name = Path(design_path).as_posix()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    record = report(design, design_name)
    written = []
    for name, text in (
        ("synth.json", json.dumps(record, indent=1) + "\n"),
        ("synth.md", summary(record)),
        ("fl_filter.spice", render_netlist(design, "quantised", design_name)),
        ("fl_filter_exact.spice", render_netlist(design, "exact", design_name)),
    ):
        (out_dir / name).write_text(text)
        written.append(out_dir / name)
    return written
