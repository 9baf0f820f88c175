# ---------------------------------------------------------------------------
# miller_ota.py  two-stage Miller op-amp layout
# ---------------------------------------------------------------------------

from erisc.layout.primitives import Canvas, RowStack

# Devices sharing a net sit next to each other. The matched pairs are tuples,
# so each stays side by side in one row. Devices that the netlist adds (MZ)
# are appended to the rows of their type.
NMOS_ROW  = ["M8", "MN1", "M5", ("M1", "M2"), "M7", "MN2", "MIN"]
PMOS_ROW  = ["MP3", "MP1", ("M3", "M4"), "MP2", "M6", "MIP"]
ROW_LIMIT = 40.0


def build(layout, circuit):
    canvas = Canvas(layout, circuit.name)
    plan = RowStack(canvas, circuit, NMOS_ROW, PMOS_ROW, guard="ring", row_limit_um=ROW_LIMIT)
    return canvas.top, plan.build()
