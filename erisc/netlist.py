# ---------------------------------------------------------------------------
# netlist.py  cell and testbench rendering from templates
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import jinja2

from erisc import design as design_file
from erisc import sized
from erisc.templating import TEMPLATES, environment


def _um(value):
    if isinstance(value, jinja2.Undefined):
        value._fail_with_undefined_error()
    return f"{value:g}u"


def opamp_worst(record):
    """Largest load and smallest feedback factor over the op-amps of a synthesis record."""
    opamps = record.get("opamps") if isinstance(record, dict) else None
    if not opamps:
        raise design_file.DesignError("synthesis record has no op-amps")
    figures = {}
    for name, opamp in opamps.items():
        try:
            values = {key: opamp[key] for key in ("load_pf", "beta_min", "integrating_pf")}
        except (KeyError, TypeError) as error:
            raise design_file.DesignError(f"synthesis record: unreadable op-amp entry {name} ({error})") from None
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                    value > 0 and math.isfinite(value)):
                raise design_file.DesignError(
                    f"synthesis record: unreadable op-amp entry {name} ({key} = {value!r})")
        if values["beta_min"] > 1:
            raise design_file.DesignError(
                f"synthesis record: op-amp entry {name} has beta_min = {values['beta_min']!r}, above 1")
        figures[name] = values
    loaded = max(figures, key=lambda name: figures[name]["load_pf"])
    weakest = min(figures, key=lambda name: figures[name]["beta_min"])
    return {
        "load_pf": float(figures[loaded]["load_pf"]),
        "load_opamp": loaded,
        "beta_min": float(figures[weakest]["beta_min"]),
        "integrating_pf": float(figures[weakest]["integrating_pf"]),
        "beta_opamp": weakest,
    }


def _synthesis(design, synth_path):
    synth_path = Path(synth_path or f"build/{design['filter']['name']}/synth.json")
    if not synth_path.is_file():
        raise design_file.DesignError(f"{synth_path}: no synthesis record (run 'erisc synth' first)")
    try:
        return json.loads(synth_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise design_file.DesignError(f"{synth_path}: not a readable synthesis record ({error})") from None


# Templates rendered once for each op-amp group of the sizing record, under
# the name that the group gives.
GROUPED = {
    "cells/miller_ota.spice.j2": "{cell}.spice",
    "benches/ota.sp.j2":         "ota_{name}.sp",
    "benches/ota_offset.sp.j2":  "ota_offset_{name}.sp",
}


def _sizing(design, sized_path, record):
    sized_path = Path(sized_path or f"build/{design['filter']['name']}/sized.json")
    opamps = record.get("opamps") if isinstance(record, dict) else None
    if not isinstance(opamps, dict) or not opamps:
        raise design_file.DesignError("synthesis record has no op-amps")
    sizing = sized.load(sized_path, opamps=list(opamps))

    # A sizing record of an older synthesis would render stale loads.
    for group in sizing["groups"]:
        expected = opamp_worst({"opamps": {name: opamps[name] for name in group["members"]}})
        for key in ("load_pf", "beta_min"):
            value = expected[key]
            if not math.isclose(group[key], value, rel_tol=1e-6):
                raise design_file.DesignError(
                    f"{sized_path}: group {group['name']} has {key} {group[key]:g}, and the synthesis record "
                    f"gives {value:g} for its members (run 'erisc size' again)")
    return sizing, sized_path


def render_all(design_path, out_dir, synth_path=None, sized_path=None):
    """Render every cell and testbench template; return the written paths.

    The op-amp cell and its testbench are rendered for each group of the
    sizing record (sized_path or else build/<name>/sized.json), and each
    testbench takes the largest load and smallest feedback factor of its
    group.
    """
    design = design_file.load(design_path)
    record = _synthesis(design, synth_path)
    opamp_worst(record)
    sizing, sized_path = _sizing(design, sized_path, record)

    # The ota testbench samples onto Cs = Cf (1 - beta) / beta, at the four
    # digits it prints beta with, so beta_min must stay below 1 there.
    for group in sizing["groups"]:
        if float(f"{group['beta_min']:.4f}") >= 1:
            raise design_file.DesignError(
                f"sizing record: beta_min {group['beta_min']!r} of {group['beta_opamp']} "
                "leaves the ota testbench no sampling capacitor")
    env = environment(TEMPLATES)
    env.filters["um"] = _um
    written = []
    for kind, suffix in (("cells", ".spice"), ("benches", ".sp")):
        target = Path(out_dir) / kind
        target.mkdir(parents=True, exist_ok=True)
        for template_path in sorted((TEMPLATES / kind).glob(f"*{suffix}.j2")):
            key = f"{kind}/{template_path.name}"
            source = f"erisc/templates/{key}"
            if key in GROUPED:
                jobs = [(GROUPED[key].format(**group), group) for group in sizing["groups"]]
            else:
                jobs = [(template_path.name[: -len(".j2")], None)]
            for name, group in jobs:
                try:
                    template = env.get_template(key)
                    text = template.render(
                        design=design,
                        cells=design["cell"],
                        filter=design["filter"],
                        group=group,
                        sizing=sizing,
                        source=source,
                        design_file=Path(design_path).as_posix(),
                        sized_file=Path(sized_path).as_posix(),
                    )
                except jinja2.TemplateSyntaxError as error:
                    raise design_file.DesignError(f"{source}, line {error.lineno}: {error.message}") from None
                except jinja2.TemplateError as error:
                    raise design_file.DesignError(f"{source}: {error}") from None
                (target / name).write_text(text)
                written.append(target / name)
    return written
