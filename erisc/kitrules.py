# ---------------------------------------------------------------------------
# kitrules.py  latch-up and wide-metal spacing checks on GDS
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np


class KitRuleError(Exception):
    """A GDS file that can't be read or holds nothing to check."""


# ---------------------------------------------------------------------------
# rules
# ---------------------------------------------------------------------------

# The layer numbers are written out here and not taken from the layout
# generator's table, so a wrong number there is not shared by the check.
ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)
CONT  = (6, 0)

LATCHUP_LIMIT = 20.0      # um
RADIUS_STEP   = 0.005     # um
CIRCLE_SIDES  = 512

METAL = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}
LOWER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

JUDGED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Cont": CONT, **METAL}

# Facing metal is looked for out to this many times the rule space.
SEARCH_FACTOR = 4

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpacingRule:
    name:   str
    layers: tuple
    width:  float     # line wider than, um
    run:    float     # parallel run longer than, um
    space:  float     # space at least, um


SPACING_RULES = (
    SpacingRule("M1.e",   ("Metal1",),     0.30,  1.0,  0.22),
    SpacingRule("M1.f",   ("Metal1",),    10.0,  10.0,  0.60),
    SpacingRule("Mn.e",   LOWER_METALS,    0.39,  1.0,  0.24),
    SpacingRule("Mn.f",   LOWER_METALS,   10.0,  10.0,  0.60),
    SpacingRule("TM2.bR", ("TopMetal2",),  5.0,  50.0,  5.0),
)


# ---------------------------------------------------------------------------
# results
# ---------------------------------------------------------------------------

@dataclass
class LatchupItem:
    nplus:  int
    ties:   int
    worst:  float = None      # um, None without N+ or without a tie
    where:  tuple = None
    passed: bool = True
    rule:   str = "LU.b"
    layer:  str = "Activ"
    unread: list = field(default_factory=list)

    def columns(self):
        count = f"{self.nplus} N+, {_count(self.ties, 'tie')}"
        if self.unread:
            figure = _unread_figure(self.unread)
        elif self.nplus == 0:
            figure = "no N+ to judge"
        elif self.ties == 0:
            figure = "no tie"
        else:
            figure = f"worst {self.worst:.3f} um, limit {LATCHUP_LIMIT:g} um"
        return [self.rule, self.layer, count, figure, _at(self.where), ""]


@dataclass
class SpacingItem:
    rule:       str
    layer:      str
    wide:       int
    run:        float             # um
    search:     float             # um
    least:      float = None      # um, None when no run above R lies within the search
    where:      tuple = None
    violations: int = 0
    off_axis:   int = 0
    passed:     bool = True
    unread:     list = field(default_factory=list)

    def columns(self):
        if self.unread:
            figure = _unread_figure(self.unread)
        elif self.off_axis:
            figure = f"{self.off_axis} off-axis edges, not judged"
        elif self.least is None:
            figure = f"no run over {self.run:g} um within {self.search:.2f} um"
        else:
            figure = f"least {self.least:.3f} um"
        return [self.rule, self.layer, f"{self.wide} wide", figure, _at(self.where), _count(self.violations, "violation")]


@dataclass
class CellReport:
    file:  str
    cell:  str
    items: list = field(default_factory=list)

    @property
    def passed(self):
        return all(item.passed for item in self.items)

    def item(self, rule, layer=None):
        for item in self.items:
            if item.rule == rule and (layer is None or item.layer == layer):
                return item
        raise KeyError(f"no item {rule} {layer or ''}".strip())

    def rows(self):
        for item in self.items:
            yield [self.file, self.cell] + item.columns() + ["PASS" if item.passed else "FAIL"]


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _at(where):
    return "" if where is None else f"at ({where[0]:.3f}, {where[1]:.3f})"


def _unread_figure(unread):
    found = ", ".join(f"{name} on {', '.join(f'{layer}/{datatype}' for layer, datatype in pairs)}"
                      f" outside {JUDGED[name][0]}/{JUDGED[name][1]}" for name, pairs in unread)
    return f"{found}, not judged"


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def read(path):
    """Layout and its single top cell, or KitRuleError."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise KitRuleError(f"{path}: not a GDS file (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise KitRuleError(f"{path}: garbled GDS ({reason})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise KitRuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise KitRuleError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]

    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise KitRuleError(f"{path}: cell {top.name} holds no shapes")
    drawn = _drawn(layout, top)
    if not set(drawn) & set(JUDGED.values()):
        found = ", ".join(f"{layer}/{datatype}" for layer, datatype in drawn)
        detail = f"shapes only on {found}" if found else "texts only"
        raise KitRuleError(f"{path}: cell {top.name} holds nothing on a judged layer ({detail})")
    return layout, top


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _drawn(layout, top):
    """(layer, datatype) of every layer that holds a polygon, box or path, texts left out."""
    pairs = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        if not shapes.at_end():
            info = layout.get_info(index)
            pairs.append((info.layer, info.datatype))
    return sorted(pairs)


def _unread(layout, top, names, drawn):
    """(name, [(layer, datatype), ...]) of each judged layer drawn on other datatypes outside its read one."""
    found = []
    for name in names:
        layer = JUDGED[name]
        read = _region(layout, top, layer)
        outside = [pair for pair in drawn if pair[0] == layer[0] and pair != layer
                   and not (_region(layout, top, pair) - read).is_empty()]
        if outside:
            found.append((name, outside))
    return found


def _centre(box, unit):
    return (box.center().x * unit, box.center().y * unit)


# ---------------------------------------------------------------------------
# LU.b  N+ outside a well within 20 um of a substrate tie
# ---------------------------------------------------------------------------

def circle(radius):
    """Many-sided circle of the given radius in dbu, every vertex inside the true circle."""
    # int() truncates towards zero, so no vertex ends up outside the circle and
    # the grown ties never reach further than the radius.  The side count is a
    # multiple of four so the axis directions reach the radius exactly.
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, pen):
    """Minkowski sum of a region with a convex pen, edge by edge."""
    # Region.minkowski_sum takes about 300 times as long on a tie ring with
    # holes.  The region plus each of its edges swept by the pen is the same set.
    result = region.dup()
    for edge in region.edges().each():
        result.insert(pen.minkowski_sum(edge, False))
    return result.merged()


def check_latchup(layout, top, drawn):
    activ = _region(layout, top, ACTIV)
    psd = _region(layout, top, PSD)
    nwell = _region(layout, top, NWELL)
    cont = _region(layout, top, CONT)

    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(cont)
    item = LatchupItem(nplus=nplus.count(), ties=ties.count())

    # A shape drawn on another datatype is not read, so N+ or a well there
    # would pass unseen.
    item.unread = _unread(layout, top, ("Activ", "pSD", "NWell", "Cont"), drawn)
    if item.unread:
        item.passed = False
        return item
    if nplus.is_empty():
        return item
    if ties.is_empty():
        item.passed = False
        return item

    # radius in steps of the kit grid
    step = max(1, round(RADIUS_STEP / layout.dbu))

    def uncovered(steps):
        if steps == 0:
            return nplus
        return nplus - grown(ties, circle(steps * step))

    span = (nplus + ties).bbox()
    high = math.ceil(math.hypot(span.width(), span.height()) / step) + 1
    while not uncovered(high).is_empty():
        high *= 2
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    item.worst = round(high * step * layout.dbu, 6)
    item.where = _centre(next(uncovered(low).each()).bbox(), layout.dbu)
    item.passed = high * step <= round(LATCHUP_LIMIT / layout.dbu)
    return item


# ---------------------------------------------------------------------------
# wide-line spacing
# ---------------------------------------------------------------------------

# Outward normals of Manhattan edges, with the frame (u along, v outward)
# that turns each one to +v.
NORMALS = ((0, 1), (0, -1), (1, 0), (-1, 0))


def _to_frame(normal, x, y):
    nx, ny = normal
    return x * ny - y * nx, x * nx + y * ny


def _from_frame(normal, u, v):
    nx, ny = normal
    return u * ny + v * nx, -u * nx + v * ny


def _outward(edge):
    # Merged polygons run clockwise, so the outside lies left of each edge.
    dx, dy = edge.dx(), edge.dy()
    return (int(np.sign(-dy)), int(np.sign(dx)))


def _sides(edges):
    """Edges grouped by outward normal, as (u low, u high, v) in that normal's frame."""
    grouped = {normal: [] for normal in NORMALS}
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        normal = _outward(edge)
        u1, v = _to_frame(normal, edge.p1.x, edge.p1.y)
        u2, _ = _to_frame(normal, edge.p2.x, edge.p2.y)
        grouped[normal].append((min(u1, u2), max(u1, u2), v))
    return {normal: np.array(rows, dtype=np.int64).reshape(-1, 3) for normal, rows in grouped.items()}


def _visible(low, high, facing):
    """Length of [low, high] over which each facing edge is the nearest metal."""
    # A facing edge runs only where no closer metal hides it.  The parts left
    # on either side of a hiding piece add up to one run.
    cuts = sorted({low, high} | {int(value) for row in facing for value in row[:2] if low < value < high})
    length = np.zeros(len(facing), dtype=np.int64)
    for start, stop in zip(cuts[:-1], cuts[1:]):
        middle = (start + stop) / 2
        covering = [k for k, row in enumerate(facing) if row[0] < middle < row[1]]
        if covering:
            nearest = min(covering, key=lambda k: facing[k][2])
            length[nearest] += stop - start
    return length


def check_spacing(layout, top, rule, layer, drawn):
    # Coordinates are doubled so that half of W is a whole number on any
    # database unit.  Erosion by half of W leaves nothing of a line exactly W
    # wide and keeps a line 1 dbu wider.
    unit = layout.dbu / 2
    metal = _region(layout, top, METAL[layer]).transformed(db.ICplxTrans(2.0, 0.0, False, 0, 0))
    space = round(rule.space / unit)
    run = round(rule.run / unit)
    search = SEARCH_FACTOR * space
    item = SpacingItem(rule=rule.name, layer=layer, wide=0, run=rule.run, search=search * unit)
    item.unread = _unread(layout, top, (layer,), drawn)
    if item.unread:
        item.passed = False
        return item

    # The whole check assumes Manhattan geometry, for the opening by a square
    # and for the facing edges alike, so a layer with any other edge is failed
    # rather than judged.
    edges = metal.edges()
    item.off_axis = sum(1 for edge in edges.each() if edge.dx() != 0 and edge.dy() != 0)
    if item.off_axis:
        item.passed = False
        return item

    # wide parts by opening with a square of side W
    half = round(rule.width / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    item.wide = wide.count()
    if wide.is_empty():
        return item

    # facing pairs
    beside = _sides(edges & wide)
    faces = _sides(edges)
    pairs = {}
    for normal in NORMALS:
        opposite = faces[(-normal[0], -normal[1])]
        if not len(opposite):
            continue
        # opposite edges in this side's frame, facing -v
        opposite = np.column_stack((-opposite[:, 1], -opposite[:, 0], -opposite[:, 2]))
        for low, high, v in beside[normal]:
            near = opposite[(opposite[:, 2] > v) & (opposite[:, 2] - v <= search)
                            & (opposite[:, 0] < high) & (opposite[:, 1] > low)]
            if not len(near):
                continue
            facing = [(max(a, low), min(b, high), w) for a, b, w in near]
            for (a, b, w), length in zip(facing, _visible(low, high, facing)):
                if length <= run:
                    continue
                corners = [_from_frame(normal, a, v), _from_frame(normal, b, w)]
                key = (min(p[0] for p in corners), min(p[1] for p in corners),
                       max(p[0] for p in corners), max(p[1] for p in corners))
                pairs[key] = w - v

    if pairs:
        key, gap = min(pairs.items(), key=lambda pair: (pair[1], pair[0]))
        item.least = gap * unit
        item.where = ((key[0] + key[2]) / 2 * unit, (key[1] + key[3]) / 2 * unit)
    item.violations = sum(1 for gap in pairs.values() if gap < space)
    item.passed = item.violations == 0
    return item


# ---------------------------------------------------------------------------
# whole files
# ---------------------------------------------------------------------------

def measure(path):
    layout, top = read(path)
    drawn = _drawn(layout, top)
    report = CellReport(file=Path(path).name, cell=top.name)
    report.items.append(check_latchup(layout, top, drawn))
    for rule in SPACING_RULES:
        for layer in rule.layers:
            report.items.append(check_spacing(layout, top, rule, layer, drawn))
    return report


def format_reports(reports):
    rows = [row for report in reports for row in report.rows()]
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]

    misses = sum(1 for report in reports for item in report.items if not item.passed)
    if misses:
        lines.append(f"kit-rules: FAIL ({misses} {'miss' if misses == 1 else 'misses'})")
    else:
        lines.append("kit-rules: PASS")
    return lines


def check(paths, out=None):
    """Print the report of every file; 0 when all pass, 1 when a rule is missed."""
    if not paths:
        raise KitRuleError("no GDS file given")
    # Every file is read before anything is printed, so an unreadable one
    # stops the run without a partial report.
    reports = [measure(path) for path in paths]
    for line in format_reports(reports):
        print(line, file=out or sys.stdout)
    return 0 if all(report.passed for report in reports) else 1


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    try:
        return check(paths)
    except KitRuleError as error:
        print(f"kit-rules: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
