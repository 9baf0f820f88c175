# ---------------------------------------------------------------------------
# prototype.py  Fleischer-Laker transfer function and Butterworth prototype
# ---------------------------------------------------------------------------

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy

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
ORDER_MAX = 8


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
def _evaluators(module="math"):
    _, caps, result = derive()
    symbols = [caps[name] for name in BRANCHES]
    functions = {}
    for label, (numerator, denominator) in result.items():
        functions[label] = (
            sympy.lambdify(symbols, numerator, module),
            sympy.lambdify(symbols, denominator, module),
        )
    return functions


def polynomials(values, node="v2"):
    """(b, a) in powers of z^-1 of one section, from capacitor values by letter."""
    numerator, denominator = _evaluators()[node]
    arguments = [float(values.get(name, 0.0)) for name in BRANCHES]
    return np.array(numerator(*arguments), dtype=float), np.array(denominator(*arguments), dtype=float)


def polynomial_arrays(values, node="v2"):
    """polynomials() over arrays of capacitor values that broadcast together, as coefficient lists."""
    numerator, denominator = _evaluators("numpy")[node]
    arguments = [values.get(name, 0.0) for name in BRANCHES]
    shape = np.broadcast_shapes(*(np.shape(argument) for argument in arguments))
    expand = lambda terms: [np.broadcast_to(np.asarray(term, dtype=float), shape) for term in terms]
    return expand(numerator(*arguments)), expand(denominator(*arguments))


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


def check_spec(order, f3db_hz, fclk_hz):
    if isinstance(order, bool) or not isinstance(order, int):
        raise SynthError(f"order {order!r} is not a whole number")
    if order < 2:
        raise SynthError(f"order {order} is below 2")
    if order % 2:
        raise SynthError(f"order {order} is odd, and a cascade of biquads realises only even orders")
    if order > ORDER_MAX:
        raise SynthError(f"order {order} is above {ORDER_MAX}, the highest order synthesis is tested at")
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
    check_spec(order, f3db_hz, fclk_hz)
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


def pole_figures_array(a1, a2, fclk_hz):
    """pole_figures over arrays, from the bilinear map's closed form.

    With k = 2 fclk, 1 + a1 + a2 = 4 w0^2 / a0, 1 - a1 + a2 = 4 k^2 / a0 and
    1 - a2 = 2 k w0 / (Q a0). A pair of real poles gives Q below 0.5 and a
    pair that is not stable gives a Q that is negative or not finite.
    """
    k = 2 * fclk_hz
    with np.errstate(divide="ignore", invalid="ignore"):
        omega = k * np.sqrt((1 + a1 + a2) / (1 - a1 + a2))
        q = omega * (1 - a1 + a2) / (k * 2 * (1 - a2))
    return omega / (2 * math.pi), q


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


def edge_and_attenuation(response_function, fclk_hz, f3db_hz, stop_hz):
    """-3 dB edge (bisection on the magnitude) and attenuation at stop_hz below DC."""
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
    attenuation = -20 * math.log10(abs(response_function(np.array([float(stop_hz)]))[0]) / dc)
    return 0.5 * (low + high), attenuation


