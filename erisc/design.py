# ---------------------------------------------------------------------------
# design.py  design file reader and validation
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)

# ---------------------------------------------------------------------------
# expected keys
# ---------------------------------------------------------------------------

# [synth] and [size] are optional here, because synth.settings and size check
# them against their own tables and a netlist rendered from the records does
# not read them.
TABLES          = ("filter", "cell")
OPTIONAL_TABLES = ("synth", "size")
FILTER_KEYS     = ("name", "kit", "order", "f3db_hz", "fclk_hz", "vdd", "vcm")
DEVICE_KEYS     = {"w", "l", "ng"}

# Every cell, its values and its devices, as the cell templates, the benches
# and the layout rows name them.
CELLS = {
    "tgate": {
        "values":  (),
        "devices": ("MN", "MP"),
    },
}


class DesignError(Exception):
    """A design file that is missing, unreadable or inconsistent."""


def _table(value, where, required, optional=()):
    if not isinstance(value, dict):
        raise DesignError(f"{where}: expected a table, got {value!r}")

    # A mistyped key shows up as one unknown and one missing key, and the
    # unknown one is the one to name.
    unknown = sorted(set(value) - set(required) - set(optional))
    missing = [key for key in required if key not in value]
    if unknown:
        also = f" (missing {', '.join(missing)})" if missing else ""
        raise DesignError(f"{where}: unknown keys {unknown}{also}")
    if missing:
        raise DesignError(f"{where}: missing key '{missing[0]}'")
    return value


def positive(value, where, error=DesignError):
    """A positive finite number of the design file as a float, or the given error."""
    # TOML reads nan and inf as floats, and a NaN passes every comparison test
    # as false, so finiteness is checked on its own.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where}: expected a positive number, got {value!r}")
    if not math.isfinite(value):
        raise error(f"{where}: expected a finite number, got {value!r}")
    if value <= 0:
        raise error(f"{where}: expected a positive number, got {value!r}")
    return float(value)


def _check_device(name, device, where):
    _table(device, f"{where}.{name}", ("w", "l"), DEVICE_KEYS)
    w = positive(device["w"], f"{where}.{name}.w")
    l = positive(device["l"], f"{where}.{name}.l")
    ng = device.get("ng", 1)
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise DesignError(f"{where}.{name}.ng: expected a whole number >= 1, got {ng!r}")

    # Fingers narrower than 0.15 um have no model, and the PCell drops contacts
    # from fingers that are off the 10 nm grid.
    finger = w / ng
    if finger < 0.15 - 1e-9:
        raise DesignError(f"{where}.{name}: finger width {finger:.3f} um is below 0.15 um")
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise DesignError(f"{where}.{name}: finger width {finger:.4f} um is off the 10 nm grid")
    if l < 0.13 - 1e-9:
        raise DesignError(f"{where}.{name}: length {l} um is below 0.13 um")
    return {"w": w, "l": l, "ng": ng}


def load(path):
    """Read and check a design file; return a plain dict."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML file ({error})") from None

    _table(data, str(path), TABLES, OPTIONAL_TABLES)

    # filter
    filt = _table(data["filter"], "filter", FILTER_KEYS)
    if not isinstance(filt["name"], str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", filt["name"]):
        raise DesignError(f"filter.name: {filt['name']!r} is not a name of letters, digits and underscores")
    if filt["kit"] not in KNOWN_KITS:
        raise DesignError(f"filter.kit: unknown kit '{filt['kit']}' (known: {', '.join(KNOWN_KITS)})")
    for key in ("vdd", "vcm", "f3db_hz", "fclk_hz"):
        positive(filt[key], f"filter.{key}")
    if not filt["vcm"] < filt["vdd"]:
        raise DesignError(f"filter.vcm: {filt['vcm']} V is not below vdd ({filt['vdd']} V)")

    # cells
    cells = _table(data["cell"], "cell", CELLS)
    for cell_name, expected in CELLS.items():
        where = f"cell.{cell_name}"
        cell = _table(cells[cell_name], where, expected["values"] + ("devices",))
        for key in expected["values"]:
            cell[key] = positive(cell[key], f"{where}.{key}")
        devices = _table(cell["devices"], f"{where}.devices", expected["devices"])
        cell["devices"] = {
            name: _check_device(name, devices[name], f"{where}.devices")
            for name in expected["devices"]
        }
    return data


def cell(design, name):
    """The table of one cell, or a DesignError naming the known cells."""
    cells = design["cell"]
    if name not in cells:
        raise DesignError(f"unknown cell '{name}' (known: {', '.join(sorted(cells))})")
    return cells[name]
