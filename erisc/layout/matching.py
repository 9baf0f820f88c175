# ---------------------------------------------------------------------------
# matching.py  common-centroid pairs and mirror arrays with dummies
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

from erisc.layout.primitives import LayoutError, Mos, Slot

DUMMY = "D"


# ---------------------------------------------------------------------------
# finger orders
# ---------------------------------------------------------------------------

# Entries are (name, flip). In a pair the names are A and B, and the second
# half of each ABBA unit is flipped, so every device has as many fingers
# with its drain on the left as on the right.

def abba_unit():
    return [("A", False), ("B", False), ("B", True), ("A", True)]


def pair_plan(count, per_row):
    """Rows of a common-centroid pair of count fingers a side, each row whole ABBA units between two dummies.

    At most per_row units go into a row. An odd count leaves one AB, which is
    placed in the middle of the row with the fewest units, the middle row
    first, so the centroids of A and B differ by 1/count of a pitch.
    """
    if count < 1 or per_row < 1:
        raise LayoutError(f"a common-centroid pair needs fingers and room, got {count} fingers and {per_row} units a row")
    units, odd = count // 2, count % 2
    rows = max(1, math.ceil((units + odd / 2) / per_row))
    sizes = [units // rows + (1 if index < units % rows else 0) for index in range(rows)]
    middle = rows // 2
    pair_row = min(range(rows), key=lambda index: (sizes[index], abs(index - middle))) if odd else None

    plan = []
    for index, size in enumerate(sizes):
        left = [entry for _ in range(size // 2) for entry in abba_unit()]
        right = [entry for _ in range(size - size // 2) for entry in abba_unit()]
        centre = [("A", False), ("B", False)] if index == pair_row else []
        plan.append([(DUMMY, False)] + left + centre + right + [(DUMMY, False)])
    return plan


def mirror_plan(diode, mirrors, per_row):
    """Rows of a current-mirror array, dummies at both ends of each row.

    diode and each of mirrors are (name, fingers); mirrors go from the inside
    out. The diode's fingers stand in the middle of the sequence and every
    mirror's fingers are split evenly on either side, so the centroids
    nearly coincide. The sequence is cut into rows of about equal length,
    and a cut that would leave the diode at a row end moves one finger
    outwards. Fingers flip in turn, so neighbours face drain to drain and
    source to source.
    """
    name, count = diode
    left, right = [], []
    for mirror, fingers in mirrors:
        left = [mirror] * (fingers // 2) + left
        right = right + [mirror] * (fingers - fingers // 2)
    sequence = left + [name] * count + right
    start, stop = len(left), len(left) + count

    rows = max(1, math.ceil(len(sequence) / max(1, per_row)))
    cuts = [round(index * len(sequence) / rows) for index in range(1, rows)]
    for index, cut in enumerate(cuts):
        if cut == start and start > 0:
            cuts[index] = cut - 1
        elif cut == stop and stop < len(sequence):
            cuts[index] = cut + 1
    bounds = [0] + cuts + [len(sequence)]

    plan = []
    for first, last in zip(bounds, bounds[1:]):
        fingers = [(finger, position % 2 == 1) for position, finger in enumerate(sequence[first:last])]
        plan.append([(DUMMY, False)] + fingers + [(DUMMY, False)])
    return [row for row in plan if len(row) > 2]


# ---------------------------------------------------------------------------
# single fingers and dummies
# ---------------------------------------------------------------------------

class Fingers:
    """One single-finger cell per device, and one per dummy, each placed as often as needed.

    A dummy copies the finger of the device it flanks, with every terminal
    and the body on the rail of its type, so LVS drops it as shorted.
    """

    def __init__(self, canvas, rail):
        self.canvas = canvas
        self.rail = rail
        self.cells = {}
        self.dummies = 0

    def finger(self, device):
        if device.name not in self.cells:
            single = replace(device, w=device.w / device.ng, ng=1)
            self.cells[device.name] = Mos(self.canvas, single, centre_gate=True)
        return self.cells[device.name]

    def dummy(self, device):
        name = f"{device.name}_dummy"
        if name not in self.cells:
            rail = self.rail
            single = replace(device, name=name, drain=rail, gate=rail, source=rail, body=rail,
                             w=device.w / device.ng, ng=1)
            self.cells[name] = Mos(self.canvas, single, centre_gate=True)
        return self.cells[name]

    def pitch(self, device):
        mos = self.finger(device)
        return mos.width + mos.gap

    def slots(self, plan, devices):
        """Slots of planned rows; devices maps each plan name to its Device, and a dummy takes its neighbour's finger."""
        rows = []
        for entries in plan:
            row = []
            for index, (name, flip) in enumerate(entries):
                if name == DUMMY:
                    neighbour = entries[1] if index == 0 else entries[-2]
                    row.append(Slot(self.dummy(devices[neighbour[0]])))
                    self.dummies += 1
                else:
                    row.append(Slot(self.finger(devices[name]), flip))
            rows.append(row)
        return rows


# ---------------------------------------------------------------------------
# structures
# ---------------------------------------------------------------------------

def pair_rows(fingers, a, b, limit):
    """A common-centroid pair of equal devices a and b, in rows of at most limit nm where room allows."""
    if (a.w, a.l, a.ng) != (b.w, b.l, b.ng):
        raise LayoutError(f"{a.name} and {b.name} differ in w, l or ng; a common-centroid pair needs equal devices")
    pitch, gap = fingers.pitch(a), fingers.finger(a).gap
    per_row = max(1, int((limit + gap - 2 * pitch) // (4 * pitch)))
    return fingers.slots(pair_plan(a.ng, per_row), {"A": a, "B": b})


def mirror_rows(fingers, diode, mirrors, limit):
    """A current-mirror array of diode and mirrors (inside out), in rows of about limit nm."""
    devices = {device.name: device for device in [diode] + mirrors}
    pitch = max(fingers.pitch(device) for device in devices.values())
    gap = min(fingers.finger(device).gap for device in devices.values())
    per_row = max(1, int((limit + gap) // pitch) - 2)
    plan = mirror_plan((diode.name, diode.ng), [(device.name, device.ng) for device in mirrors], per_row)
    return fingers.slots(plan, devices)
