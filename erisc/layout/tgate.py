# ---------------------------------------------------------------------------
# tgate.py  transmission-gate switch layout
# ---------------------------------------------------------------------------

from erisc.layout.primitives import Canvas, RowStack, fill_rows, plan_groups, snap

NMOS_ROW  = ["MN"]
PMOS_ROW  = ["MP"]
ROW_LIMIT = 20.0


def build(layout, circuit):
    canvas = Canvas(layout, circuit.name)
    plans = {"nmos": NMOS_ROW, "pmos": PMOS_ROW}
    groups = {kind: plan_groups(circuit, plan, kind) for kind, plan in plans.items()}
    rows = {kind: fill_rows(canvas, groups[kind], snap(ROW_LIMIT * 1000)) for kind in plans}
    stack = RowStack(canvas, circuit, rows, guard="bar")
    return canvas.top, stack.build()
