# ---------------------------------------------------------------------------
# noise.py  switched-capacitor noise and the noise-bounded choice
# ---------------------------------------------------------------------------

import math

import numpy as np

from erisc.synth.prototype import BRANCHES, INTEGRATING, SynthError
from erisc.synth.quantise import effective_values

BOLTZMANN       = 1.380649e-23
NOISE_POINTS    = 241
ESTIMATE_MARGIN = 1.1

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


def _branch_powers(capacitors, per_charge, referred, frequencies, config):
    """(name, Cs, noise power in V^2) of every switched branch of one section."""
    unit_c = config.unit_ff * 1e-15
    result = []
    for name, capacitor in capacitors.items():
        group, _, kind = BRANCHES[name]
        if kind in ("fb", "u"):
            continue
        shape = np.abs(per_charge[:, group - 1] / unit_c * referred) ** 2
        power = charge_variance(capacitor, config) * 2 / config.fclk_hz * _band_integral(shape, frequencies)
        result.append((name, capacitor.seen(), power))
    return result


def switched_noise(design, which="quantised"):
    """Input-referred kT/C noise of every switched branch over the noise band, in uVrms."""
    config = design.config
    frequencies = band_grid(config)
    realisations = design.realisations(which)
    data = transfers([effective_values(r.quantised) for r in realisations], frequencies, config.fclk_hz)
    branches, total = [], 0.0
    for section, realisation, (per_charge, _), referred in zip(design.sections, realisations, data, _referred(data)):
        for name, seen, power in _branch_powers(realisation.quantised, per_charge, referred, frequencies, config):
            total += power
            branches.append({"section": section.index, "name": name, "seen_units": seen,
                             "uvrms": math.sqrt(power) * 1e6})
    return {"branches": branches, "total_uvrms": math.sqrt(total) * 1e6}


def section_noise(section_values, index, capacitors, config):
    """Input-referred noise power of one section's quantised set, in V^2.

    The sections ahead of it keep their unquantised values, so the figure
    stands for one section alone and adds over sections.
    """
    frequencies = band_grid(config)
    values = list(section_values[:index - 1]) + [effective_values(capacitors)]
    data = transfers(values, frequencies, config.fclk_hz)
    per_charge, _ = data[-1]
    referred = _referred(data)[-1]
    return sum(power for _, _, power in _branch_powers(capacitors, per_charge, referred, frequencies, config))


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


def choose(combined, budget_uvrms, exact, target_miss=lambda chosen: None):
    """Fewest units whose exact noise, exact(chosen) in V^2, holds the budget and whose response meets the target.

    The front carries the estimate of each candidate, which can sit a little
    either side of the exact figure, so the exact one decides. target_miss
    gives the reason a candidate misses the filter's target, or None. A
    SynthError gives the first target miss when entries hold the budget but
    none meets the target, and else the least exact noise reached.
    """
    limit = (budget_uvrms * 1e-6) ** 2
    least, first_miss = None, None
    for units, power, chosen in sorted(combined, key=lambda entry: (entry[0], entry[1])):
        if power > limit * ESTIMATE_MARGIN:
            continue
        actual = exact(chosen)
        if actual <= limit:
            reason = target_miss(chosen)
            if reason is None:
                return units, actual, chosen
            first_miss = first_miss or reason
            continue
        if least is None or actual < least[1]:
            least = (units, actual)
    if first_miss is not None:
        raise SynthError(first_miss)
    if least is None:
        # Nothing came within the margin of the budget, so the entries within
        # the margin of the least estimate are worked out, and the refusal
        # names an exact figure rather than an estimate.
        floor = min(entry[1] for entry in combined)
        least = min(((units, exact(chosen)) for units, power, chosen in combined
                     if power <= floor * ESTIMATE_MARGIN), key=lambda entry: entry[1])
    raise SynthError(
        f"noise budget {budget_uvrms:g} uVrms is not met: the least switched-capacitor noise reached "
        f"is {math.sqrt(least[1]) * 1e6:.1f} uVrms with {least[0]:g} units")


