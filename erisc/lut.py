# ---------------------------------------------------------------------------
# lut.py  gm/ID tables of the low-voltage MOSFETs
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# Every op-amp device is drawn from fingers of this width, so a table holds
# one finger and a device of k fingers carries k times its currents.
FINGER_W_UM = 1.0

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

DECK = "lut.sp"
LOG = "lut.log"
TIMEOUT_S = 1800

# ---------------------------------------------------------------------------
# grid
# ---------------------------------------------------------------------------

# Lengths run down from LENGTH_MAX_UM by a ratio of sqrt(2), on the 10 nm
# grid and no shorter than the kit's least length.
LENGTH_POINTS = 13
LENGTH_MAX_UM = 8.0
LENGTH_MIN_UM = 0.13

VGS_POINTS = 121            # 0 to vdd
VDS_POINTS = 24             # VDS_MIN to vdd
VDS_MIN    = 0.05
VSB        = (0.0, 0.15, 0.3, 0.45)

# Axis order of every stored array.
AXES = ("l_um", "vsb", "vds", "vgs")

# ---------------------------------------------------------------------------
# quantities
# ---------------------------------------------------------------------------

# Each table quantity is read from the PSP103 operating-point outputs of the
# instance (@n.x<k>.n<model>[name]), which the OSDI model updates at every DC
# point. The capacitances of PSP's outputs are intrinsic, so the overlap and
# fringe terms and the drain junction are added here, which gives the
# capacitance an AC source would see at the gate or the drain with every
# other terminal held. sid is the white channel noise and sfl the flicker
# noise at 1 Hz, both PSP's own densities of the drain current.
#
# quantity  unit       PSP outputs summed
MEASURED = {
    "id":   ("A",      ("ids",)),
    "gm":   ("S",      ("gm",)),
    "gds":  ("S",      ("gds",)),
    "gmb":  ("S",      ("gmb",)),
    "cgg":  ("F",      ("cgg", "cgsol", "cgdol")),
    "cdd":  ("F",      ("cdd", "cgdol", "cjd")),
    "sid":  ("A^2/Hz", ("sid",)),
    "sfl":  ("A^2/Hz", ("sfl",)),
}

DERIVED = {
    "id_w":   "A/um",
    "gm_id":  "1/V",
    "gm_gds": "1",
    "ft_hz":  "Hz",
    "cgg_w":  "F/um",
    "cdd_w":  "F/um",
}

AXIS_UNITS = {"l_um": "um", "vsb": "V", "vds": "V", "vgs": "V"}

# PSP reports a PMOS in NMOS terms (vgs is VSG, ids flows source to drain),
# so its outputs are already the magnitudes the table stores. The bias
# columns of the first instance are read back to confirm the sweep order.
BIAS_OUTPUTS = ("vgs", "vds", "vsb")
BIAS_TOLERANCE_V = 1e-6

LENGTH_TOLERANCE_UM = 1e-6
DERIVED_RTOL = 1e-9
RANGE_SLACK_V = 1e-9


class LutError(Exception):
    """A table that can't be built or read."""


def lengths_um(points=LENGTH_POINTS):
    values = {max(LENGTH_MIN_UM, round(LENGTH_MAX_UM / 2 ** (k / 2), 2)) for k in range(points)}
    return tuple(sorted(values))


@dataclass(frozen=True)
class Grid:
    lengths: tuple = lengths_um()
    vgs_points: int = VGS_POINTS
    vds_points: int = VDS_POINTS
    vsb: tuple = VSB

    def axes(self, vdd):
        return {
            "l_um": np.array(self.lengths, dtype=float),
            "vsb":  np.array(self.vsb, dtype=float),
            "vds":  np.round(np.linspace(VDS_MIN, vdd, self.vds_points), 9),
            "vgs":  np.round(np.linspace(0.0, vdd, self.vgs_points), 9),
        }


# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------

def corners(limits):
    """Every [[corner]] of a limits file as dicts of name, process, vdd and temp."""
    path = Path(limits)
    if not path.is_file():
        raise LutError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LutError(f"{path}: {error}") from None

    if data.get("kit") != KIT:
        raise LutError(f"{path}: kit {data.get('kit')!r}, tables are built for {KIT} only")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise LutError(f"{path}: no [[corner]]")

    found = []
    for index, entry in enumerate(entries, 1):
        where = f"{path}: corner {index}"
        if not isinstance(entry, dict):
            raise LutError(f"{where}: not a table")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise LutError(f"{where}: no {key}")
        name, process = entry["name"], entry["process"]
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise LutError(f"{where}: name {name!r} is not a plain word")
        if process not in PROCESSES:
            raise LutError(f"{where} ({name}): unknown process {process!r} (known: {', '.join(PROCESSES)})")
        vdd, temp = entry["vdd"], entry["temp"]
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LutError(f"{where} ({name}): {key} {value!r} is not a number")
        if not VDS_MIN < vdd <= 2.0:
            raise LutError(f"{where} ({name}): vdd {vdd!r} V is outside ({VDS_MIN}, 2.0]")
        if any(corner["name"] == name for corner in found):
            raise LutError(f"{where}: corner {name} given twice")
        found.append({"name": name, "process": process, "vdd": float(vdd), "temp": float(temp)})
    return found


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def kit_ngspice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LutError("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise LutError(f"{folder}: no models/cornerMOSlv.lib")
    return folder


def spiceinit(kit):
    lines = ["set ng_nomodcheck", "set num_threads=1", "set numdgt=12", "set norefvalue"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def _vector(index, model, output):
    return f"@n.x{index}.n{model}[{output}]"


def _vectors(grid, model):
    outputs = sorted({output for _, names in MEASURED.values() for output in names})
    vectors = [_vector(index, model, output) for index in range(len(grid.lengths)) for output in outputs]
    vectors += [_vector(0, model, output) for output in BIAS_OUTPUTS]
    return vectors


def _sweep_file(index):
    return f"sweep_vsb{index}.txt"


def deck(corner, device, grid, kit):
    """Deck of one corner and device type: every length on shared terminals, one DC sweep per VSB."""
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    vdd = corner["vdd"]
    vgs_step = vdd / (grid.vgs_points - 1)
    vds_step = (vdd - VDS_MIN) / (grid.vds_points - 1)
    vectors = " ".join(_vectors(grid, model))

    lines = [
        f"* lut sweep of {model} at {corner['name']}, {vdd:g} V, {corner['temp']:g} C",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} {PROCESSES[corner['process']]}",
        f".temp {corner['temp']:g}",
        "",
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
    ]
    for index, length in enumerate(grid.lengths):
        lines.append(f"X{index} d g 0 b {model} w={FINGER_W_UM:g}u l={length:g}u ng=1")

    # Both sweeps are nested in one dc, VGS inside. The stop values take half
    # a step of slack so that rounding of the step cannot drop the last point.
    dc = (f"dc Vg 0 {sign * (vdd + vgs_step / 2):.12g} {sign * vgs_step:.12g} "
          f"Vd {sign * VDS_MIN:.12g} {sign * (vdd + vds_step / 2):.12g} {sign * vds_step:.12g}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for index, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc = {-sign * vsb:.12g}", dc, f"wrdata {_sweep_file(index)} {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise LutError("ngspice is not on the PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise LutError("ngspice --version printed no version line")


def run_folder(out, corner, device):
    return Path(out) / corner["name"] / f"run_{device}"


def sweep(corner, device, grid, folder, kit=None):
    """Write the deck into its own folder and run ngspice on one thread; return the log."""
    if device not in DEVICES:
        raise LutError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    kit = kit or kit_ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(grid.vsb)):
        (folder / _sweep_file(index)).unlink(missing_ok=True)
    (folder / DECK).write_text(deck(corner, device, grid, kit))
    (folder / ".spiceinit").write_text(spiceinit(kit))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LutError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LutError(f"{folder / DECK}: ngspice still running after {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        raise LutError(f"{folder / DECK}: ngspice exited with {result.returncode}, see {folder / LOG}")
    errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b|\baborted\b", line, re.I)]
    if errors:
        raise LutError(f"{folder / DECK}: ngspice reported '{errors[0]}'")
    return log


def read_sweep(corner, device, grid, folder):
    """The wrdata files of one run as arrays of AXES order, one per table quantity."""
    model = DEVICES[device]
    axes = grid.axes(corner["vdd"])
    vectors = _vectors(grid, model)
    rows = grid.vgs_points * grid.vds_points
    shape = (len(grid.lengths), len(grid.vsb), grid.vds_points, grid.vgs_points)
    raw = {}

    for index, vsb in enumerate(grid.vsb):
        path = Path(folder) / _sweep_file(index)
        if not path.is_file():
            raise LutError(f"{path}: ngspice wrote no sweep")
        lines = path.read_text().splitlines()
        header = lines[0].split() if lines else []
        if header[1:] != vectors:
            raise LutError(f"{path}: columns are not those of the deck")
        try:
            data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        except ValueError:
            raise LutError(f"{path}: a row is not numeric") from None
        if data.shape != (rows, len(vectors) + 1):
            raise LutError(f"{path}: {data.shape[0]} rows of {data.shape[1] if data.ndim == 2 else 0} columns, "
                           f"expected {rows} of {len(vectors) + 1}")
        columns = dict(zip(vectors, data[:, 1:].T))

        # Rows run over VGS first, then VDS.
        expected = {
            "vgs": np.tile(axes["vgs"], grid.vds_points),
            "vds": np.repeat(axes["vds"], grid.vgs_points),
            "vsb": np.full(rows, vsb),
        }
        for output in BIAS_OUTPUTS:
            error = np.max(np.abs(columns[_vector(0, model, output)] - expected[output]))
            if not error <= BIAS_TOLERANCE_V:
                raise LutError(f"{path}: {output} read back {error:.3g} V off the grid")

        for length_index in range(len(grid.lengths)):
            for output in {name for _, names in MEASURED.values() for name in names}:
                block = columns[_vector(length_index, model, output)].reshape(grid.vds_points, grid.vgs_points)
                raw.setdefault(output, np.empty(shape))[length_index, index] = block

    arrays = dict(axes)
    for name, (_, outputs) in MEASURED.items():
        arrays[name] = sum(raw[output] for output in outputs)
    arrays.update(derived(arrays))
    return arrays


def derived(arrays):
    return {
        "id_w":   arrays["id"] / FINGER_W_UM,
        "gm_id":  arrays["gm"] / arrays["id"],
        "gm_gds": arrays["gm"] / arrays["gds"],
        "ft_hz":  arrays["gm"] / (2 * math.pi * arrays["cgg"]),
        "cgg_w":  arrays["cgg"] / FINGER_W_UM,
        "cdd_w":  arrays["cdd"] / FINGER_W_UM,
    }


# ---------------------------------------------------------------------------
# storage
# ---------------------------------------------------------------------------

def header(corner, device, grid, version, command):
    axes = grid.axes(corner["vdd"])
    return {
        "model":       DEVICES[device],
        "device":      device,
        "corner":      corner["name"],
        "process":     corner["process"],
        "section":     PROCESSES[corner["process"]],
        "vdd":         corner["vdd"],
        "temp":        corner["temp"],
        "finger_w_um": FINGER_W_UM,
        "ng":          1,
        "axes":        {name: axes[name].tolist() for name in AXES},
        "axis_order":  list(AXES),
        "units":       {**AXIS_UNITS, **{name: unit for name, (unit, _) in MEASURED.items()}, **DERIVED},
        "ngspice":     version,
        "command":     command,
    }


def write(folder, head, arrays):
    """Check a table as load does, then write <corner>/<device>.npz and .json."""
    check(head, arrays, f"{head['corner']}/{head['device']}")
    target = Path(folder) / head["corner"]
    target.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(target / f"{head['device']}.npz", **arrays)

    # One line for each axis keeps the header readable.
    text = json.dumps(head, indent=1)
    text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text)
    (target / f"{head['device']}.json").write_text(text + "\n")
    return [target / f"{head['device']}.npz", target / f"{head['device']}.json"]


def build(limits, out, jobs=4, grid=None, command=""):
    """Sweep every corner of a limits file for both device types; return the written paths."""
    if jobs < 1:
        raise LutError(f"jobs {jobs} is not a positive count")
    grid = grid or Grid()
    runs = [(corner, device) for corner in corners(limits) for device in DEVICES]
    kit = kit_ngspice()
    version = ngspice_version()

    def one(run):
        corner, device = run
        folder = run_folder(out, corner, device)
        sweep(corner, device, grid, folder, kit)
        arrays = read_sweep(corner, device, grid, folder)
        paths = write(out, header(corner, device, grid, version, command), arrays)

        # The sweep records are 34 MB a run and the table holds all of them.
        for index in range(len(grid.vsb)):
            (folder / _sweep_file(index)).unlink()
        return paths

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = [pool.submit(one, run) for run in runs]
    return [path for result in results for path in result.result()]


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

HEADER_KEYS = ("model", "device", "corner", "process", "vdd", "temp", "finger_w_um", "axes", "units",
               "ngspice", "command")


def check(head, arrays, where):
    for key in HEADER_KEYS:
        if key not in head:
            raise LutError(f"{where}: header has no {key}")
    if head["device"] not in DEVICES or head["model"] != DEVICES[head["device"]]:
        raise LutError(f"{where}: device {head['device']!r} with model {head['model']!r}")
    for key in ("vdd", "temp", "finger_w_um"):
        value = head[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LutError(f"{where}: header {key} {value!r} is not a number")

    for name in AXES:
        if name not in arrays:
            raise LutError(f"{where}: no axis {name}")
        axis = np.asarray(arrays[name])
        if axis.ndim != 1 or axis.size < 1:
            raise LutError(f"{where}: axis {name} is not a list of values")
        if not np.all(np.isfinite(axis)):
            raise LutError(f"{where}: axis {name} holds NaN or inf")
        if np.any(np.diff(axis) <= 0):
            raise LutError(f"{where}: axis {name} is not increasing")
        stated = head["axes"].get(name) if isinstance(head["axes"], dict) else None
        if stated is None or len(stated) != axis.size or not np.allclose(stated, axis, rtol=0, atol=1e-12):
            raise LutError(f"{where}: axis {name} differs from the header")
    shape = tuple(np.asarray(arrays[name]).size for name in AXES)
    if shape[3] < 2 or shape[2] < 2:
        raise LutError(f"{where}: VGS and VDS need two points at least")
    if abs(arrays["vgs"][-1] - head["vdd"]) > RANGE_SLACK_V or abs(arrays["vds"][-1] - head["vdd"]) > RANGE_SLACK_V:
        raise LutError(f"{where}: VGS and VDS axes do not end at vdd {head['vdd']:g} V")

    for name in (*MEASURED, *DERIVED):
        if name not in arrays:
            raise LutError(f"{where}: no quantity {name}")
        if np.shape(arrays[name]) != shape:
            raise LutError(f"{where}: {name} has shape {np.shape(arrays[name])}, the axes give {shape}")

    _finite(arrays, MEASURED, where)
    for name in ("id", "gds", "cgg"):
        value = np.asarray(arrays[name])
        if np.any(value <= 0):
            raise LutError(f"{where}: {name} is not positive at {_place(arrays, np.argwhere(value <= 0)[0])}")

    # Solving VGS for a current needs id rising over the whole VGS axis, from
    # deep subthreshold at VGS = 0 up to strong inversion at vdd.
    steps = np.diff(np.asarray(arrays["id"]), axis=3)
    if np.any(steps <= 0):
        place = np.argwhere(steps <= 0)[0]
        raise LutError(f"{where}: id does not rise along VGS after {_place(arrays, place)}")

    _finite(arrays, DERIVED, where)
    computed = derived({name: np.asarray(arrays[name]) for name in MEASURED})
    for name, value in computed.items():
        if not np.allclose(np.asarray(arrays[name]), value, rtol=DERIVED_RTOL, atol=0):
            raise LutError(f"{where}: {name} does not follow from the measured quantities")


def _finite(arrays, names, where):
    for name in names:
        bad = ~np.isfinite(np.asarray(arrays[name]))
        if bad.any():
            raise LutError(f"{where}: {name} is NaN or infinite at {_place(arrays, np.argwhere(bad)[0])}")


def _place(arrays, index):
    l_index, vsb_index, vds_index, vgs_index = (int(value) for value in index)
    return (f"L {arrays['l_um'][l_index]:g} um, VSB {arrays['vsb'][vsb_index]:g} V, "
            f"VDS {arrays['vds'][vds_index]:.4g} V, VGS {arrays['vgs'][vgs_index]:.4g} V")


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def load(folder, corner, device):
    """The table of one corner and device type from build/lut; LutError on any fault."""
    if device not in DEVICES:
        raise LutError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    base = Path(folder) / str(corner)
    where = f"{base / device}"
    for suffix in (".json", ".npz"):
        if not (base / f"{device}{suffix}").is_file():
            raise LutError(f"{where}{suffix}: no such table")
    try:
        head = json.loads((base / f"{device}.json").read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LutError(f"{where}.json: {error}") from None
    if not isinstance(head, dict):
        raise LutError(f"{where}.json: not a header")
    try:
        with np.load(base / f"{device}.npz", allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except Exception as error:
        raise LutError(f"{where}.npz: {error}") from None
    check(head, arrays, where)
    if head["corner"] != corner or head["device"] != device:
        raise LutError(f"{where}: header names {head['corner']}/{head['device']}")
    return Table(head, arrays)


class Table:
    """One corner and device type, per finger, with linear interpolation in VGS, VDS and VSB."""

    def __init__(self, head, arrays):
        self.header = head
        self.device = head["device"]
        self.model = head["model"]
        self.corner = head["corner"]
        self.process = head["process"]
        self.vdd = float(head["vdd"])
        self.temp = float(head["temp"])
        self.finger_w_um = float(head["finger_w_um"])
        self.axes = {name: np.asarray(arrays[name], dtype=float) for name in AXES}
        self.lengths = tuple(float(value) for value in self.axes["l_um"])
        self.arrays = {name: np.asarray(arrays[name], dtype=float) for name in MEASURED}

    def _length(self, l):
        distance = np.abs(self.axes["l_um"] - l)
        index = int(np.argmin(distance))
        if not distance[index] <= LENGTH_TOLERANCE_UM:
            raise LutError(f"{self.corner}/{self.device}: L {l:g} um is not a table length "
                           f"({', '.join(f'{value:g}' for value in self.lengths)})")
        return index

    def _cell(self, name, value):
        axis = self.axes[name]
        if not axis[0] - RANGE_SLACK_V <= value <= axis[-1] + RANGE_SLACK_V:
            raise LutError(f"{self.corner}/{self.device}: {name.upper()} {value:g} V is outside "
                           f"{axis[0]:g} to {axis[-1]:g} V")
        if axis.size == 1:
            return 0, 0, 0.0
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
        weight = float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
        return index, index + 1, weight

    def _column(self, l, vds, vsb):
        """Every measured quantity over the VGS axis at one length, VDS and VSB."""
        length = self._length(l)
        vsb_low, vsb_high, vsb_weight = self._cell("vsb", vsb)
        vds_low, vds_high, vds_weight = self._cell("vds", vds)
        column = {}
        for name, array in self.arrays.items():
            block = array[length]
            low = block[vsb_low, vds_low] * (1 - vds_weight) + block[vsb_low, vds_high] * vds_weight
            high = block[vsb_high, vds_low] * (1 - vds_weight) + block[vsb_high, vds_high] * vds_weight
            column[name] = low * (1 - vsb_weight) + high * vsb_weight
        return column

    def _point(self, column, vgs):
        low, high, weight = self._cell("vgs", vgs)
        point = {"vgs": float(vgs)}
        for name, values in column.items():
            point[name] = float(values[low] * (1 - weight) + values[high] * weight)
        point.update({name: float(value) for name, value in derived(point).items()})
        return point

    def at(self, l, vgs, vds, vsb=0.0):
        return self._point(self._column(l, vds, vsb), vgs)

    def at_gm_id(self, l, gm_id, vds, vsb=0.0):
        """The point of the given gm/ID on the branch from its peak (weak) towards vdd (strong)."""
        column = self._column(l, vds, vsb)
        vgs = self.axes["vgs"]
        ratio = column["gm"] / column["id"]
        peak = int(np.argmax(ratio))
        if not ratio[-1] <= gm_id <= ratio[peak]:
            raise LutError(f"{self.corner}/{self.device}: gm/ID {gm_id:g} /V is outside {ratio[-1]:.4g} to "
                           f"{ratio[peak]:.4g} /V at L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        if peak == vgs.size - 1:
            return self._point(column, vgs[peak])

        # gm and ID are linear in VGS within a cell, so gm/ID = target is
        # linear in the cell's fraction.
        index = peak + int(np.argmax(ratio[peak + 1:] <= gm_id))
        gm_low, gm_high = column["gm"][index], column["gm"][index + 1]
        id_low, id_high = column["id"][index], column["id"][index + 1]
        denominator = (gm_high - gm_low) - gm_id * (id_high - id_low)
        fraction = 0.0 if denominator == 0 else (gm_id * id_low - gm_low) / denominator
        fraction = min(max(fraction, 0.0), 1.0)
        return self._point(column, vgs[index] + fraction * (vgs[index + 1] - vgs[index]))

    def at_current(self, l, id, vds, vsb=0.0):
        """The point that carries the given drain current per finger."""
        column = self._column(l, vds, vsb)
        vgs = self.axes["vgs"]
        current = column["id"]
        if not current[0] <= id <= current[-1]:
            raise LutError(f"{self.corner}/{self.device}: ID {id:g} A is outside {current[0]:.4g} to "
                           f"{current[-1]:.4g} A at L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        index = int(np.clip(np.searchsorted(current, id) - 1, 0, current.size - 2))
        fraction = (id - current[index]) / (current[index + 1] - current[index])
        return self._point(column, vgs[index] + fraction * (vgs[index + 1] - vgs[index]))
