# ---------------------------------------------------------------------------
# miller_ota.py  two-stage Miller op-amp layout
# ---------------------------------------------------------------------------

import klayout.db as db

from erisc.layout.matching import Fingers, mirror_rows, pair_rows
from erisc.layout.primitives import Canvas, Mos, RowStack, Slot, body_net, fill_rows, plan_groups, row_length

# The matched devices are drawn as single fingers: the input pair M1/M2 and
# the load M3/M4 in common centroid, and the bias mirror with the diode M8 in
# the middle of M7, M5 on the outside. The other devices, and any that the
# netlist adds (MZ), fill the shortest row they fit in, or rows of their own.
PLANS = {
    "nmos": ["M8", "M7", "M5", "M1", "M2", "MN1", "MN2", "MIN"],
    "pmos": ["M3", "M4", "M6", "MP3", "MP1", "MP2", "MIP"],
}
PAIRS   = {"nmos": ("M1", "M2"), "pmos": ("M3", "M4")}
DIODE   = "M8"
MIRRORS = ["M7", "M5"]

# The wiring of the mirror node d1 and of the first-stage output x1 lowers
# the second pole, so their tracks keep an empty pitch on either side and
# the rows end at the spines, which keeps the tracks of short rows short.
SPACED = ["d1", "x1"]

# row limits tried (um); the one that gives the smallest cell is kept
ROW_LIMITS = range(40, 161, 10)


def loose_rows(canvas, rows, groups, limit):
    """Put each loose group into the shortest row that holds it within limit; the rest get rows of their own."""
    rest = []
    for group in groups:
        mos = Mos(canvas, group[0])
        fits = [row for row in rows if row_length(row) + mos.gap + mos.width <= limit]
        if fits:
            min(fits, key=row_length).append(Slot(mos))
        else:
            canvas.layout.delete_cell(mos.cell.cell_index())
            rest.append(group)
    return fill_rows(canvas, rest, limit) if rest else []


def compose(canvas, circuit, limit):
    """Rows of each device type, bottom row first, with the matched pairs nearest the middle of the cell."""
    rows, dummies = {}, 0
    for kind, plan in PLANS.items():
        groups = plan_groups(circuit, plan, kind)
        devices = {group[0].name: group[0] for group in groups}
        fingers = Fingers(canvas, body_net(circuit, kind))
        first, second = PAIRS[kind]

        matched = pair_rows(fingers, devices[first], devices[second], limit)
        if kind == "nmos":
            mirrors = [devices[name] for name in MIRRORS]
            matched = mirror_rows(fingers, devices[DIODE], mirrors, limit) + matched
        placed = {first, second, DIODE, *MIRRORS} if kind == "nmos" else {first, second}
        loose = [group for group in groups if group[0].name not in placed]

        extra = loose_rows(canvas, matched, loose, limit)
        rows[kind] = extra + matched if kind == "nmos" else matched + extra
        dummies += fingers.dummies
    return rows, dummies


def draw(layout, circuit, limit_um):
    canvas = Canvas(layout, circuit.name)
    rows, dummies = compose(canvas, circuit, int(limit_um * 1000))
    summary = RowStack(canvas, circuit, rows, guard="ring", align="right", spaced=SPACED).build()
    summary.update(dummies=dummies, row_limit_um=limit_um)
    return canvas.top, summary


def build(layout, circuit):
    areas = {}
    for limit in ROW_LIMITS:
        _, summary = draw(db.Layout(), circuit, limit)
        areas[limit] = summary["area_um2"]
    best = min(ROW_LIMITS, key=lambda limit: (areas[limit], limit))
    return draw(layout, circuit, best)
