# ---------------------------------------------------------------------------
# test_netlist.py  template rendering and committed views
# ---------------------------------------------------------------------------

import re

from conftest import DESIGN, ROOT
from erisc import netlist


def test_render_writes_every_template(tmp_path):
    written = {path.name for path in netlist.render_all(DESIGN, tmp_path)}
    templates = {path.name[:-3] for path in (ROOT / "erisc" / "templates").glob("*/*.j2")}
    assert written == templates


def test_header_names_sources_only(tmp_path):
    for path in netlist.render_all(DESIGN, tmp_path):
        text = path.read_text()
        assert "rendered by erisc netlist from erisc/templates/" in text
        assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text)


def test_render_is_repeatable(tmp_path):
    first = {p.name: p.read_text() for p in netlist.render_all(DESIGN, tmp_path / "a")}
    second = {p.name: p.read_text() for p in netlist.render_all(DESIGN, tmp_path / "b")}
    assert first == second


def test_no_multiplier_on_own_subcircuits(tmp_path):
    own = set()
    rendered = netlist.render_all(DESIGN, tmp_path)
    for path in rendered:
        own |= set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    for path in rendered:
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX" and any(f.lower() in own for f in fields):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"

