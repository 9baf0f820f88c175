# ---------------------------------------------------------------------------
# loads.py  op-amp loads and feedback factors
# ---------------------------------------------------------------------------

from erisc.synth.prototype import BRANCHES, INTEGRATING

# ---------------------------------------------------------------------------
# loads and feedback factors
# ---------------------------------------------------------------------------

def section_nodes(index, count):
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
        nodes = section_nodes(index, count)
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


