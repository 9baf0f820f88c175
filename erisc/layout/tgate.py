# ---------------------------------------------------------------------------
# tgate.py  transmission-gate switch layout
# ---------------------------------------------------------------------------

from erisc.layout.primitives import Canvas, RowStack

NMOS_ROW  = ["MN"]
PMOS_ROW  = ["MP"]
ROW_LIMIT = 20.0


def build(layout, circuit):
    canvas = Canvas(layout, circuit.name)
    plan = RowStack(canvas, circuit, NMOS_ROW, PMOS_ROW, guard="bar", row_limit_um=ROW_LIMIT)
    return canvas.top, plan.build()
