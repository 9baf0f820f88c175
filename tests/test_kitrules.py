# ---------------------------------------------------------------------------
# test_kitrules.py  LU.b and wide-metal spacing on planted layouts
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from erisc import cli
from erisc.kitrules import KitRuleError, check, measure

DBU = 0.001

ACTIV = (1, 0)
PSD   = (14, 0)
CONT  = (6, 0)
NWELL = (31, 0)
METAL = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def write_gds(path, shapes, cell="top"):
    """GDS with one top cell holding (layer, box, polygon or path) pairs in order."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2, contact=True):
    """Substrate tie: Activ under pSD, with one contact in its middle when asked."""
    shapes = [(ACTIV, box(x1, y1, x2, y2)), (PSD, box(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((CONT, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return shapes


# ---------------------------------------------------------------------------
# wide-line spacing
# ---------------------------------------------------------------------------

# rule, layer, W, R, S, width of the thin neighbour (all um)
RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22, 0.20),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60, 0.50),
    ("Mn.e",   "Metal2",     0.39,  1.0, 0.24, 0.20),
    ("Mn.e",   "Metal5",     0.39,  1.0, 0.24, 0.20),
    ("Mn.f",   "Metal3",    10.0,  10.0, 0.60, 0.50),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.0,  2.00),
]
RULE_IDS = [f"{rule[0]}-{rule[1]}" for rule in RULES]


def line_pair(layer, width, space, run, thin, y=0.0):
    """A line of the given width along x, and a thin neighbour above it over the given run."""
    return [
        (METAL[layer], box(0.0, y, run + 2.0, y + width)),
        (METAL[layer], box(1.0, y + width + space, 1.0 + run, y + width + space + thin)),
    ]


def spacing_item(tmp_path, rule, layer, shapes):
    report = measure(write_gds(tmp_path / "planted.gds", shapes))
    return report.item(rule, layer)


# Each case gives (width, space, run) as an offset in nm from W, S and R,
# and whether the rule holds.
LIMIT_CASES = [
    ("space_under",      (100, -5,  1000), False),
    ("space_exact",      (100,  0,  1000), True),
    ("space_over",       (100,  5,  1000), True),
    ("width_over",       (5,   -5,  1000), False),
    ("width_exact",      (0,   -5,  1000), True),
    ("run_over",         (100, -5,  5),    False),
    ("run_exact",        (100, -5,  0),    True),
]


@pytest.mark.parametrize("offsets, holds", [case[1:] for case in LIMIT_CASES], ids=[case[0] for case in LIMIT_CASES])
@pytest.mark.parametrize("rule, layer, width, run, space, thin", RULES, ids=RULE_IDS)
def test_spacing_limits(tmp_path, rule, layer, width, run, space, thin, offsets, holds):
    drawn_width = width + offsets[0] / 1000
    drawn_space = space + offsets[1] / 1000
    drawn_run = run + offsets[2] / 1000

    item = spacing_item(tmp_path, rule, layer, line_pair(layer, drawn_width, drawn_space, drawn_run, thin))

    assert item.passed is holds
    assert item.violations == (0 if holds else 1)
    if offsets[0] > 0 and offsets[2] > 0:
        assert item.least == pytest.approx(drawn_space, abs=1e-6)


def test_width_one_dbu_over_is_wide(tmp_path):
    item = spacing_item(tmp_path, "M1.e", "Metal1", line_pair("Metal1", 0.301, 0.215, 1.5, 0.20))
    assert item.wide == 1
    assert not item.passed


def test_spacing_reports_least_space_and_place(tmp_path):
    item = spacing_item(tmp_path, "M1.e", "Metal1", line_pair("Metal1", 0.40, 0.215, 1.5, 0.20))
    assert item.wide == 1
    assert item.least == pytest.approx(0.215, abs=1e-6)
    assert item.where == pytest.approx((1.75, 0.5075), abs=1e-6)


def notched_plate(slot):
    plate = db.Region(box(0.0, 0.0, 5.0, 5.0)) - db.Region(box(2.4, 3.0, 2.4 + slot, 5.0))
    return [(METAL["Metal1"], polygon) for polygon in plate.each()]


@pytest.mark.parametrize("slot, holds", [(0.215, False), (0.225, True)])
def test_notch_inside_one_wide_polygon(tmp_path, slot, holds):
    item = spacing_item(tmp_path, "M1.e", "Metal1", notched_plate(slot))
    assert item.wide == 1
    assert item.passed is holds
    assert item.least == pytest.approx(slot, abs=1e-6)


def test_two_wide_lines_count_one_violation(tmp_path):
    shapes = [(METAL["Metal1"], box(0.0, 0.0, 3.0, 0.5)), (METAL["Metal1"], box(0.0, 0.7, 3.0, 1.2))]
    item = spacing_item(tmp_path, "M1.e", "Metal1", shapes)
    assert item.wide == 2
    assert item.violations == 1
    assert item.least == pytest.approx(0.2, abs=1e-6)


def test_hidden_part_of_a_neighbour_is_no_run(tmp_path):
    # A short piece at 0.1 um hides 0.6 um of a 1.5 um neighbour at 0.2 um,
    # which leaves 0.9 um of run, under R.
    shapes = [
        (METAL["Metal1"], box(0.0, 0.0, 3.0, 0.5)),
        (METAL["Metal1"], box(0.5, 0.7, 2.0, 0.9)),
        (METAL["Metal1"], box(0.8, 0.6, 1.4, 0.65)),
    ]
    item = spacing_item(tmp_path, "M1.e", "Metal1", shapes)
    assert item.passed
    assert item.least is None


def test_parts_of_a_neighbour_add_up(tmp_path):
    # The same piece hiding 0.4 um leaves 1.1 um of run, over R.
    shapes = [
        (METAL["Metal1"], box(0.0, 0.0, 3.0, 0.5)),
        (METAL["Metal1"], box(0.5, 0.7, 2.0, 0.9)),
        (METAL["Metal1"], box(0.8, 0.6, 1.2, 0.65)),
    ]
    item = spacing_item(tmp_path, "M1.e", "Metal1", shapes)
    assert not item.passed
    assert item.least == pytest.approx(0.2, abs=1e-6)


def test_far_neighbour_is_outside_the_search(tmp_path):
    item = spacing_item(tmp_path, "M1.e", "Metal1", line_pair("Metal1", 0.40, 1.5, 2.0, 0.20))
    assert item.passed
    assert item.least is None


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_least_space_in_both_orders(tmp_path, order):
    near = line_pair("Metal1", 0.40, 0.215, 1.5, 0.20, y=0.0)
    far = line_pair("Metal1", 0.40, 0.250, 1.5, 0.20, y=5.0)
    if order == "far_first":
        near = line_pair("Metal1", 0.40, 0.215, 1.5, 0.20, y=5.0)
        far = line_pair("Metal1", 0.40, 0.250, 1.5, 0.20, y=0.0)
        shapes = far + near
    else:
        shapes = near + far

    item = spacing_item(tmp_path, "M1.e", "Metal1", shapes)

    assert item.wide == 2
    assert item.least == pytest.approx(0.215, abs=1e-6)
    assert item.violations == 1
    expected_y = 0.5075 if order == "near_first" else 5.5075
    assert item.where[1] == pytest.approx(expected_y, abs=1e-6)


def test_off_axis_edge_fails_as_not_judged(tmp_path, capsys):
    # A 2 um Metal2 plate with one corner cut at 45 degrees, 0.1 um from a
    # neighbour, which would miss Mn.e if it were judged.
    plate = db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(2000, 1500),
                        db.Point(1500, 2000), db.Point(0, 2000)])
    shapes = [(METAL["Metal2"], plate), (METAL["Metal2"], box(0.0, 2.1, 2.0, 2.3))] + tie(10.0, 0.0, 11.0, 1.0)
    path = write_gds(tmp_path / "diagonal.gds", shapes)

    item = measure(path).item("Mn.e", "Metal2")
    assert item.off_axis == 1
    assert not item.passed

    assert cli.main(["kit-rules", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    failed = [line for line in lines if line.endswith("FAIL")]
    assert [line.split()[2:4] for line in failed] == [["Mn.e", "Metal2"], ["Mn.f", "Metal2"]]
    assert all("1 off-axis edges, not judged" in line for line in failed)
    assert lines[-1] == "kit-rules: FAIL (2 misses)"


# ---------------------------------------------------------------------------
# shape kinds
# ---------------------------------------------------------------------------

def drawn_as(kind, x1, y1, x2, y2, tab=-1):
    """The rectangle (x1, y1, x2, y2) drawn as a box, an L-shaped polygon or a flat-ended path.

    The polygon carries a tab 0.2 um wide and 0.3 um deep at its left end,
    below it for tab -1 and above it for +1, so it is read back as a polygon
    and not as a box. The tab is too narrow to be wide metal.
    """
    if kind == "box":
        return box(x1, y1, x2, y2)
    if kind == "polygon":
        if tab < 0:
            corners = [(x1, y1 - 0.3), (x1 + 0.2, y1 - 0.3), (x1 + 0.2, y1), (x2, y1), (x2, y2), (x1, y2)]
        else:
            corners = [(x1, y1), (x2, y1), (x2, y2), (x1 + 0.2, y2), (x1 + 0.2, y2 + 0.3), (x1, y2 + 0.3)]
        return db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in corners])
    middle = round((y1 + y2) / 2 / DBU)
    return db.Path([db.Point(round(x1 / DBU), middle), db.Point(round(x2 / DBU), middle)], round((y2 - y1) / DBU))


def metal2_pair(wide_kind, thin_kind, space):
    """A 0.5 um Metal2 line 4 um long and a 0.2 um neighbour above it over 2 um, space apart.

    Polygon tabs point away from the gap.
    """
    return [
        (METAL["Metal2"], drawn_as(wide_kind, 0.0, 0.0, 4.0, 0.5, tab=-1)),
        (METAL["Metal2"], drawn_as(thin_kind, 1.0, 0.5 + space, 3.0, 0.7 + space, tab=+1)),
    ]


def shape_kinds(path):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.find_layer(*METAL["Metal2"]))
    return sorted("box" if shape.is_box() else "polygon" if shape.is_polygon() else "path" if shape.is_path()
                  else "other" for shape in shapes.each())


# Mn.e holds W 0.39 um, R 1 um and S 0.24 um, so 0.235 um is 5 nm under
# the space and 0.245 um 5 nm over it.
@pytest.mark.parametrize("space, holds", [(0.235, False), (0.245, True)], ids=["under", "over"])
@pytest.mark.parametrize("kind", ["box", "polygon", "path"])
def test_metal2_of_one_kind_alone_is_judged(tmp_path, kind, space, holds):
    path = write_gds(tmp_path / f"{kind}.gds", metal2_pair(kind, kind, space))
    assert shape_kinds(path) == [kind, kind]

    item = measure(path).item("Mn.e", "Metal2")

    assert item.wide == 1
    assert item.least == pytest.approx(space, abs=1e-6)
    assert item.violations == (0 if holds else 1)
    assert item.passed is holds


@pytest.mark.parametrize("space, holds", [(0.235, False), (0.245, True)], ids=["under", "over"])
@pytest.mark.parametrize("wide_kind, thin_kind", [("box", "path"), ("path", "box"), ("polygon", "path")])
def test_path_beside_another_kind_is_judged(tmp_path, wide_kind, thin_kind, space, holds):
    item = spacing_item(tmp_path, "Mn.e", "Metal2", metal2_pair(wide_kind, thin_kind, space))
    assert item.wide == 1
    assert item.least == pytest.approx(space, abs=1e-6)
    assert item.violations == (0 if holds else 1)
    assert item.passed is holds


def test_single_metal2_path_is_read(tmp_path, capsys):
    # one wide path and nothing else, which holds every rule
    path = write_gds(tmp_path / "path.gds", [(METAL["Metal2"], drawn_as("path", 0.0, 0.0, 4.0, 0.5))])
    report = measure(path)
    assert report.item("Mn.e", "Metal2").wide == 1
    assert report.item("Mn.f", "Metal2").wide == 0
    assert report.passed

    assert cli.main(["kit-rules", str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "kit-rules: PASS"


def test_metal2_path_too_close_fails_on_the_command_line(tmp_path, capsys):
    path = write_gds(tmp_path / "path.gds", metal2_pair("path", "path", 0.235))
    assert cli.main(["kit-rules", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    failed = [line for line in lines if line.endswith("FAIL")]
    assert len(failed) == 1
    assert failed[0].split()[:4] == ["path.gds", "top", "Mn.e", "Metal2"]
    assert "least 0.235 um" in failed[0]
    assert lines[-1] == "kit-rules: FAIL (1 miss)"


def test_metal2_path_on_another_datatype_is_not_judged(tmp_path):
    # The drawn pair holds Mn.e, and a path on 10/2 outside it is named.
    shapes = metal2_pair("box", "box", 0.245) + [((10, 2), drawn_as("path", 0.0, 3.0, 4.0, 3.5))]
    report = measure(write_gds(tmp_path / "pin.gds", shapes))
    for rule in ("Mn.e", "Mn.f"):
        item = report.item(rule, "Metal2")
        assert item.unread == [("Metal2", [(10, 2)])]
        assert not item.passed


@pytest.mark.parametrize("distance, holds", [(19.995, True), (20.005, False)])
def test_latchup_nplus_drawn_as_a_path(tmp_path, distance, holds):
    shapes = tie(0.0, 0.0, 1.0, 1.0) + [(ACTIV, drawn_as("path", distance, 0.0, 1.0 + distance, 1.0))]
    item = measure(write_gds(tmp_path / "lu.gds", shapes)).item("LU.b")
    assert item.nplus == 1
    assert item.passed is holds
    assert item.worst == pytest.approx(distance, abs=0.01)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def nplus(x1, y1, x2, y2):
    return [(ACTIV, box(x1, y1, x2, y2))]


@pytest.mark.parametrize("distance, holds", [(19.995, True), (20.0, True), (20.005, False)])
def test_latchup_limit(tmp_path, distance, holds, capsys):
    shapes = tie(0.0, 0.0, 1.0, 1.0) + nplus(1.0 + distance - 1.0, 0.0, 1.0 + distance, 1.0)
    path = write_gds(tmp_path / "lu.gds", shapes)

    item = measure(path).item("LU.b")
    assert item.passed is holds
    assert item.worst == pytest.approx(distance, abs=0.01)

    check([path])
    printed = capsys.readouterr().out
    assert f"worst {distance:.3f} um" in printed


def test_latchup_strip_between_two_ties_fails_in_its_middle(tmp_path):
    # one Activ strip 49 um long, pSD and contacts over 2 um at each end
    shapes = [
        (ACTIV, box(-2.0, 0.0, 47.0, 0.5)),
        (PSD, box(-2.1, -0.1, 0.0, 0.6)),
        (PSD, box(45.0, -0.1, 47.1, 0.6)),
        (CONT, box(-1.08, 0.17, -0.92, 0.33)),
        (CONT, box(45.92, 0.17, 46.08, 0.33)),
    ]
    item = measure(write_gds(tmp_path / "strip.gds", shapes)).item("LU.b")
    assert (item.nplus, item.ties) == (1, 2)
    assert not item.passed
    assert item.worst == pytest.approx(22.5, abs=0.01)
    assert item.where[0] == pytest.approx(22.5, abs=0.05)


def test_latchup_uncontacted_psd_is_no_tie(tmp_path):
    shapes = tie(0.0, 0.0, 1.0, 1.0) + tie(25.0, 0.0, 26.0, 1.0, contact=False) + nplus(30.0, 0.0, 31.0, 1.0)
    item = measure(write_gds(tmp_path / "lu.gds", shapes)).item("LU.b")
    assert item.ties == 1
    assert not item.passed
    assert item.worst == pytest.approx(30.0, abs=0.01)


def test_latchup_nplus_in_nwell_is_not_judged(tmp_path):
    shapes = (tie(0.0, 0.0, 1.0, 1.0) + nplus(6.0, 0.0, 7.0, 1.0)
              + nplus(40.0, 0.0, 41.0, 1.0) + [(NWELL, box(39.0, -1.0, 42.0, 2.0))])
    item = measure(write_gds(tmp_path / "lu.gds", shapes)).item("LU.b")
    assert item.nplus == 1
    assert item.passed
    assert item.worst == pytest.approx(6.0, abs=0.01)


def test_latchup_pplus_in_nwell_is_no_tie(tmp_path):
    # Contacted P+ inside an n-well lies 5 um from the N+, the only substrate
    # tie 32 um from its far edge.
    shapes = (tie(0.0, 0.0, 1.0, 1.0) + nplus(32.0, 0.0, 33.0, 1.0)
              + tie(38.0, 0.0, 39.0, 1.0) + [(NWELL, box(37.0, -1.0, 40.0, 2.0))])
    item = measure(write_gds(tmp_path / "lu.gds", shapes)).item("LU.b")
    assert (item.nplus, item.ties) == (1, 1)
    assert not item.passed
    assert item.worst == pytest.approx(32.0, abs=0.01)


def test_latchup_nplus_without_tie_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "lu.gds", nplus(0.0, 0.0, 1.0, 1.0))
    item = measure(path).item("LU.b")
    assert (item.nplus, item.ties, item.worst) == (1, 0, None)
    assert not item.passed
    assert check([path]) == 1
    assert "no tie" in capsys.readouterr().out


def test_latchup_diagonal_distance(tmp_path):
    # far corner of the N+ 3 um right and 4 um above the tie corner
    shapes = tie(0.0, 0.0, 1.0, 1.0) + nplus(3.0, 4.0, 4.0, 5.0)
    item = measure(write_gds(tmp_path / "lu.gds", shapes)).item("LU.b")
    assert item.worst == pytest.approx(5.0, abs=0.01)


def nplus_beside_tie(distance, side):
    """N+ of 1 um square whose far edge lies the given distance left or right of the tie at (0, 0, 1, 1)."""
    if side == "right":
        return nplus(distance, 0.0, 1.0 + distance, 1.0)
    return nplus(-distance, 0.0, 1.0 - distance, 1.0)


@pytest.mark.parametrize("far_side", ["right", "left"])
def test_latchup_worst_in_both_orders(tmp_path, far_side):
    near_side = "left" if far_side == "right" else "right"
    shapes = nplus_beside_tie(12.0, near_side) + tie(0.0, 0.0, 1.0, 1.0) + nplus_beside_tie(18.0, far_side)
    if far_side == "left":
        shapes.reverse()

    item = measure(write_gds(tmp_path / "lu.gds", shapes)).item("LU.b")

    assert item.nplus == 2
    assert item.passed
    assert item.worst == pytest.approx(18.0, abs=0.01)
    assert (item.where[0] > 0) is (far_side == "right")


# ---------------------------------------------------------------------------
# unreadable input
# ---------------------------------------------------------------------------

def missing(tmp_path):
    return tmp_path / "absent.gds"


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"\x7f" * 40)
    return path


def foreign(tmp_path):
    path = tmp_path / "foreign.gds"
    path.write_bytes(b"this is plain text, not a stream file\n")
    return path


def no_top_cell(tmp_path):
    layout = db.Layout()
    path = tmp_path / "nocell.gds"
    layout.write(str(path))
    return path


def two_top_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("left", "right"):
        layout.create_cell(name).shapes(layout.layer(*METAL["Metal1"])).insert(box(0.0, 0.0, 1.0, 1.0))
    path = tmp_path / "twotop.gds"
    layout.write(str(path))
    return path


def empty_cell(tmp_path):
    return write_gds(tmp_path / "empty.gds", [])


def foreign_layer(tmp_path):
    return write_gds(tmp_path / "foreign_layer.gds", [((99, 0), box(0.0, 0.0, 1.0, 1.0))])


def activ_on_mask_datatype(tmp_path):
    # Activ drawn only on 1/20, which the script does not read
    return write_gds(tmp_path / "activ_mask.gds", [((1, 20), box(0.0, 0.0, 1.0, 1.0))])


def text_only(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("top").shapes(layout.layer(*METAL["Metal1"])).insert(db.Text("VDD", 0, 0))
    path = tmp_path / "text.gds"
    layout.write(str(path))
    return path


UNREADABLE = [
    ("missing",       missing,        r"absent\.gds: no such file"),
    ("garbled",       garbled,        r"garbled\.gds: garbled GDS"),
    ("foreign",       foreign,        r"foreign\.gds: not a GDS file"),
    ("no_top_cell",   no_top_cell,    r"nocell\.gds: no top cell"),
    ("two_top_cells", two_top_cells,  r"twotop\.gds: 2 top cells \(left, right\), expected one"),
    ("empty",         empty_cell,     r"empty\.gds: cell top holds no shapes"),
    ("foreign_layer", foreign_layer,
     r"foreign_layer\.gds: cell top holds nothing on a judged layer \(shapes only on 99/0\)"),
    ("activ_mask",    activ_on_mask_datatype,
     r"activ_mask\.gds: cell top holds nothing on a judged layer \(shapes only on 1/20\)"),
    ("text_only",     text_only,
     r"text\.gds: cell top holds nothing on a judged layer \(texts only\)"),
]


@pytest.mark.parametrize("make, message", [case[1:] for case in UNREADABLE], ids=[case[0] for case in UNREADABLE])
def test_unreadable_input_is_refused(tmp_path, make, message):
    with pytest.raises(KitRuleError, match=message):
        measure(make(tmp_path))


@pytest.mark.parametrize("make, message", [case[1:] for case in UNREADABLE], ids=[case[0] for case in UNREADABLE])
def test_cli_exits_2_on_unreadable_input(tmp_path, capsys, make, message):
    good = write_gds(tmp_path / "good.gds", tie(0.0, 0.0, 1.0, 1.0))
    assert cli.main(["kit-rules", str(good), str(make(tmp_path))]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("erisc: ")


# ---------------------------------------------------------------------------
# judged layers drawn on other datatypes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("moved, name", [(ACTIV, "Activ"), (PSD, "pSD"), (CONT, "Cont"), (NWELL, "NWell")])
def test_latchup_layer_only_on_another_datatype_fails(tmp_path, capsys, moved, name):
    # A tie and N+ 5 um apart, with one layer moved to datatype 20, on top of
    # Metal1 read as usual. Every one of them passes on datatype 0.
    shapes = tie(0.0, 0.0, 1.0, 1.0) + nplus(5.0, 0.0, 6.0, 1.0) + [(METAL["Metal1"], box(0.0, 3.0, 6.0, 3.2))]
    if moved == NWELL:
        shapes.append((NWELL, box(20.0, 0.0, 22.0, 2.0)))
    assert measure(write_gds(tmp_path / "drawing.gds", shapes)).passed

    shapes = [((layer[0], 20) if layer == moved else layer, shape) for layer, shape in shapes]
    path = write_gds(tmp_path / "moved.gds", shapes)
    item = measure(path).item("LU.b")
    assert item.unread == [(name, [(moved[0], 20)])]
    assert not item.passed

    assert cli.main(["kit-rules", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    failed = [line for line in lines if line.endswith("FAIL")]
    assert len(failed) == 1
    assert f"{name} on {moved[0]}/20 outside {moved[0]}/0, not judged" in failed[0]


def test_latchup_nplus_on_another_datatype_beside_drawn_activ_fails(tmp_path, capsys):
    # The tie is drawn on 1/0 and the N+, 32 um away, on 1/20.
    shapes = tie(0.0, 0.0, 1.0, 1.0) + [((1, 20), box(32.0, 0.0, 33.0, 1.0))]
    path = write_gds(tmp_path / "mixed.gds", shapes)
    item = measure(path).item("LU.b")
    assert item.unread == [("Activ", [(1, 20)])]
    assert not item.passed
    assert cli.main(["kit-rules", str(path)]) == 1
    assert "Activ on 1/20 outside 1/0, not judged" in capsys.readouterr().out


def test_metal_only_on_another_datatype_fails(tmp_path):
    # A pair that misses Mn.e on 10/0 is not judged at all on 10/2.
    shapes = [((10, 2), shape) for _, shape in line_pair("Metal2", 0.50, 0.20, 2.0, 0.20)] + tie(0.0, 5.0, 1.0, 6.0)
    report = measure(write_gds(tmp_path / "pin.gds", shapes))
    for rule in ("Mn.e", "Mn.f"):
        item = report.item(rule, "Metal2")
        assert item.unread == [("Metal2", [(10, 2)])]
        assert not item.passed
    assert report.item("LU.b").passed
    assert report.item("Mn.e", "Metal3").passed


def test_other_datatypes_inside_the_drawing_are_left_alone(tmp_path):
    # pins on top of drawn metal, as the kit's PCells leave them
    shapes = line_pair("Metal2", 0.50, 0.245, 2.0, 0.20) + tie(0.0, 5.0, 1.0, 6.0)
    shapes += [((10, 2), box(0.5, 0.1, 1.0, 0.4)), ((1, 20), box(0.0, 5.0, 1.0, 6.0))]
    report = measure(write_gds(tmp_path / "pins.gds", shapes))
    assert report.passed
    assert all(not item.unread for item in report.items)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_cli_one_failing_one_passing_file(tmp_path, capsys):
    failing = write_gds(tmp_path / "failing.gds", line_pair("Metal2", 0.50, 0.235, 2.0, 0.20))
    passing = write_gds(tmp_path / "passing.gds", line_pair("Metal2", 0.50, 0.245, 2.0, 0.20))

    assert cli.main(["kit-rules", str(failing), str(passing)]) == 1

    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "kit-rules: FAIL (1 miss)"
    failed = [line for line in lines if line.endswith("FAIL")]
    assert len(failed) == 1
    assert failed[0].split()[:4] == ["failing.gds", "top", "Mn.e", "Metal2"]
    assert "least 0.235 um" in failed[0]
    assert len({line.index("PASS") if "PASS" in line else line.index("FAIL") for line in lines[:-1]}) == 1


def test_cli_passing_files_exit_0(tmp_path, capsys):
    passing = write_gds(tmp_path / "passing.gds", line_pair("Metal2", 0.50, 0.245, 2.0, 0.20) + tie(0.0, 5.0, 1.0, 6.0))
    assert cli.main(["kit-rules", str(passing)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "kit-rules: PASS"
