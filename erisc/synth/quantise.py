# ---------------------------------------------------------------------------
# quantise.py  capacitor realisation and the quantiser search
# ---------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy as np

from erisc.synth.prototype import (BRANCHES, INTEGRATING, SynthError, pole_figures, pole_figures_array,
                                   polynomial_arrays, polynomials)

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


def tnetwork_shunt(a, b, ratio, integrating, tnode_units):
    """Drawn shunt that sets a T-network of series parts a and b to a ratio of its integrating capacitor."""
    return a * b / (ratio * integrating) - a - b - tnode_units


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
        shunt = tnetwork_shunt(m, m, ratios[name], value, tnode_units)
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
        if parts:
            spreads.append(max(parts) / min(parts))
    return max(spreads)


# ---------------------------------------------------------------------------
# section figures and tolerances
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


def _misses(errors, config, share=1.0):
    limits = {name: value * share for name, value in _limits(config).items()}
    return {name: abs(value) / limits[name] for name, value in errors.items() if abs(value) > limits[name]}


def _steps(config):
    count = int(math.floor((config.smallest_units_max - 1) / config.smallest_units_step + 1e-9)) + 1
    return [1 + k * config.smallest_units_step for k in range(count)]


def check_ratios(index, values, config):
    """Refuse a branch ratio that no drawn set within the spread limit reaches.

    A T-network with its parts counted as drawn reaches at best
    Ca Cb / ((Ca + Cb + Cc) D) = 1 / (S (S + 2)) for spread limit S, with
    Ca = Cb at the smallest capacitor and Cc and D at S times it. The T-node
    parasitic would reach a little further, but no design leans on an
    estimate.
    """
    limit = config.spread_limit
    bound = 1 / (limit * (limit + 2))
    for group in (1, 2):
        for name, ratio in group_ratios(values, group).items():
            kind = BRANCHES[name][2]
            if kind == "fb":
                continue
            if ratio > limit:
                raise SynthError(f"section {index}: branch {name} needs {ratio:.4g} times its integrating "
                                 f"capacitor, above the spread limit of {limit:g}")
            if kind == "u" and ratio < 1 / limit:
                raise SynthError(f"section {index}: unswitched branch {name} needs a ratio of {ratio:.4g} to its "
                                 f"integrating capacitor, below 1/{limit:g} = {1 / limit:.4g}")
            if ratio < bound:
                raise SynthError(f"section {index}: branch {name} needs a ratio of {ratio:.4g} to its integrating "
                                 f"capacitor, below the T-network bound 1/(S(S+2)) = {bound:.4g} of spread limit "
                                 f"{limit:g}")


# ---------------------------------------------------------------------------
# quantiser search
# ---------------------------------------------------------------------------
# Each integrator group is searched on its own. Around the analytic set of
# every step the integrating capacitor moves through a window of whole units,
# and every other capacitor and T-network part is rounded down and up. The
# transfer function depends on each group only through its ratios to the
# integrating capacitor, so the sections' f0, Q and gain come from arrays of
# group-1 rows against group-2 rows.

PAIR_BLOCK = 1 << 18
FIGURES    = ("f0", "q", "gain")


@dataclass
class GroupSets:
    """Quantised sets of one integrator group, one row a set."""
    names: list
    sets: list
    exact: list
    found_at: list
    ratios: np.ndarray
    units: np.ndarray
    spread: np.ndarray
    smallest: np.ndarray
    noise_v2: np.ndarray

    def rows(self, start, stop):
        return GroupSets(self.names, self.sets[start:stop], self.exact[start:stop], self.found_at[start:stop],
                         self.ratios[start:stop], self.units[start:stop], self.spread[start:stop],
                         self.smallest[start:stop], self.noise_v2[start:stop])


def within_spread(parts, limit):
    return max(parts) <= limit * min(parts) * (1 + 1e-12)


def _choices(value):
    low = max(1, math.floor(value + 1e-9))
    high = max(1, math.ceil(value - 1e-9))
    return (low,) if low == high else (low, high)


def rounded_sets(exact, ratios, integrating, config):
    """Every whole-unit set around one analytic group set.

    The analytic set is rounded down and up capacitor by capacitor. Then the
    integrating capacitor moves through the window of whole units around its
    analytic value, and every other capacitor is rounded down and up from its
    ratio to that value.
    """
    analytic = exact[integrating].units
    centre = max(1, round(analytic))
    window = config.integrating_window_units
    anchors = [(value, analytic) for value in _choices(analytic)]
    anchors += [(value, value) for value in range(max(1, centre - window), centre + window + 1)]
    for value, scale in anchors:
        options = [[Capacitor(integrating, value)]]
        for name, capacitor in exact.items():
            if name == integrating:
                continue
            if capacitor.tnetwork is None:
                options.append([Capacitor(name, units) for units in _choices(ratios[name] * scale)])
                continue
            branch = []
            for a in _choices(capacitor.tnetwork[0]):
                for b in _choices(capacitor.tnetwork[1]):
                    tnode = config.tnode_units(b)
                    for c in _choices(tnetwork_shunt(a, b, ratios[name], scale, tnode)):
                        branch.append(Capacitor(name, tnetwork=(a, b, c), tnode=tnode))
            options.append(branch)
        for combination in itertools.product(*options):
            yield {capacitor.name: capacitor for capacitor in combination}


def group_sets(values, group, config, noise, steps):
    """The quantised sets of one group over every step, each once, within the spread limit."""
    ratios = group_ratios(values, group)
    integrating = INTEGRATING[group]
    names = [name for name in BRANCHES if name in ratios]
    seen = set()
    rows = []
    for step, smallest in enumerate(steps):
        exact = realise_group(ratios, integrating, smallest, config.spread_limit, config.tnode_units(smallest))
        if exact is None:
            continue
        for candidate in rounded_sets(exact, ratios, integrating, config):
            key = tuple(tuple(candidate[name].parts()) for name in names)
            if key in seen:
                continue
            seen.add(key)
            parts = [part for capacitor in candidate.values() for part in capacitor.parts()]
            if not within_spread(parts, config.spread_limit):
                continue
            rows.append((step, candidate, exact, max(parts) / min(parts), min(parts)))

    count = len(rows)
    ratios_table = np.ones((count, len(names)))
    for row, (_, candidate, _, _, _) in enumerate(rows):
        integrating_units = candidate[integrating].units
        for column, name in enumerate(names):
            ratios_table[row, column] = candidate[name].effective() / integrating_units
    return GroupSets(
        names=names,
        sets=[row[1] for row in rows],
        exact=[row[2] for row in rows],
        found_at=[row[0] for row in rows],
        ratios=ratios_table,
        units=np.array([sum(c.drawn() for c in row[1].values()) for row in rows], dtype=float),
        spread=np.array([row[3] for row in rows], dtype=float),
        smallest=np.array([row[4] for row in rows], dtype=float),
        noise_v2=np.array([noise(row[1]) for row in rows], dtype=float),
    )


def pair_figures(first, second, fclk_hz):
    """f0, Q and DC gain of every group-1 row (axis 0) against every group-2 row (axis 1)."""
    values = {}
    for sets, axis in ((first, 0), (second, 1)):
        for column, name in enumerate(sets.names):
            values[name] = sets.ratios[:, column:column + 1] if axis == 0 else sets.ratios[:, column][None, :]
    b, a = polynomial_arrays(values)
    f0, q = pole_figures_array(a[1] / a[0], a[2] / a[0], fclk_hz)
    gain = (b[0] + b[1] + b[2]) / (a[0] + a[1] + a[2])
    return f0, q, gain


@dataclass
class SectionSearch:
    """The passing pairs of one section's search and what the search covered."""
    first: GroupSets
    second: GroupSets
    reference: tuple
    pairs: np.ndarray
    errors: np.ndarray
    units: np.ndarray
    noise_v2: np.ndarray
    count: int
    searched_to: float
    limits: np.ndarray

    def realisation(self, position):
        i, j = self.pairs[position]
        quantised = dict(self.first.sets[i], **self.second.sets[j])
        exact = dict(self.first.exact[i], **self.second.exact[j])
        order = [name for name in BRANCHES if name in quantised]
        return Realisation(
            exact={name: exact[name] for name in order},
            quantised={name: quantised[name] for name in order},
            smallest=(float(self.first.smallest[i]), float(self.second.smallest[j])),
            errors=dict(zip(FIGURES, (float(value) for value in self.errors[position]))),
            spread=float(max(self.first.spread[i], self.second.spread[j])),
            noise_v2=float(self.noise_v2[position]),
        )

    def front(self, allowed, margin=1.0, share=1.0):
        """Allowed passing sets, cheapest first, that no cheaper allowed set beats on noise by margin or more.

        With share below 1 only sets within that share of each section tolerance take part.
        """
        order = np.lexsort((self.noise_v2, self.units))
        if share < 1:
            inside = np.all(np.abs(self.errors) <= self.limits * share, axis=1)
            order = order[inside[order]]
        noise = self.noise_v2[order]
        result, least, position = [], math.inf, 0
        while position < len(order):
            better = np.nonzero(noise[position:] < least * margin)[0]
            if not len(better):
                break
            position += int(better[0])
            candidate = self.realisation(order[position])
            if allowed(candidate):
                result.append(candidate)
                least = min(least, noise[position])
            position += 1
        return result


def _bounded(first, second, bound, steps, index):
    """Both groups cut at the last step that keeps the pair count within the bound.

    Rows are appended step by step, so found_at rises and a step's rows end
    where searchsorted puts it.
    """
    ends = [(int(np.searchsorted(first.found_at, step, side="right")),
             int(np.searchsorted(second.found_at, step, side="right"))) for step in range(len(steps))]
    one, two = ends[0]
    if one * two > bound:
        raise SynthError(f"section {index}: the first step gives {one * two} candidates, above the search bound "
                         f"of {bound}")
    last = next((step - 1 for step, (one, two) in enumerate(ends) if one * two > bound), len(steps) - 1)
    return first.rows(0, ends[last][0]), second.rows(0, ends[last][1]), steps[last]


def search_section(index, values, config, noise, steps=None):
    """Every quantised set of one section that holds its tolerances and the spread limit.

    noise(capacitors) gives the estimated noise power of one group's set. A
    SynthError names the figure that came closest when no set passes.
    """
    check_ratios(index, values, config)
    steps = steps or _steps(config)
    reference = section_figures(values, config.fclk_hz)
    first = group_sets(values, 1, config, noise, steps)
    second = group_sets(values, 2, config, noise, steps)
    if not len(first.sets) or not len(second.sets):
        raise SynthError(
            f"section {index}: no capacitor set keeps its drawn capacitors within the spread limit of "
            f"{config.spread_limit:g} at any step up to the maximum of {steps[-1]:g} units")
    first, second, searched_to = _bounded(first, second, config.search_candidates_max, steps, index)

    limits = np.array([_limits(config)[figure] for figure in FIGURES])
    block = max(1, PAIR_BLOCK // len(second.sets))
    passing, errors_kept, worst = [], [], None
    for start in range(0, len(first.sets), block):
        part = first.rows(start, start + block)
        f0, q, gain = pair_figures(part, second, config.fclk_hz)
        errors = 100 * np.stack([f0 / reference[0] - 1, q / reference[1] - 1, gain / reference[2] - 1], axis=-1)
        errors = np.where(np.isfinite(errors), errors, np.inf)
        score = np.max(np.abs(errors) / limits, axis=-1)
        rows, columns = np.nonzero(score <= 1)
        passing.append(np.stack([rows + start, columns], axis=-1))
        errors_kept.append(errors[rows, columns])
        closest = np.unravel_index(np.argmin(score), score.shape)
        if worst is None or score[closest] < worst[0]:
            worst = (float(score[closest]), closest[0] + start, closest[1], errors[closest])

    count = len(first.sets) * len(second.sets)
    pairs = np.concatenate(passing)
    if not len(pairs):
        _, i, j, errors = worst
        position = int(np.argmax(np.abs(errors) / limits))
        figure, closest = FIGURES[position], errors[position]
        smallest = f"{first.smallest[i]:g}/{second.smallest[j]:g}"
        raise SynthError(
            f"section {index}: {figure} misses its limit of {_limits(config)[figure]:g} % in every one of "
            f"{count} candidates up to the maximum of {searched_to:g} units (closest {closest:+.3f} % with the "
            f"smallest capacitors at {smallest} units)")
    return SectionSearch(
        first=first, second=second, reference=reference, pairs=pairs, errors=np.concatenate(errors_kept),
        units=first.units[pairs[:, 0]] + second.units[pairs[:, 1]],
        noise_v2=first.noise_v2[pairs[:, 0]] + second.noise_v2[pairs[:, 1]],
        count=count, searched_to=searched_to, limits=limits,
    )


# ---------------------------------------------------------------------------
# conventional assignment
# ---------------------------------------------------------------------------

def _quantise(exact, smallest, reference, config, share=1.0):
    """The rounded set and, when it misses, (score, set, figure) of its worst miss."""
    quantised = {name: capacitor.rounded(config) for name, capacitor in exact.items()}
    errors = _errors(effective_values(quantised), reference, config.fclk_hz)
    candidate = Realisation(exact, quantised, smallest, errors, spread(quantised))
    misses = _misses(errors, config, share)
    if not misses:
        return candidate, None
    figure = max(misses, key=misses.get)
    return candidate, (misses[figure], candidate, figure)


def _refusal(index, worst, steps, config):
    _, candidate, figure = worst
    smallest = "/".join(f"{value:g}" for value in candidate.smallest)
    return SynthError(
        f"section {index}: {figure} misses its limit of {_limits(config)[figure]:g} % at every step up to the "
        f"maximum of {steps[-1]:g} units (closest {candidate.errors[figure]:+.3f} % with the smallest capacitors "
        f"at {smallest} units)"
    )


def conventional_section(index, values, config, steps, share=1.0):
    """Equal integrating and coupling capacitors scaled to a smallest of m units, no T-networks.

    The first m whose rounded set holds share of each section tolerance is taken.
    """
    reference = section_figures(values, config.fclk_hz)
    least = min(values.values())
    worst = None
    for m in steps:
        exact = {name: Capacitor(name, value / least * m) for name, value in values.items()}
        candidate, miss = _quantise(exact, (m, m), reference, config, share)
        if miss is None:
            return candidate
        if worst is None or miss[0] < worst[0]:
            worst = miss
    raise _refusal(index, worst, steps, config)
