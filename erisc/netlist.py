# ---------------------------------------------------------------------------
# netlist.py  cell and testbench rendering from templates
# ---------------------------------------------------------------------------

from pathlib import Path

import jinja2

from erisc import design as design_file

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def _um(value):
    return f"{value:g}u"


def render_all(design_path, out_dir):
    """Render every cell and testbench template; return the written paths."""
    design = design_file.load(design_path)
    env = _environment()
    env.filters["um"] = _um
    written = []
    for kind, suffix in (("cells", ".spice"), ("benches", ".sp")):
        target = Path(out_dir) / kind
        target.mkdir(parents=True, exist_ok=True)
        for template_path in sorted((TEMPLATES / kind).glob(f"*{suffix}.j2")):
            name = template_path.name[: -len(".j2")]
            template = env.get_template(f"{kind}/{template_path.name}")
            text = template.render(
                design=design,
                cells=design["cell"],
                filter=design["filter"],
                source=f"erisc/templates/{kind}/{template_path.name}",
                design_file=Path(design_path).as_posix(),
            )
            (target / name).write_text(text)
            written.append(target / name)
    return written
