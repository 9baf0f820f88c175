# ---------------------------------------------------------------------------
# report.py  synthesis record, report and netlists
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from erisc.design import load as load_design
from erisc.synth.filter import filter_figures, levels, synthesise
from erisc.synth.loads import opamp_loads, realised_loads, section_nodes
from erisc.synth.noise import noise_gains, switched_noise
from erisc.synth.prototype import BRANCHES, INTEGRATING, SynthError, ideal_response, prewarp
from erisc.synth.settings import bottom_plate_ff, instances, route_ff_per_um
from erisc.templating import environment

# ---------------------------------------------------------------------------
# drawn area
# ---------------------------------------------------------------------------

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

def netlist_branches(design, which="quantised"):
    """Every capacitor of the filter with its nodes and instances, for the templates."""
    count = len(design.sections)
    branches = []
    for section in design.sections:
        nodes = section_nodes(section.index, count)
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
        nodes = section_nodes(section.index, count)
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
    count = len(design.sections)
    opamps = [f"s{section.index}_i{group}" for section in design.sections for group in (1, 2)]
    if probe is not None and probe not in opamps:
        raise SynthError(f"no op-amp {probe!r} to probe, the filter has {', '.join(opamps)}")
    sections = []
    for section in design.sections:
        nodes = section_nodes(section.index, count)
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
    for budget in design.config.noise_budgets_uvrms:
        try:
            _, power, chosen = design.choose(budget)
        except SynthError as error:
            rows.append({"budget_uvrms": budget, "refused": str(error)})
            continue
        rows.append(dict(budget_uvrms=budget, **_assignment(design, list(chosen), math.sqrt(power) * 1e6)))
    return rows


def report(design, design_file):
    """The plain-data record of a synthesis, as written to synth.json."""
    config = design.config
    band = np.linspace(0, config.stopband_hz, 601)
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
        "conventional_target_miss": design.conventional_miss,
        "f3db_hz": f3db,
        "stopband": {"hz": config.stopband_hz, "db_min": config.stopband_db_min},
        "stopband_db": attenuation,
        "unquantised": {"f3db_hz": f3db_exact, "stopband_db": attenuation_exact},
        "deviation_band_hz": config.stopband_hz,
        "deviation_db": deviation("quantised"),
        "deviation_unquantised_db": deviation("exact"),
        "numerator_forms_tried": design.forms_tried,
        "search": {"candidates_max": config.search_candidates_max,
                   "integrating_window_units": config.integrating_window_units,
                   "sections": design.searches},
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
        "Like the others it meets the filter's target"
        + (", except that here it misses it: " + record["conventional_target_miss"] + "."
           if record["conventional_target_miss"] else "."),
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
        f"| attenuation at {record['stopband']['hz']:g} Hz (dB) | {record['stopband_db']:.2f} | "
        f"{record['unquantised']['stopband_db']:.2f} |",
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


def write(design_path, out_dir=None):
    """Run synthesis on a design file and write its record, report and netlists.

    Without out_dir the files go to build/<filter name>.
    """
    data = load_design(design_path)
    design = synthesise(data)
    design_name = Path(design_path).as_posix()
    out_dir = Path(out_dir or Path("build") / data["filter"]["name"])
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
