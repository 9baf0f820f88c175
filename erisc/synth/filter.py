# ---------------------------------------------------------------------------
# filter.py  sections, scaling and the whole filter
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from erisc.synth.loads import phase_loads
from erisc.synth.noise import (ESTIMATE_MARGIN, choose, combine, estimated_noise, front, noise_weights,
                               section_noise, switched_noise)
from erisc.synth.prototype import (FORMS, PEAK_POINTS, SynthError, Target, edge_and_attenuation, match,
                                   polynomials, prototype, section_response)
from erisc.synth.quantise import Realisation, conventional_section, effective_values, search_section
from erisc.synth.settings import Settings, settings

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
# filter
# ---------------------------------------------------------------------------

SHARES = (1.0, 0.5, 0.25)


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
    fronts: dict = field(default_factory=dict)
    searches: list = field(default_factory=list)
    section_searches: list = field(default_factory=list)
    conventional_miss: str = None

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

    def with_realisations(self, chosen):
        return Design(self.config, [Section(s.index, s.target, s.damping, s.form, s.gain, s.values, candidate)
                                    for s, candidate in zip(self.sections, chosen)], self.output_peak)

    def exact_noise(self, chosen):
        """Input-referred switched-capacitor noise power of one candidate per section, in V^2."""
        return (switched_noise(self.with_realisations(chosen))["total_uvrms"] * 1e-6) ** 2

    def section_fronts(self, share):
        if share not in self.fronts:
            self.fronts[share] = [
                section_front(search, self.section_values("ideal"), k + 1, len(self.sections), self.config, share)
                for k, search in enumerate(self.section_searches)]
        return self.fronts[share]

    def choose(self, budget_uvrms):
        """One set per section, the fewest units that hold the noise budget and the filter's target.

        When no set on the front meets the target, the section tolerances are
        cut to the shares of SHARES in turn, and the first refusal is raised if
        none serves.
        """
        first = None
        for share in SHARES:
            fronts = self.section_fronts(share)
            if not all(fronts):
                continue
            try:
                return choose(combine(fronts), budget_uvrms, self.exact_noise, self.target_miss)
            except SynthError as error:
                first = first or error
        raise first

    def target_miss(self, chosen):
        try:
            check_target(self.with_realisations(chosen))
        except SynthError as error:
            return str(error)
        return None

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


def _limit_excess(candidate, index, count, config):
    """(worst share past a limit, op-amp, load, beta) of the candidate's own op-amps; in limits at or below 1."""
    worst = None
    for name, opamp in phase_loads([(index, candidate.quantised)], count, config).items():
        share = max(opamp["load_pf"] / config.opamp_load_max_pf, config.opamp_beta_least / opamp["beta_min"])
        if worst is None or share > worst[0]:
            worst = (share, name, opamp["load_pf"], opamp["beta_min"])
    return worst


def _within_limits(candidate, index, count, config):
    """The candidate's own op-amps inside the load and feedback limits of the design file."""
    return _limit_excess(candidate, index, count, config)[0] <= 1


def _limits_refusal(search, index, count, config):
    closest = min(_limit_excess(search.realisation(position), index, count, config)
                  for position in range(len(search.pairs)))
    _, name, load, beta = closest
    return SynthError(
        f"section {index}: no capacitor set keeps its op-amps within {config.opamp_load_max_pf:g} pF and a "
        f"feedback factor of {config.opamp_beta_least:g} (closest {name} with {load:.4f} pF and beta {beta:.4f})")


def section_front(search, values, index, count, config, share=1.0):
    """Allowed sets of one section on the front of units against noise, its tolerances cut to share.

    The search ranks by an estimate whose weights come from the unquantised
    section, a few per cent either side of the quantised figure. Sets within
    the estimate's margin of the front are ranked again on their own
    quantised transfer before the front is taken.
    """
    allowed = search.front(lambda candidate: _within_limits(candidate, index, count, config), ESTIMATE_MARGIN,
                           share)
    for candidate in allowed:
        candidate.noise_v2 = section_noise(values, index, candidate.quantised, config)
    return front(allowed, lambda candidate: candidate.units, lambda candidate: candidate.noise_v2)


def _build(targets, dampings, forms, config):
    values, gains, output_peak = scale(targets, dampings, forms, config.fclk_hz)
    count = len(targets)
    weights = noise_weights(values, config)
    sections, searches, fronts, counts = [], [], [], []
    for k, target in enumerate(targets):
        search = search_section(k + 1, values[k], config,
                                lambda capacitors, k=k: estimated_noise(capacitors, weights[k], config))
        allowed = section_front(search, values, k + 1, count, config)
        if not allowed:
            raise _limits_refusal(search, k + 1, count, config)
        searches.append(search)
        fronts.append(allowed)
        counts.append({"candidates": search.count, "passing": len(search.pairs),
                       "group_sets": [len(search.first.sets), len(search.second.sets)],
                       "searched_to_units": search.searched_to})
        sections.append(Section(k + 1, target, dampings[k], forms[k], gains[k], values[k], None))
    design = Design(config, sections, output_peak, fronts={1.0: fronts}, searches=counts,
                    section_searches=searches)

    _, _, chosen = design.choose(config.noise_budget_uvrms)
    _, _, minimised = design.choose(math.inf)
    for section, candidate, cheapest in zip(sections, chosen, minimised):
        section.realisation = candidate
        section.minimised = cheapest
    design.levels = levels(design.section_values("exact"), config.fclk_hz)
    return design


def _add_conventional(design):
    """Equal integrating and equal coupling capacitors, no T-networks, for comparison.

    Like the chosen assignment it must meet the filter's target, so its
    section tolerances are cut to the shares of SHARES until it does. When
    none serves, the sets at the full tolerances stand and the report says
    that they miss the target.
    """
    steps = _conventional_steps(design.config)
    equal = []
    for section in design.sections:
        target = section.target
        gain = _gain_parameter(target, section.gain, section.form)
        probe = match(target.a1, target.a2, gain, section.damping, section.form, 1.0)
        equal.append(match(target.a1, target.a2, gain, section.damping, section.form, math.sqrt(probe["C"])))
    results = []
    for share in SHARES:
        try:
            sets = [conventional_section(section.index, values, design.config, steps, share)
                    for section, values in zip(design.sections, equal)]
        except SynthError:
            continue
        results.append((sets, design.target_miss(sets)))
        if results[-1][1] is None:
            break
    if not results:
        raise SynthError("conventional assignment: no set holds the section tolerances up to 100 units")
    sets, design.conventional_miss = next((result for result in results if result[1] is None), results[0])
    for section, realisation in zip(design.sections, sets):
        section.conventional = realisation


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
    # Each form is held to the target before the cheaper one is taken, because
    # the z^-1 numerator bends the response at low clock ratios.
    chosen = FORMS if config.numerator == "auto" else (config.numerator,)
    candidates, tried, built = [], {}, {}
    for form in chosen:
        # A one-section filter takes the z^-1 form in both layouts, so it is built once.
        layout = tuple(layouts[form])
        if layout in built:
            tried[form] = f"the same sections as the {built[layout]} form"
            continue
        built[layout] = form
        try:
            candidate = _build(targets, dampings, layouts[form], config)
            check_target(candidate)
        except SynthError as error:
            tried[form] = str(error)
            continue
        candidates.append(candidate)
        tried[form] = sum(section.realisation.units for section in candidate.sections)
    if not candidates:
        if len(tried) == 1:
            raise SynthError(next(iter(tried.values())))
        raise SynthError(" / ".join(f"{form} form: {reason}" for form, reason in tried.items()))
    design = min(candidates, key=lambda candidate: sum(s.realisation.units for s in candidate.sections))
    _add_conventional(design)
    design.forms_tried = tried
    return design


def filter_figures(design, which="quantised"):
    config = design.config
    return edge_and_attenuation(lambda f: design.response(f, which), config.fclk_hz, config.f3db_hz,
                                config.stopband_hz)


def check_target(design):
    config = design.config
    f3db, attenuation = filter_figures(design)
    tolerance = config.f3db_hz * config.f3db_tolerance_pct / 100
    # written so that a figure that is not a number fails rather than passes
    if not abs(f3db - config.f3db_hz) <= tolerance:
        raise SynthError(f"filter: f3db {f3db:.3f} Hz is outside {config.f3db_hz:g} +- {tolerance:g} Hz")
    if not attenuation >= config.stopband_db_min:
        raise SynthError(f"filter: attenuation at {config.stopband_hz:g} Hz {attenuation:.2f} dB is below "
                         f"{config.stopband_db_min:g} dB")
    return f3db, attenuation


