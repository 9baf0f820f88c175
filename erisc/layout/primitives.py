# ---------------------------------------------------------------------------
# primitives.py  layers, devices, vias, taps and routing channels
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import klayout.db as db

# ---------------------------------------------------------------------------
# layers and rules (nm)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

TEXT_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

GRID          = 5
CONT          = 160
CONT_PITCH    = 500
VIA           = 190
VIA_PAD       = 400
TOP_VIA       = 420
TOP_METAL_MIN = 1640

STUB_WIDTH    = 200
STUB_CAP      = 145
TRACK_WIDTH   = 260
TRACK_PITCH   = 600
TRACK_MIN     = 1000
SPINE_WIDTH   = 260
SPINE_PITCH   = 800
CHANNEL_GAP   = 1000

TAP_ACTIV     = 360
TAP_METAL     = 280
TAP_IMPLANT   = 30
WELL_OVER_TAP = 240

DEVICE_GAP    = 1000

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class LayoutError(Exception):
    """A netlist or plan that the generators cannot draw."""


def snap(value):
    return int(round(value / GRID)) * GRID


def um_text(value_um):
    return f"{value_um:.6g}u"


# ---------------------------------------------------------------------------
# canvas
# ---------------------------------------------------------------------------

class Canvas:
    """The layout and the top cell that everything is drawn into, in nm."""

    def __init__(self, layout, top_name):
        self.layout = layout
        self.layout.dbu = 0.001
        self.top = layout.create_cell(top_name)
        self.name = top_name

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, x0, y0, x1, y1, cell=None):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        (cell or self.top).shapes(self.layer(name)).insert(box)

    def square(self, name, x, y, size, cell=None):
        half = size // 2
        self.rect(name, x - half, y - half, x - half + size, y - half + size, cell)

    def region(self, name, region, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(region)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layer(metal, TEXT_DATATYPE)).insert(db.Text(text, db.Trans(x, y)))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"PCell SG13_dev.{name} is not available (run under klayout with KLAYOUT_PATH set to the kit)")
        return cell

    def merged_boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


# ---------------------------------------------------------------------------
# vias and wires
# ---------------------------------------------------------------------------

def via(canvas, name, x, y):
    canvas.square(name, x, y, VIA)


def via_stack(canvas, x, y, bottom, top, pad=VIA_PAD):
    """Vias from metal bottom up to metal top at one point, with pads on the metals between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        via(canvas, VIAS[level], x, y)
        if level > low:
            canvas.square(METALS[level], x, y, pad)


def stub(canvas, x, y_from, y_to):
    """A vertical Metal2 stub from a Via1 at y_from to a Via2 at y_to."""
    half = STUB_WIDTH // 2
    canvas.rect("Metal2", x - half, min(y_from, y_to) - STUB_CAP, x + half, max(y_from, y_to) + STUB_CAP)
    via(canvas, "Via1", x, y_from)
    via(canvas, "Via2", x, y_to)


def horizontal(canvas, metal, x0, x1, y, width):
    """A horizontal wire whose ends cover a via at x0 and x1, at least TRACK_MIN long."""
    left, right = min(x0, x1) - STUB_CAP, max(x0, x1) + STUB_CAP
    if right - left < TRACK_MIN:
        right = left + TRACK_MIN
    canvas.rect(metal, left, y - width // 2, right, y + width // 2)
    return left, right


def vertical(canvas, metal, x, y0, y1, width):
    low, high = min(y0, y1) - STUB_CAP, max(y0, y1) + STUB_CAP
    if high - low < TRACK_MIN:
        high = low + TRACK_MIN
    canvas.rect(metal, x - width // 2, low, x + width // 2, high)
    return low, high


# ---------------------------------------------------------------------------
# substrate and well ties
# ---------------------------------------------------------------------------

def _contacts_along(start, stop):
    """Contact centres from start to stop, both included, at about CONT_PITCH."""
    count = max(1, (stop - start) // CONT_PITCH)
    return [snap(start + (stop - start) * k / count) for k in range(count + 1)]


def _tap_layers(canvas, kind, activ):
    canvas.region("Activ", activ)
    if kind == "ptap":
        canvas.region("pSD", activ.sized(TAP_IMPLANT))
    else:
        canvas.region("NWell", activ.sized(WELL_OVER_TAP))


def tap_bar(canvas, kind, x0, x1, y, inset=TAP_ACTIV // 2):
    """A horizontal tie of kind ptap or ntap along y from x0 to x1 (Activ extent).

    Contacts keep inset from both ends, so a bar that ends on a ring edge keeps
    clear of the ring's own contacts.
    """
    half = TAP_ACTIV // 2
    _tap_layers(canvas, kind, db.Region(db.Box(x0, y - half, x1, y + half)))
    canvas.rect("Metal1", x0 + 40, y - TAP_METAL // 2, x1 - 40, y + TAP_METAL // 2)
    for x in _contacts_along(x0 + inset, x1 - inset):
        canvas.square("Cont", x, y, CONT)


def tap_ring(canvas, kind, x0, y0, x1, y1):
    """A closed, contacted tie ring of kind ptap or ntap on the centre line box (x0, y0, x1, y1)."""
    def frame(width):
        half = width // 2
        outer = db.Region(db.Box(x0 - half, y0 - half, x1 + half, y1 + half))
        return outer - db.Region(db.Box(x0 + half, y0 + half, x1 - half, y1 - half))

    _tap_layers(canvas, kind, frame(TAP_ACTIV))
    canvas.region("Metal1", frame(TAP_METAL))
    for x in _contacts_along(x0, x1):
        canvas.square("Cont", x, y0, CONT)
        canvas.square("Cont", x, y1, CONT)
    for y in _contacts_along(y0, y1)[1:-1]:
        canvas.square("Cont", x0, y, CONT)
        canvas.square("Cont", x1, y, CONT)


# ---------------------------------------------------------------------------
# MOS device with gate contact and source/drain access
# ---------------------------------------------------------------------------

# Gate strap, seen from the Activ edge on the gate side (nm). Cont on GatPoly
# keeps 0.25 um from Activ, and the Metal1 bar 0.20 um from the S/D strips.
POLY_STRAP = (180, 480)
GATE_CONT  = (250, 410)
GATE_BAR   = (200, 460)
GATE_VIA_X = -400
GATE_VIA_Y = 330
GATE_BAR_LEFT = -545
FOOT_LEFT  = -600

# A single finger of at least CENTRE_GATE_L takes its gate via above the gate,
# clear of the S/D stubs on Metal2, so it needs no foot and can stand
# FINGER_GAP from its left neighbour.
CENTRE_GATE_L = 440
CENTRE_BAR    = 200
FINGER_GAP    = 300


class Mos:
    """One sg13_lv MOS PCell with its gate strap; terminals in the cell's own coordinates.

    Activ runs from y = 0 to y = finger width; the gate strap lies above it, on the side
    that faces the routing channel once placed.
    """

    def __init__(self, canvas, device, centre_gate=False):
        self.device = device
        self.kind = MODELS[device.model]
        self.centre_gate = centre_gate and device.ng == 1 and device.l * 1000 >= CENTRE_GATE_L
        self.gap = FINGER_GAP if self.centre_gate else DEVICE_GAP
        params = {"w": um_text(device.w), "l": um_text(device.l), "ng": int(device.ng)}
        pcell = canvas.pcell(self.kind, params)
        self.cell = canvas.layout.create_cell(f"{canvas.name}_{device.name}")
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        self.cell.flatten(False)

        activ = db.Region(pcell.begin_shapes_rec(canvas.layer("Activ"))).merged().bbox()
        if activ.empty() or activ.left != 0 or activ.bottom != 0:
            raise LayoutError(f"{device.name}: unexpected Activ {activ} from the {self.kind} PCell")
        self.finger = activ.height()
        self.width = activ.width()
        strips = canvas.merged_boxes(pcell, "Metal1")
        gates = canvas.merged_boxes(pcell, "GatPoly")
        if len(strips) != device.ng + 1 or len(gates) != device.ng:
            raise LayoutError(f"{device.name}: the {self.kind} PCell drew {len(strips)} S/D strips and "
                              f"{len(gates)} gates for ng={device.ng}")
        gate_x = self._gate_strap(canvas, gates)

        # S/D access: a Via1 on each strip, alternately source and drain. The
        # Metal1 pad reaches away from the gate so that a short strip still
        # meets the Metal1 minimum area.
        self.terminals = []
        y = snap(self.finger / 2)
        for index, strip in enumerate(strips):
            x = snap(strip.center().x)
            canvas.rect("Metal1", x - STUB_CAP, y - STUB_CAP - 70, x + STUB_CAP, y + STUB_CAP, self.cell)
            self.terminals.append(("source" if index % 2 == 0 else "drain", x, y))
        self.terminals.append(("gate", gate_x, self.finger + GATE_VIA_Y))

    def _gate_strap(self, canvas, gates):
        wf, cell = self.finger, self.cell
        centres = [snap(gate.center().x) for gate in gates]
        half = CONT // 2
        left = min(gates[0].left, centres[0] - half - 70)
        right = max(gates[-1].right, centres[-1] + half + 70)
        canvas.rect("GatPoly", left, wf + POLY_STRAP[0], right, wf + POLY_STRAP[1], cell)
        # Under 0.3 um the PCell draws a dog-bone Activ and stops the gate short of the strap.
        for gate in gates:
            if gate.top < wf + POLY_STRAP[0]:
                canvas.rect("GatPoly", gate.left, gate.top - GRID, gate.right, wf + POLY_STRAP[0], cell)
        for x in centres:
            canvas.rect("Cont", x - half, wf + GATE_CONT[0], x + half, wf + GATE_CONT[1], cell)
        if self.centre_gate:
            gate_x = centres[0]
            canvas.rect("Metal1", gate_x - CENTRE_BAR, wf + GATE_BAR[0], gate_x + CENTRE_BAR, wf + GATE_BAR[1], cell)
        else:
            gate_x = GATE_VIA_X
            canvas.rect("Metal1", GATE_BAR_LEFT, wf + GATE_BAR[0], centres[-1] + half + 50, wf + GATE_BAR[1], cell)
        canvas.square("Via1", gate_x, wf + GATE_VIA_Y, VIA, cell)
        return gate_x


@dataclass
class Slot:
    """One placement of a device cell in a row.

    flip exchanges source and drain, which mirrors a single finger as far as
    the wiring goes, since the PCell is symmetric.
    """

    mos: Mos
    flip: bool = False

    @property
    def width(self):
        return self.mos.width

    @property
    def gap(self):
        return self.mos.gap

    def net(self, role):
        if self.flip and role != "gate":
            role = "drain" if role == "source" else "source"
        return getattr(self.mos.device, role)


def place(canvas, slot, x, row_y, facing):
    """Place a slot with its gate-side Activ edge on row_y; the gate strap faces up or down.

    Returns the terminals as (net, x, y) in top-cell coordinates; each y is the Via1 centre.
    """
    mos = slot.mos
    if facing == "up":
        trans = db.Trans(db.Trans.R0, x, row_y - mos.finger)
    else:
        trans = db.Trans(db.Trans.M0, x, row_y + mos.finger)
    canvas.top.insert(db.CellInstArray(mos.cell.cell_index(), trans))
    placed = []
    for role, local_x, local_y in mos.terminals:
        point = trans * db.Point(local_x, local_y)
        placed.append((slot.net(role), point.x, point.y))
    return placed


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

class Mim:
    """One cmim PCell; mim is the MIM box in the cell's own coordinates."""

    def __init__(self, canvas, capacitor):
        self.capacitor = capacitor
        pcell = canvas.pcell("cmim", {"w": um_text(capacitor.w), "l": um_text(capacitor.l)})
        self.cell = canvas.layout.create_cell(f"{canvas.name}_{capacitor.name}")
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        self.cell.flatten(False)
        self.mim = db.Region(self.cell.begin_shapes_rec(canvas.layer("MIM"))).merged().bbox()
        if self.mim.empty():
            raise LayoutError(f"{capacitor.name}: the cmim PCell drew no MIM")
        # Both plate straps land inside the plate, 1.6 um apart.
        if min(self.mim.width(), self.mim.height()) < CAP_SIDE_MIN:
            raise LayoutError(f"{capacitor.name}: a side under {CAP_SIDE_MIN / 1000:g} um leaves no room for the plate straps")


# ---------------------------------------------------------------------------
# row stack floorplan
# ---------------------------------------------------------------------------

# clearances (nm)
POLY_END      = 180
TIE_TO_BACK   = 600
TRACK_TO_TIE  = 720
BACK_TO_TRACK = 600
BACK_TO_WELL  = 1000
WELL_MARGIN   = 1000
RING_CLEAR    = 680
CAP_TO_RING   = 1000
CAP_GAP       = 2000
CAP_SIDE_MIN  = 3000


class Row:
    """Slots side by side with one orientation; y is the Activ edge on the channel side."""

    def __init__(self, kind, slots):
        self.kind = kind
        self.slots = slots
        self.finger = max(slot.mos.finger for slot in slots)
        self.facing = None
        self.y = None

    @property
    def nets(self):
        nets = []
        for slot in self.slots:
            for role in ("source", "gate", "drain"):
                net = slot.net(role)
                if net not in nets:
                    nets.append(net)
        return nets


def row_length(slots):
    return sum(slot.width for slot in slots) + sum(slot.gap for slot in slots[1:])


# ---------------------------------------------------------------------------
# plans and row filling
# ---------------------------------------------------------------------------

def kind_devices(circuit, kind):
    return {device.name: device for device in circuit.devices if MODELS[device.model] == kind}


def plan_groups(circuit, plan, kind):
    """The plan's groups of one device type as Device lists, netlist devices beyond the plan appended."""
    devices = kind_devices(circuit, kind)
    if not devices:
        raise LayoutError(f"{circuit.name}: no {kind} device to place")
    groups = [list(item) if isinstance(item, (tuple, list)) else [item] for item in plan]
    named = [name for group in groups for name in group]
    missing = [name for name in named if name not in devices]
    if missing:
        raise LayoutError(f"{circuit.name}: the plan places {', '.join(missing)}, which the netlist lacks")
    groups += [[name] for name in devices if name not in named]
    return [[devices[name] for name in group] for group in groups]


def body_net(circuit, kind):
    bodies = {device.body for device in kind_devices(circuit, kind).values()}
    if len(bodies) != 1:
        raise LayoutError(f"{circuit.name}: {kind} bodies on {sorted(bodies)}; one well net per row is drawn")
    return bodies.pop()


def fill_rows(canvas, groups, limit):
    """Fill rows in plan order to about equal length, splitting a long device at its fingers.

    A group of more than one device is never split or folded apart. Returns
    the rows as lists of slots.
    """
    whole = {device.name: Mos(canvas, device) for group in groups for device in group}
    total = sum(mos.width + DEVICE_GAP for mos in whole.values())
    count = max(1, math.ceil(total / limit))
    target = total / count
    rows, current, used = [], [], 0

    for group in groups:
        if len(group) > 1 or group[0].ng == 1:
            length = sum(whole[device.name].width + DEVICE_GAP for device in group)
            if current and used + length / 2 > target and len(rows) < count - 1:
                rows.append(current)
                current, used = [], 0
            current += [Slot(whole[device.name]) for device in group]
            used += length
            continue

        device = group[0]
        per_finger = (whole[device.name].width + DEVICE_GAP) / device.ng
        left, parts = device.ng, 0
        while left:
            if len(rows) == count - 1:
                take = left
            else:
                take = min(left, max(0, round((target - used) / per_finger)))
                if take == 0 and current:
                    rows.append(current)
                    current, used = [], 0
                    continue
                take = max(take, 1)
            if take == device.ng:
                piece = whole[device.name]
            else:
                parts += 1
                part = replace(device, name=f"{device.name}_{parts}", w=device.w * take / device.ng, ng=take)
                piece = Mos(canvas, part)
            current.append(Slot(piece))
            used += per_finger * take
            left -= take
            if left:
                rows.append(current)
                current, used = [], 0
        if parts:
            canvas.layout.delete_cell(whole[device.name].cell.cell_index())
    if current:
        rows.append(current)
    return rows


class RowStack:
    """NMOS rows below, PMOS rows above, in pairs that face a shared channel.

    rows holds the slots of each row, bottom row first, for "nmos" and
    "pmos". Every device terminal is brought into its channel on its own
    Metal2 stub and ends on the Metal3 track of its net, in a band of tracks
    that serves that row alone. A net that meets more than one band, tie or
    capacitor plate gets a Metal4 spine to the right of the rows, and the
    capacitors stand in a column right of the spines. guard is "ring" (closed
    ptap ring around everything, capacitors included, and an ntap ring around
    the n-well) or "bar" (tie bars only, capacitors outside them). align puts
    the rows flush "left" or flush "right", against the spines. Each track of
    a net in spaced keeps an empty track pitch to its neighbours in the band.
    """

    def __init__(self, canvas, circuit, rows, guard, align="left", spaced=()):
        if guard not in ("ring", "bar"):
            raise LayoutError(f"unknown guard style {guard!r}")
        if align not in ("left", "right"):
            raise LayoutError(f"unknown row alignment {align!r}")
        self.canvas = canvas
        self.circuit = circuit
        self.guard = guard
        self.align = align
        self.spaced = set(spaced)
        self.rows = {kind: [Row(kind, slots) for slots in rows[kind] if slots] for kind in ("nmos", "pmos")}
        self.ties = {"ptap": body_net(circuit, "nmos"), "ntap": body_net(circuit, "pmos")}
        self.summary = {}
        self._ys, self._track_span, self._spine_span = {}, {}, {}

    # -----------------------------------------------------------------------
    # rows
    # -----------------------------------------------------------------------

    @staticmethod
    def _pairs(rows):
        """(kind, lower row facing up, upper row facing down); an odd PMOS row goes first, an odd NMOS row last."""
        pairs = []
        nmos, pmos = rows["nmos"], rows["pmos"]
        for index in range(0, len(nmos), 2):
            pairs.append(("nmos", nmos[index], nmos[index + 1] if index + 1 < len(nmos) else None))
        if len(pmos) % 2:
            pairs.append(("pmos", None, pmos[0]))
            pmos = pmos[1:]
        for index in range(0, len(pmos), 2):
            pairs.append(("pmos", pmos[index], pmos[index + 1]))
        for _, lower, upper in pairs:
            if lower is not None:
                lower.facing = "up"
            if upper is not None:
                upper.facing = "down"
        return pairs

    def _stack(self, pairs):
        """Row lines, track heights and tie centres from the bottom up."""
        ring = self.guard == "ring"
        half = TAP_ACTIV // 2
        ties = {"ptap": [0], "ntap": []}
        bands = []
        well_bottom = None
        y, last, previous = half, "tie", None
        spaced_before = False

        def tie(kind, gap):
            nonlocal y, last
            centre = y + gap + half
            ties[kind].append(centre)
            y, last = centre + half, "tie"
            return centre

        for kind, lower, upper in pairs:
            entering = kind == "pmos" and previous != "pmos"
            if previous == kind:
                tie("ptap" if kind == "nmos" else "ntap", TIE_TO_BACK)
            if entering and lower is not None:
                centre = tie("ntap", TRACK_TO_TIE if last == "track" else BACK_TO_WELL)
                well_bottom = centre - half - WELL_OVER_TAP

            if lower is not None:
                lower.y = y + TIE_TO_BACK + POLY_END + lower.finger
                y, last = lower.y, "front"
            for row in (lower, upper):
                if row is None:
                    continue
                tracks = {}
                for net in row.nets:
                    y += {"front": CHANNEL_GAP, "track": TRACK_PITCH, "back": BACK_TO_TRACK}[last]
                    if last == "track" and (net in self.spaced or spaced_before):
                        y += TRACK_PITCH
                    tracks[net] = y
                    last, spaced_before = "track", net in self.spaced
                bands.append((row, tracks))
            if upper is not None:
                if entering and lower is None and ring:
                    centre = tie("ntap", TRACK_TO_TIE)
                    well_bottom = centre - half - WELL_OVER_TAP
                upper.y = y + CHANNEL_GAP
                if entering and lower is None and not ring:
                    well_bottom = upper.y - 600
                y, last = upper.y + upper.finger + POLY_END, "back"
            previous = kind

        top = tie("ntap", TIE_TO_BACK)
        return ties, bands, well_bottom, top + half + WELL_OVER_TAP

    # -----------------------------------------------------------------------
    # nets
    # -----------------------------------------------------------------------

    def _landings(self, ties):
        """Where a spine of each tie net lands: one ring edge, or every bar."""
        if self.guard == "ring":
            return {"ptap": ties["ptap"][:1], "ntap": ties["ntap"][:1]}
        return ties

    def _spine_nets(self, bands, landings):
        points = {}
        for _, tracks in bands:
            for net in tracks:
                points[net] = points.get(net, 0) + 1
        for kind, net in self.ties.items():
            points[net] = points.get(net, 0) + len(landings[kind])
        tops = [capacitor.top for capacitor in self.circuit.capacitors]
        bottoms = [capacitor.bottom for capacitor in self.circuit.capacitors]
        for net in tops + bottoms:
            points[net] = points.get(net, 0) + 1
        for port in self.circuit.ports:
            if port not in points:
                raise LayoutError(f"{self.circuit.name}: port {port} meets no device, tie or capacitor")
        order = [net for net in points if net not in tops + bottoms]
        order += [net for net in bottoms if net not in order] + [net for net in tops if net not in order]
        return [net for net in order if points[net] > 1 or net in tops + bottoms]

    # -----------------------------------------------------------------------
    # build
    # -----------------------------------------------------------------------

    def build(self):
        canvas, ring, half = self.canvas, self.guard == "ring", TAP_ACTIV // 2
        rows = self.rows
        pairs = self._pairs(rows)
        ties, bands, well_bottom, well_top = self._stack(pairs)
        landings = self._landings(ties)

        # x placement
        origin = {}
        devices_right = max(row_length(row.slots) for row in rows["nmos"] + rows["pmos"])
        for row in rows["nmos"] + rows["pmos"]:
            x = 0 if self.align == "left" else (devices_right - row_length(row.slots)) // GRID * GRID
            for index, slot in enumerate(row.slots):
                x += slot.gap if index else 0
                origin[id(slot)] = x
                x += slot.width
        spines = self._spine_nets(bands, landings)
        spine_x = {net: devices_right + DEVICE_GAP + index * SPINE_PITCH for index, net in enumerate(spines)}
        last_spine = max(spine_x.values(), default=devices_right)

        # devices and stubs
        touched = {}
        for row, tracks in bands:
            for slot in row.slots:
                for net, x, y_via in place(canvas, slot, origin[id(slot)], row.y, row.facing):
                    stub(canvas, x, y_via, tracks[net])
                    touched.setdefault((id(row), net), []).append(x)

        # tracks
        for row, tracks in bands:
            for net, y in tracks.items():
                ends = list(touched[(id(row), net)])
                if net in spine_x:
                    ends.append(spine_x[net])
                    via(canvas, "Via3", spine_x[net], y)
                    self._reach(net, y)
                left, right = horizontal(canvas, "Metal3", min(ends), max(ends), y, TRACK_WIDTH)
                self._track_span.setdefault(net, (left, right, y))

        # ties, wells and capacitors
        mims = [Mim(canvas, capacitor) for capacitor in self.circuit.capacitors]
        column_width, column_height = self._column(mims)
        if ring:
            # ring centre lines 0.5 um clear of the device footprints and of the spine pads
            ntap_left = FOOT_LEFT - RING_CLEAR
            ntap_right = max(devices_right + RING_CLEAR, last_spine + 800)
            tap_ring(canvas, "ntap", ntap_left, ties["ntap"][0], ntap_right, ties["ntap"][-1])
            for y in ties["ntap"][1:-1]:
                tap_bar(canvas, "ntap", ntap_left, ntap_right, y, inset=500)
            well = db.Box(ntap_left - half - WELL_OVER_TAP, ties["ntap"][0] - half - WELL_OVER_TAP,
                          ntap_right + half + WELL_OVER_TAP, well_top)

            # capacitor column right of the n-well, inside a ptap ring grown around it
            margin = WELL_MARGIN + half
            right, top = well.right + margin, well.top + margin
            column_left = well.right + WELL_MARGIN
            if mims:
                right = column_left + column_width + CAP_TO_RING + half
                top = max(top, column_height + 2 * (CAP_TO_RING + half))
            ptap = (well.left - margin, 0, right, snap(top))
            tap_ring(canvas, "ptap", *ptap)
            for y in ties["ptap"][1:]:
                tap_bar(canvas, "ptap", ptap[0], ptap[2], y, inset=500)
            guard_box = db.Box(*ptap)
        else:
            x0, x1 = FOOT_LEFT - 400, max(devices_right, last_spine + SPINE_WIDTH // 2) + 600
            for kind in ("ptap", "ntap"):
                for y in ties[kind]:
                    tap_bar(canvas, kind, x0, x1, y)
            well = db.Box(x0 - WELL_OVER_TAP, well_bottom, x1 + WELL_OVER_TAP, well_top)
            guard_box = db.Box(x0, 0, x1, ties["ntap"][-1])
            column_left = guard_box.right + half + CAP_TO_RING
        canvas.rect("NWell", well.left, well.bottom, well.right, well.top)
        for kind, net in self.ties.items():
            if net in spine_x:
                for y in landings[kind]:
                    via_stack(canvas, spine_x[net], y, "Metal1", "Metal4")
                    self._reach(net, y)
        column_bottom = snap((guard_box.bottom + guard_box.top - column_height) / 2)
        self._capacitors(mims, column_left, column_bottom, spine_x)

        # spines
        for net, x in spine_x.items():
            low, high = vertical(canvas, "Metal4", x, min(self._ys[net]), max(self._ys[net]), SPINE_WIDTH)
            self._spine_span[net] = (x, low, high)

        self._labels(landings, guard_box)
        bbox = canvas.top.bbox()
        self.summary = {
            "devices": sum(len(row.slots) for row in rows["nmos"] + rows["pmos"]),
            "rows": len(rows["nmos"]) + len(rows["pmos"]),
            "capacitors": len(self.circuit.capacitors),
            "tracks": sum(len(tracks) for _, tracks in bands),
            "spines": len(spine_x),
            "width_um": bbox.width() / 1000.0,
            "height_um": bbox.height() / 1000.0,
            "area_um2": bbox.width() * bbox.height() / 1e6,
        }
        return self.summary

    def _reach(self, net, y):
        self._ys.setdefault(net, []).append(y)

    # -----------------------------------------------------------------------
    # capacitors
    # -----------------------------------------------------------------------

    @staticmethod
    def _column(mims):
        """Width and height of the capacitors stacked one above the other, plates included."""
        if not mims:
            return 0, 0
        boxes = [mim.cell.bbox() for mim in mims]
        width = max(box.width() for box in boxes)
        height = sum(box.height() for box in boxes) + CAP_GAP * (len(boxes) - 1)
        return width, height

    def _capacitors(self, mims, left, bottom, spine_x):
        """Stack mims upwards from (left, bottom), the lower left corner of the first bottom plate."""
        canvas = self.canvas
        y = bottom
        for mim in mims:
            box = mim.cell.bbox()
            origin_x, origin_y = left - box.left, y - box.bottom
            canvas.top.insert(db.CellInstArray(mim.cell.cell_index(), db.Trans(origin_x, origin_y)))
            mim_left = origin_x + mim.mim.left
            centre = snap(origin_y + mim.mim.center().y)
            top_net, bottom_net = mim.capacitor.top, mim.capacitor.bottom

            # top plate: Via4 and TopVia1 on a Metal5 pad at the spine, TopMetal1 strap
            top_x = spine_x[top_net]
            via(canvas, "Via4", top_x, centre)
            canvas.square("Metal5", top_x, centre, 800)
            canvas.square("TopVia1", top_x, centre, TOP_VIA)
            reach = min(1000, mim.mim.width() // 2)
            canvas.rect("TopMetal1", top_x - TOP_VIA // 2 - 420, centre - TOP_METAL_MIN // 2,
                        mim_left + reach, centre + TOP_METAL_MIN // 2)
            self._reach(top_net, centre)

            # bottom plate: Metal5 strap onto the plate edge, 1.6 um below the top-plate pad
            bottom_x, bottom_y = spine_x[bottom_net], centre - 1600
            via(canvas, "Via4", bottom_x, bottom_y)
            canvas.rect("Metal5", bottom_x - 300, bottom_y - 300, left + 300, bottom_y + 300)
            self._reach(bottom_net, bottom_y)

            y += box.height() + CAP_GAP

    # -----------------------------------------------------------------------
    # port labels
    # -----------------------------------------------------------------------

    def _labels(self, landings, guard_box):
        canvas = self.canvas
        for port in self.circuit.ports:
            if port in self._spine_span:
                x, low, high = self._spine_span[port]
                canvas.label("Metal4", port, x, snap((low + high) / 2))
            elif port in self._track_span:
                left, right, y = self._track_span[port]
                canvas.label("Metal3", port, snap((left + right) / 2), y)
            else:
                kind = "ptap" if self.ties["ptap"] == port else "ntap"
                canvas.label("Metal1", port, snap((guard_box.left + guard_box.right) / 2), landings[kind][0])
