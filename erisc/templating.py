# ---------------------------------------------------------------------------
# templating.py  jinja2 environment of every erisc template
# ---------------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment(root=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(root)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
