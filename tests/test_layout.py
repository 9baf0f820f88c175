# ---------------------------------------------------------------------------
# test_layout.py  cell generators under klayout, refusals and drawn order
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from conftest import CASES, DESIGN, synth_record
from erisc import cli, netlist
from erisc.layout.matching import mirror_plan, pair_plan
from erisc.layout.primitives import LayoutError, RowStack, Slot

SIZED = CASES / "sized_hand.json"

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
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

TGATE_PORTS = ["A", "B", "C", "CB", "VDD", "VSS"]
OTA_PORTS   = ["INP", "INN", "OUT", "IBIAS", "EN", "VDD", "VSS"]


def run_layout(cell, netlist_path, out):
    command, env = cli.klayout_call(cell, netlist_path, out)
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.render_all(DESIGN, folder, synth_record(), SIZED)
    return folder / "cells"


def edited(source, target, old, new):
    text = Path(source).read_text()
    assert old in text
    Path(target).write_text(text.replace(old, new))
    return target


# ---------------------------------------------------------------------------
# reading a drawn cell
# ---------------------------------------------------------------------------

def models(netlist_path):
    """Device name to (model, ng) from the X lines of a cell netlist."""
    found = {}
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            ng = int(re.search(r"\bng=(\d+)", line).group(1))
            found[words[0][1:]] = (words[5], ng)
    return found


def port_labels(layout):
    """Label text to [(metal, lies on a drawn shape of that metal)]."""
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
    return found


def device_instances(layout):
    """(device name, bbox) of every MOS instance in the top cell; dummies keep their _dummy suffix."""
    top = layout.top_cell()
    prefix = top.name + "_"
    placed = []
    for inst in top.each_inst():
        name = layout.cell(inst.cell_index).name
        assert name.startswith(prefix), name
        device = name[len(prefix):]
        if device.startswith("M"):
            placed.append((device, inst.bbox()))
    return placed


def drawn_rows(layout):
    """Device names of each row, left to right; rows are instances whose extents overlap in y."""
    rows = []
    for device, box in sorted(device_instances(layout), key=lambda item: item[1].bottom):
        if rows and box.bottom < rows[-1]["top"]:
            rows[-1]["items"].append((box.left, device))
            rows[-1]["top"] = max(rows[-1]["top"], box.top)
        else:
            rows.append({"top": box.top, "items": [(box.left, device)]})
    return [[device for _, device in sorted(row["items"])] for row in rows]


def segments(row, names):
    """Runs of the row that hold only the given devices or their dummies."""
    runs, current = [], []
    for device in row:
        if device in names or device.removesuffix("_dummy") in names:
            current.append(device)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def top_region(layout, pair):
    layer = layout.find_layer(*pair)
    return db.Region(layout.top_cell().shapes(layer)) if layer is not None else db.Region()


# ---------------------------------------------------------------------------
# refused inputs
# ---------------------------------------------------------------------------

# Each case starts from a stale GDS at the output path, which a failed run
# must not leave behind.
REFUSED = [
    ("unknown_cell",      "nocell",       "tgate",                              "no generator for cell 'nocell'"),
    ("unknown_family",    "miller_otax",  "miller_ota_a",                       "no generator for cell 'miller_otax'"),
    ("group_no_subckt",   "miller_ota_c", "miller_ota_a",                       "no .subckt miller_ota_c"),
    ("group_no_netlist",  "miller_ota_a", "absent",                             "no netlist at this path"),
    ("missing_netlist",   "tgate",        "absent",                             "no netlist at this path"),
    ("garbled_length",    "tgate",        CASES / "layout_garbled.spice",       "'0.5x' is not a length"),
    ("stray_line",        "tgate",        CASES / "layout_stray.spice",         "cannot read 'R1 A B 1k'"),
    ("multiplier",        "tgate",        CASES / "layout_multiplier.spice",    "XMP has m=2"),
    ("planned_device",    "miller_ota",   CASES / "layout_no_tail.spice",       "the plan places M5, which the netlist lacks"),
    ("foreign_model",     "tgate",        CASES / "layout_foreign_model.spice", "uses model 'rppd'"),
    ("mixed_body",        "tgate",        CASES / "layout_mixed_body.spice",    "nmos bodies on ['A', 'VSS']"),
    ("small_capacitor",   "miller_ota",   CASES / "layout_small_cap.spice",     "CC: a side under 3 um"),
]


@pytest.mark.parametrize("cell, source, message", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_refused_input_fails_and_writes_no_gds(tmp_path, rendered, cell, source, message):
    if source == "absent":
        source = tmp_path / "absent.spice"
    elif isinstance(source, str):
        source = rendered / f"{source}.spice"
    out = tmp_path / "out.gds"
    out.write_bytes(b"stale")

    result = run_layout(cell, source, out)

    assert result.returncode != 0
    assert message in result.stderr
    assert "erisc layout:" in result.stderr
    assert "devices" not in result.stdout
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ("XM2 x1 INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=2", "XM2 x1 INP tail VSS sg13_lv_nmos w=3u l=0.13u ng=3",
     "M1 and M2 differ in w, l or ng"),
    ("XM4 x1 d1 VDD VDD sg13_lv_pmos w=1u l=0.13u", "XM4 x1 d1 VDD VDD sg13_lv_pmos w=1u l=0.14u",
     "M3 and M4 differ in w, l or ng"),
], ids=["input_pair", "load"])
def test_unequal_matched_pair_is_refused(tmp_path, old, new, message):
    source = edited(CASES / "layout_ota_small.spice", tmp_path / "unequal.spice", old, new)
    out = tmp_path / "out.gds"
    result = run_layout("miller_ota_b", source, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_capacitor_side_of_exactly_3_um_is_drawn(tmp_path):
    source = edited(CASES / "layout_small_cap.spice", tmp_path / "cap3.spice", "l=2.99u", "l=3u")
    result = run_layout("miller_ota", source, tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.gds").is_file()


def test_group_cell_without_netlist_is_refused_by_the_command(tmp_path):
    out = tmp_path / "out.gds"
    code = cli.main(["layout", str(DESIGN), "--cell", "miller_ota_a",
                     "--netlist", str(tmp_path / "absent.spice"), "--out", str(out)])
    assert code == 2
    assert not out.exists()


# ---------------------------------------------------------------------------
# finger orders
# ---------------------------------------------------------------------------

def letters(plan):
    return ["".join(name for name, _ in row) for row in plan]


@pytest.mark.parametrize("count, per_row, expected", [
    (1,  1, ["DABD"]),
    (2,  1, ["DABBAD"]),
    (3,  2, ["DABABBAD"]),
    (4,  2, ["DABBAABBAD"]),
    (5,  2, ["DABBAD", "DABABBAD"]),
    (6,  2, ["DABBAABBAD", "DABBAD"]),
    (12, 3, ["DABBAABBAABBAD", "DABBAABBAABBAD"]),
    (13, 3, ["DABBAABBAD", "DABBAABABBAD", "DABBAABBAD"]),
])
def test_pair_plan_rows(count, per_row, expected):
    # 4 and 12 fill their rows exactly, and 5 and 13 are one finger past
    assert letters(pair_plan(count, per_row)) == expected


def test_pair_plan_flips_the_second_half_of_each_unit():
    row = pair_plan(2, 1)[0]
    assert row == [("D", False), ("A", False), ("B", False), ("B", True), ("A", True), ("D", False)]


@pytest.mark.parametrize("count, per_row", [(0, 1), (2, 0)])
def test_pair_plan_refuses_nothing_to_place(count, per_row):
    with pytest.raises(LayoutError, match="common-centroid pair needs"):
        pair_plan(count, per_row)


def test_mirror_plan_puts_the_diode_in_the_middle():
    plan = mirror_plan(("8", 1), [("7", 4), ("5", 2)], 7)
    assert letters(plan) == ["D5778775D"]


def test_mirror_plan_moves_a_cut_off_the_diode():
    # Two rows would cut 5778|775 and leave the diode at a row end; the cut
    # moves one finger outwards.
    plan = mirror_plan(("8", 1), [("7", 4), ("5", 2)], 4)
    assert letters(plan) == ["D57787D", "D75D"]


def test_mirror_plan_alternates_flips():
    row = mirror_plan(("8", 1), [("7", 2)], 7)[0]
    assert [flip for _, flip in row[1:-1]] == [False, True, False]


# ---------------------------------------------------------------------------
# track bands
# ---------------------------------------------------------------------------

def fake_device(name, model, drain, gate, source, body):
    return SimpleNamespace(name=name, model=model, drain=drain, gate=gate, source=source, body=body, w=1, l=1, ng=1)


def band_steps(spaced):
    """Distances (nm) between neighbouring tracks of a lone NMOS row with nets VSS, A, x1, d1, B, then the PMOS band."""
    first = fake_device("N1", "sg13_lv_nmos", "x1", "A", "VSS", "VSS")
    second = fake_device("N2", "sg13_lv_nmos", "B", "d1", "VSS", "VSS")
    load = fake_device("P1", "sg13_lv_pmos", "C", "C", "VDD", "VDD")
    circuit = SimpleNamespace(name="bands", devices=[first, second, load], capacitors=[], ports=[])
    slot = lambda device: Slot(SimpleNamespace(device=device, finger=1000, width=1000, gap=1000))
    stack = RowStack(None, circuit, {"nmos": [[slot(first), slot(second)]], "pmos": [[slot(load)]]}, "ring",
                     spaced=spaced)
    _, bands, _, _ = stack._stack(stack._pairs(stack.rows))
    heights = [y for _, tracks in bands for y in tracks.values()]
    return [upper - lower for lower, upper in zip(heights, heights[1:])]


def test_tracks_are_one_pitch_apart_without_spaced_nets():
    assert band_steps(()) == [600, 600, 600, 600, 600, 600]


def test_spaced_nets_keep_an_empty_pitch_on_either_side():
    # x1 and d1 are neighbours, so one empty pitch lies between them
    assert band_steps(("x1", "d1")) == [600, 1200, 1200, 1200, 600, 600]


def test_unknown_row_alignment_is_refused():
    with pytest.raises(LayoutError, match="unknown row alignment 'centre'"):
        RowStack(None, None, {}, "ring", align="centre")


# ---------------------------------------------------------------------------
# drawn op-amp cells
# ---------------------------------------------------------------------------

# hand case groups, then the test tables at both ends of the sizer's range
OTA_CASES = [
    ("hand_a", "miller_ota_a", "rendered"),
    ("hand_b", "miller_ota_b", "rendered"),
    ("small",  "miller_ota_b", CASES / "layout_ota_small.spice"),
    ("large",  "miller_ota_a", CASES / "layout_ota_large.spice"),
    ("odd",    "miller_ota_b", CASES / "layout_ota_odd.spice"),
]


@pytest.fixture(scope="module", params=OTA_CASES, ids=[case[0] for case in OTA_CASES])
def drawn(request, tmp_path_factory, rendered):
    name, cell, source = request.param
    if source == "rendered":
        source = rendered / f"{cell}.spice"
    out = tmp_path_factory.mktemp(name) / f"{cell}.gds"
    result = run_layout(cell, source, out)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return {"cell": cell, "layout": layout, "devices": models(source), "stdout": result.stdout}


def test_ota_top_cell_and_port_labels(drawn):
    layout = drawn["layout"]
    assert [cell.name for cell in layout.top_cells()] == [drawn["cell"]]
    found = port_labels(layout)
    assert sorted(found) == sorted(OTA_PORTS)
    for port in OTA_PORTS:
        assert any(on_metal for _, on_metal in found[port]), f"{port} label lies on no {found[port]} shape"


def test_every_finger_is_drawn_once(drawn):
    placed = [device for device, _ in device_instances(drawn["layout"])]
    for name in ("M1", "M2", "M3", "M4", "M5", "M7", "M8"):
        assert placed.count(name) == drawn["devices"][name][1], name


@pytest.mark.parametrize("first, second", [("M1", "M2"), ("M3", "M4")])
def test_matched_rows_are_common_centroid_between_dummies(drawn, first, second):
    runs = [run for row in drawn_rows(drawn["layout"]) for run in segments(row, {first, second})]
    assert runs
    for run in runs:
        assert run[0].endswith("_dummy") and run[-1].endswith("_dummy"), run
        inner = run[1:-1]
        assert not any(device.endswith("_dummy") for device in inner), run
        pattern = "".join("A" if device == first else "B" for device in inner)
        assert re.fullmatch(r"(ABBA)*(AB)?(ABBA)*", pattern), run
        a = [index for index, device in enumerate(inner) if device == first]
        b = [index for index, device in enumerate(inner) if device == second]
        assert len(a) == len(b)
        assert abs(sum(a) / len(a) - sum(b) / len(b)) <= 1.0, run


def test_bias_mirror_has_m8_beside_m7_and_m5_outside(drawn):
    runs = [run for row in drawn_rows(drawn["layout"]) for run in segments(row, {"M5", "M7", "M8"})]
    assert runs
    beside = False
    for run in runs:
        assert run[0].endswith("_dummy") and run[-1].endswith("_dummy"), run
        order = "".join(device[1] for device in run[1:-1])
        assert re.fullmatch(r"5*7*8*7*5*", order), run
        if "8" in order:
            start, stop = order.index("8"), order.rindex("8") + 1
            beside = beside or order[start - 1:start] == "7" or order[stop:stop + 1] == "7"
    assert beside


def test_devices_lie_inside_the_guard_rings(drawn):
    layout = drawn["layout"]
    ptap = (top_region(layout, ACTIV) & top_region(layout, PSD)).merged()
    ring = max(ptap.each(), key=lambda polygon: polygon.bbox().area()).bbox()
    well = top_region(layout, NWELL).merged()
    kinds = {name: model for name, (model, _) in drawn["devices"].items()}
    for device, box in device_instances(layout):
        inside = db.Region(box)
        assert ring.contains(box.p1) and ring.contains(box.p2), device
        assert (inside & ptap).is_empty(), device
        if kinds[device.removesuffix("_dummy").split("_")[0]] == "sg13_lv_pmos":
            assert (inside - well).is_empty(), device
        else:
            assert (inside & well).is_empty(), device


def test_summary_gives_the_drawn_outline(drawn):
    figures = dict(re.findall(r"(\w+) ([\d.]+)", drawn["stdout"].split(": ", 2)[2]))
    box = drawn["layout"].top_cell().bbox()
    assert float(figures["width_um"]) == pytest.approx(box.width() / 1000, abs=0.005)
    assert float(figures["height_um"]) == pytest.approx(box.height() / 1000, abs=0.005)
    assert float(figures["area_um2"]) == pytest.approx(box.width() * box.height() / 1e6, rel=1e-4)


# ---------------------------------------------------------------------------
# tgate
# ---------------------------------------------------------------------------

def test_tgate_has_one_top_cell_and_every_port_label(tmp_path, rendered):
    out = tmp_path / "tgate.gds"
    result = run_layout("tgate", rendered / "tgate.spice", out)
    assert result.returncode == 0, result.stderr
    assert "erisc layout: tgate:" in result.stdout

    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["tgate"]
    found = port_labels(layout)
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
