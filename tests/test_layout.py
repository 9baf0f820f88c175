# ---------------------------------------------------------------------------
# test_layout.py  klayout entry of the cell generators
# ---------------------------------------------------------------------------

import os
import subprocess

import klayout.db as db
import pytest

from conftest import CASES, DESIGN, synth_record
from erisc import cli, netlist

# metal drawing layer, text datatype 25 on the same layer number
METAL_TEXT = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
TEXT_DATATYPE = 25
TGATE_PORTS = ["A", "B", "C", "CB", "VDD", "VSS"]


def run_layout(cell, netlist_path, out):
    command, env = cli.klayout_call(cell, netlist_path, out)
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.render_all(DESIGN, folder, synth_record())
    return folder / "cells"


# ---------------------------------------------------------------------------
# refused inputs
# ---------------------------------------------------------------------------

# Each case starts from a stale GDS at the output path, which a failed run
# must not leave behind.
REFUSED = [
    ("unknown_cell",     "nocell",      "rendered",                            "no generator for cell 'nocell'"),
    ("missing_netlist",  "tgate",       "absent",                              "no netlist at this path"),
    ("garbled_length",   "tgate",       CASES / "layout_garbled.spice",        "'0.5x' is not a length"),
    ("stray_line",       "tgate",       CASES / "layout_stray.spice",          "cannot read 'R1 A B 1k'"),
    ("multiplier",       "tgate",       CASES / "layout_multiplier.spice",     "XMP has m=2"),
    ("planned_device",   "miller_ota",  CASES / "layout_no_tail.spice",        "the plan places M5, which the netlist lacks"),
    ("foreign_model",    "tgate",       CASES / "layout_foreign_model.spice",  "uses model 'rppd'"),
    ("mixed_body",       "tgate",       CASES / "layout_mixed_body.spice",     "nmos bodies on ['A', 'VSS']"),
    ("small_capacitor",  "miller_ota",  CASES / "layout_small_cap.spice",      "CC: a side under 3 um"),
]


@pytest.mark.parametrize("cell, source, message", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_refused_input_fails_and_writes_no_gds(tmp_path, rendered, cell, source, message):
    if source == "rendered":
        source = rendered / "tgate.spice"
    elif source == "absent":
        source = tmp_path / "absent.spice"
    out = tmp_path / "out.gds"
    out.write_bytes(b"stale")

    result = run_layout(cell, source, out)

    assert result.returncode != 0
    assert message in result.stderr
    assert "erisc layout:" in result.stderr
    assert "devices" not in result.stdout
    assert not out.exists()


# ---------------------------------------------------------------------------
# written layout
# ---------------------------------------------------------------------------

def test_tgate_has_one_top_cell_and_every_port_label(tmp_path, rendered):
    out = tmp_path / "tgate.gds"
    result = run_layout("tgate", rendered / "tgate.spice", out)
    assert result.returncode == 0, result.stderr
    assert "erisc layout: tgate:" in result.stdout

    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["tgate"]
    top = layout.top_cell()

    found = {}
    for metal, number in METAL_TEXT.items():
        texts = layout.find_layer(number, TEXT_DATATYPE)
        drawing = layout.find_layer(number, 0)
        if texts is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(drawing)) if drawing is not None else db.Region()
        for shape in top.each_shape(texts):
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.setdefault(shape.text.string, []).append((metal, not shapes.interacting(mark).is_empty()))

    assert sorted(found) == sorted(TGATE_PORTS)
    for port in TGATE_PORTS:
        assert any(on_metal for _, on_metal in found[port]), f"{port} label lies on no {found[port]} shape"


# ---------------------------------------------------------------------------
# temporary folder of each run
# ---------------------------------------------------------------------------

def test_each_layout_run_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch, rendered):
    # The kit's PCell library writes to a fixed file name in TMPDIR, so two
    # runs at once must not share it.
    seen = []

    def fake_run(command, env):
        folder = env["TMPDIR"]
        assert os.path.isdir(folder)
        seen.append(folder)
        (tmp_path / "out.gds").write_bytes(b"")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(cli.subprocess, "run", fake_run)
    monkeypatch.setattr(cli.tempfile, "tempdir", str(tmp_path))
    for _ in range(2):
        assert cli.main(["layout", str(DESIGN), "--cell", "tgate", "--netlist", str(rendered / "tgate.spice"),
                         "--out", str(tmp_path / "out.gds")]) == 0

    assert len(set(seen)) == 2
    assert all(os.path.dirname(folder) == str(tmp_path) for folder in seen)
    assert not any(os.path.exists(folder) for folder in seen)
