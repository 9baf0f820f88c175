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
    "tnode_parasitic_ff": float,
    "smallest_units_step": float,
    "smallest_units_max": float,
    "f0_tolerance_pct": float,
    "q_tolerance_pct": float,
    "gain_tolerance_pct": float,
    "f3db_tolerance_pct": float,
    "atten_300_db_min": float,
    "vout_load_pf": float,
}
CMIM_AREA_FF = 1.5
CMIM_PERIMETER_FF = 0.04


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
    tnode_parasitic_ff: float
    smallest_units_step: float
    smallest_units_max: float
    f0_tolerance_pct: float
    q_tolerance_pct: float
    gain_tolerance_pct: float
    f3db_tolerance_pct: float
    atten_300_db_min: float
    vout_load_pf: float

    @property
    def unit_ff(self):
        return cmim_ff(self.unit_w_um, self.unit_l_um)


def cmim_ff(w_um, l_um):
    return CMIM_AREA_FF * w_um * l_um + CMIM_PERIMETER_FF * 2 * (w_um + l_um)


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
        elif not isinstance(value, str):
            raise SynthError(f"synth.{key}: expected a string, got {value!r}")
        values[key] = value
    if values["numerator"] not in ("auto",) + FORMS:
        raise SynthError(f"synth.numerator: '{values['numerator']}' is not auto, z^-1 or bilinear")
    if values["spread_limit"] <= 1:
        raise SynthError("synth.spread_limit: must be above 1")
    if values["smallest_units_max"] < 1:
        raise SynthError("synth.smallest_units_max: must be at least 1")

    order, f3db_hz, fclk_hz = filt["order"], filt["f3db_hz"], filt["fclk_hz"]
    _check_spec(order, f3db_hz, fclk_hz)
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

    def effective(self, tnode_units):
        if self.tnetwork is None:
            return self.units
        a, b, c = self.tnetwork
        return tnetwork_value(a, b, c + tnode_units)

    def drawn(self):
        return sum(self.tnetwork) if self.tnetwork else self.units

    def parts(self):
        if self.tnetwork is None:
            return [self.units]
        return list(self.tnetwork)

    def rounded(self):
        if self.tnetwork is None:
            return Capacitor(self.name, max(1, round(self.units)))
        return Capacitor(self.name, tnetwork=tuple(max(1, round(part)) for part in self.tnetwork))


def tnetwork_value(a, b, c):
    """Effective capacitance of a T-network, c holding everything from the T-node to ground."""
    return a * b / (a + b + c)


def realise_group(ratios, integrating, smallest, spread_limit, tnode_units, tnetworks=True):
    """Unit values of one integrator group, its smallest capacitor at `smallest` units.

    Branches below 1/spread_limit of the integrating capacitor become
    T-networks with both series capacitors at the smallest value. The
    integrating capacitor then takes the value that minimises the total,
    D = sqrt(sum(Ca^2 / r_T) / (1 + sum(r_plain))), within the bounds that keep
    every plain capacitor and every T shunt at or above the smallest.
    """
    switched = [name for name in ratios if name != integrating and BRANCHES[name][2] in ("nd", "id")]
    tee = {name for name in switched if tnetworks and ratios[name] < 1 / spread_limit}
    while True:
        plain = [name for name in ratios if name != integrating and name not in tee]
        low = max([smallest] + [smallest / ratios[name] for name in plain])
        if not tee:
            value = low
            break
        high = min(smallest ** 2 / (ratios[name] * (3 * smallest + tnode_units)) for name in tee)
        if low <= high:
            best = math.sqrt(sum(smallest ** 2 / ratios[name] for name in tee) / (1 + sum(ratios[name] for name in plain)))
            value = min(max(best, low), high)
            break
        tee.discard(max(tee, key=lambda name: ratios[name]))

    capacitors = {integrating: Capacitor(integrating, value)}
    for name in plain:
        capacitors[name] = Capacitor(name, ratios[name] * value)
    for name in tee:
        shunt = smallest ** 2 / (ratios[name] * value) - 2 * smallest - tnode_units
        capacitors[name] = Capacitor(name, tnetwork=(smallest, smallest, shunt))

    # letter order, because the T-networks come from a set
    return {name: capacitors[name] for name in BRANCHES if name in capacitors}


def group_ratios(values, group):
    integrating = values[INTEGRATING[group]]
    return {name: value / integrating for name, value in values.items()
            if BRANCHES[name][0] == group and value > 0}


def effective_values(capacitors, tnode_units):
    return {name: capacitor.effective(tnode_units) for name, capacitor in capacitors.items()}


# ---------------------------------------------------------------------------
# quantisation
# ---------------------------------------------------------------------------

@dataclass
class Realisation:
    exact: dict
    quantised: dict
    smallest: tuple
    errors: dict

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


def _misses(errors, config):
    limits = {"f0": config.f0_tolerance_pct, "q": config.q_tolerance_pct, "gain": config.gain_tolerance_pct}
    return {name: abs(value) / limits[name] for name, value in errors.items() if abs(value) > limits[name]}


def _steps(config):
    count = int(math.floor((config.smallest_units_max - 1) / config.smallest_units_step + 1e-9)) + 1
    return [1 + k * config.smallest_units_step for k in range(count)]


def realise_section(index, values, config, conventional=False, steps=None):
    """Capacitors of one section, the smallest raised step by step until its figures hold."""
    tnode_units = config.tnode_parasitic_ff / config.unit_ff
    reference = section_figures(values, config.fclk_hz)
    steps = steps or _steps(config)

    if conventional:
        candidates = [(m, m) for m in steps]
    else:
        candidates = [(m1, m2) for m1 in steps for m2 in steps]

    best, worst = None, None
    for smallest in candidates:
        if conventional:
            least = min(values.values())
            exact = {name: Capacitor(name, value / least * smallest[0]) for name, value in values.items()}
        else:
            exact = {}
            for group in (1, 2):
                exact.update(realise_group(group_ratios(values, group), INTEGRATING[group],
                                           smallest[group - 1], config.spread_limit, tnode_units))
        quantised = {name: capacitor.rounded() for name, capacitor in exact.items()}
        errors = _errors(effective_values(quantised, tnode_units), reference, config.fclk_hz)
        misses = _misses(errors, config)
        candidate = Realisation(exact, quantised, smallest, errors)
        if misses:
            score = max(misses.values())
            if worst is None or score < worst[0]:
                worst = (score, candidate, max(misses, key=misses.get))
            continue
        if best is None or (candidate.units, sum(smallest)) < (best.units, sum(best.smallest)):
            best = candidate

    if best is None:
        _, candidate, figure = worst
        limit = {"f0": config.f0_tolerance_pct, "q": config.q_tolerance_pct, "gain": config.gain_tolerance_pct}[figure]
        smallest = "/".join(f"{value:g}" for value in candidate.smallest)
        raise SynthError(
            f"section {index}: {figure} misses its limit of {limit:g} % at every step up to the maximum "
            f"of {steps[-1]:g} units (closest {candidate.errors[figure]:+.3f} % with the "
            f"smallest capacitors at {smallest} units)"
        )
    return best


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
    conventional: Realisation = None


@dataclass
class Design:
    config: Settings
    sections: list
    output_peak: float
    levels: list = field(default_factory=list)
    forms_tried: dict = field(default_factory=dict)

    @property
    def tnode_units(self):
        return self.config.tnode_parasitic_ff / self.config.unit_ff

    def section_values(self, which="quantised"):
        result = []
        for section in self.sections:
            if which == "ideal":
                result.append(section.values)
                continue
            realisation = section.conventional if which == "conventional" else section.realisation
            capacitors = realisation.exact if which == "exact" else realisation.quantised
            result.append(effective_values(capacitors, self.tnode_units))
        return result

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


def _build(targets, dampings, forms, config):
    values, gains, output_peak = scale(targets, dampings, forms, config.fclk_hz)
    sections = []
    for k, target in enumerate(targets):
        realisation = realise_section(k + 1, values[k], config)
        sections.append(Section(k + 1, target, dampings[k], forms[k], gains[k], values[k], realisation))
    design = Design(config, sections, output_peak)
    design.levels = levels(design.section_values("exact"), config.fclk_hz)
    return design


def _add_conventional(design):
    """Equal integrating and equal coupling capacitors, no T-networks, for comparison."""
    for section in design.sections:
        target = section.target
        gain = _gain_parameter(target, section.gain, section.form)
        probe = match(target.a1, target.a2, gain, section.damping, section.form, 1.0)
        equal = match(target.a1, target.a2, gain, section.damping, section.form, math.sqrt(probe["C"]))
        section.conventional = realise_section(section.index, equal, design.config, conventional=True,
                                               steps=_conventional_steps(design.config))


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


def _branch_loads(capacitor, kind, tnode_units):
    """Capacitance seen at the source and at the virtual ground while the branch is connected."""
    if capacitor.tnetwork is None:
        return capacitor.units, capacitor.units
    a, b, c = capacitor.tnetwork
    c += tnode_units
    # The T-node is reset in p1, so a source sampling in p1 sees Ca alone.
    source = a if kind == "nd" else _series(a, b + c)
    return source, _series(b, a + c)


def _add(table, key, value):
    table[key] = table.get(key, 0.0) + value


def opamp_loads(design):
    """Load capacitance and feedback factor of every op-amp, per phase."""
    unit_pf = design.config.unit_ff / 1000
    count = len(design.sections)
    source_load, ground_load, feedback, integrating, owner = {}, {}, {}, {}, {}

    for section in design.sections:
        nodes = _nodes(section.index, count)
        for group in (1, 2):
            out = nodes[f"v{group}"]
            owner[out] = f"s{section.index}_i{group}"
            integrating[out] = section.realisation.quantised[INTEGRATING[group]].units
            for phase in ("p1", "p2"):
                feedback[(out, phase)] = integrating[out]
        for name, capacitor in section.realisation.quantised.items():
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
                c += design.tnode_units
                total = a + b + c
                _add(feedback, (out, "p2"), a * b / total)
                _add(source_load, (out, "p2"), a * c / total)
                _add(ground_load, (out, "p2"), b * c / total)
                continue

            at_source, at_ground = _branch_loads(capacitor, kind, design.tnode_units)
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
            load_pf = load * unit_pf + (design.config.vout_load_pf if out == "VOUT" else 0.0)
            phases[phase] = {"load_pf": load_pf, "beta": around / (around + others)}
        result[name] = {
            "output": out,
            "integrating_pf": integrating[out] * unit_pf,
            "load_pf": max(value["load_pf"] for value in phases.values()),
            "beta_min": min(value["beta"] for value in phases.values()),
            "phases": phases,
        }
    return result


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
                "parasitic_ff": design.config.tnode_parasitic_ff,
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


def render_netlist(design, which, design_file):
    # netlist imports synthesis, so its environment is taken here
    from erisc.netlist import environment
    count = len(design.sections)
    sections = []
    for section in design.sections:
        nodes = _nodes(section.index, count)
        sections.append({
            "index": section.index,
            "q": section.target.q,
            "damping": section.damping,
            "form": section.form,
            **nodes,
        })
    return environment().get_template(TEMPLATE).render(
        source=f"erisc/templates/{TEMPLATE}",
        design_file=design_file,
        which="quantised" if which == "quantised" else "unquantised",
        unit_w=design.config.unit_w_um,
        unit_l=design.config.unit_l_um,
        sections=sections,
        branches=netlist_branches(design, which),
    )


def _capacitor_record(capacitor):
    if capacitor.tnetwork is None:
        return {"units": capacitor.units}
    return {"tnetwork": list(capacitor.tnetwork)}


def _spread(capacitors):
    """Largest ratio of drawn capacitors within one integrator group."""
    spreads = []
    for group in (1, 2):
        parts = [part for capacitor in capacitors.values() if BRANCHES[capacitor.name][0] == group
                 for part in capacitor.parts()]
        spreads.append(max(parts) / min(parts))
    return max(spreads)


def report(design, design_file):
    """The plain-data record of a synthesis, as written to synth.json."""
    config = design.config
    unit_pf = config.unit_ff / 1000
    band = np.linspace(0, DEVIATION_BAND_HZ, 601)
    ideal = np.abs(ideal_response([section.target for section in design.sections], band, config.fclk_hz))

    def deviation(which):
        return float(np.max(np.abs(20 * np.log10(np.abs(design.response(band, which)) / ideal))))

    f3db, attenuation = filter_figures(design)
    f3db_exact, attenuation_exact = filter_figures(design, "exact")
    sections = []
    for section in design.sections:
        realisation, conventional = section.realisation, section.conventional
        sections.append({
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
            "capacitors": {name: _capacitor_record(c) for name, c in realisation.quantised.items()},
            "exact": {name: _capacitor_record(c) for name, c in realisation.exact.items()},
            "errors_pct": realisation.errors,
            "units": realisation.units,
            "spread": _spread(realisation.quantised),
            "conventional": {
                "smallest_units": conventional.smallest[0],
                "capacitors": {name: _capacitor_record(c) for name, c in conventional.quantised.items()},
                "units": conventional.units,
                "spread": _spread(conventional.quantised),
            },
        })

    minimised_units = sum(section["units"] for section in sections)
    conventional_units = sum(section["conventional"]["units"] for section in sections)
    return {
        "design_file": design_file,
        "filter": {
            "order": config.order,
            "f3db_hz": config.f3db_hz,
            "fclk_hz": config.fclk_hz,
            "prewarped_f0_hz": prewarp(config.f3db_hz, config.fclk_hz) / (2 * math.pi),
        },
        "unit": {"w_um": config.unit_w_um, "l_um": config.unit_l_um, "c_ff": config.unit_ff},
        "tnode_parasitic_ff": config.tnode_parasitic_ff,
        "sections": sections,
        "totals": {
            "minimised": {"units": minimised_units, "pf": minimised_units * unit_pf},
            "conventional": {"units": conventional_units, "pf": conventional_units * unit_pf},
        },
        "spread": {
            "minimised": max(section["spread"] for section in sections),
            "conventional": max(section["conventional"]["spread"] for section in sections),
        },
        "f3db_hz": f3db,
        "atten_300_db": attenuation,
        "unquantised": {"f3db_hz": f3db_exact, "atten_300_db": attenuation_exact},
        "deviation_band_hz": DEVIATION_BAND_HZ,
        "deviation_db": deviation("quantised"),
        "deviation_unquantised_db": deviation("exact"),
        "numerator_forms_tried": design.forms_tried,
        "levels": [{"v1": first, "v2": second} for first, second in design.levels],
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


def summary(record):
    """synth.md, a short report of one synthesis."""
    lines = [
        f"# Synthesis of {Path(record['design_file']).stem}",
        "",
        "Generated by erisc synth from " + record["design_file"] + ".",
        "",
        "## 1. Sections",
        "",
        "The sections are listed in cascade order. T a/b/c is a T-network with its two series",
        "capacitors and its shunt, in units.",
        "",
        "| section | Q | damping | numerator | D | C | E | G | H | B | A | F | I | units |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for section in record["sections"]:
        cells = [_units_text(section["capacitors"][name]) if name in section["capacitors"] else ""
                 for name in "DCEGHBAFI"]
        lines.append(f"| {section['index']} | {section['q']:.4f} | {section['damping']} | {section['form']} | "
                     + " | ".join(cells) + f" | {section['units']:g} |")
    totals = record["totals"]
    unit = record["unit"]
    lines += [
        "",
        "The numerator forms tried are listed below with their total units. The first section",
        "keeps the z^-1 form in both, because its input is not held during p2.",
        "",
        "| numerator form | units |",
        "|---|---|",
    ]
    for form, units in record["numerator_forms_tried"].items():
        lines.append(f"| {form} | {units} |")
    lines += [
        "",
        "## 2. Totals",
        "",
        f"The unit capacitor is a cap_cmim of {unit['w_um']:g} um x {unit['l_um']:g} um, {unit['c_ff']:.2f} fF.",
        "",
        "The conventional assignment has equal integrating and equal coupling capacitors and no",
        "T-networks, and is quantised to the same section tolerances as the minimised one.",
        "The spread is the largest ratio of drawn capacitors within one integrator group.",
        "",
        "| assignment | units | pF | largest spread |",
        "|---|---|---|---|",
        f"| minimised | {totals['minimised']['units']:g} | {totals['minimised']['pf']:.3f} | {record['spread']['minimised']:.2f} |",
        f"| conventional | {totals['conventional']['units']:g} | {totals['conventional']['pf']:.3f} | {record['spread']['conventional']:.2f} |",
        "",
        "## 3. Response",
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
        "## 4. Op-amps",
        "",
        "Each op-amp's load and smallest feedback factor are taken over both phases, without its own input capacitance.",
        "",
        "| op-amp | output | load (pF) | beta_min |",
        "|---|---|---|---|",
    ]
    for name, opamp in record["opamps"].items():
        lines.append(f"| {name} | {opamp['output']} | {opamp['load_pf']:.3f} | {opamp['beta_min']:.3f} |")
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
