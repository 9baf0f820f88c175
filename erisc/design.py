# ---------------------------------------------------------------------------
# design.py  design file reader and validation
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)
DEVICE_KEYS = {"w", "l", "ng"}


class DesignError(Exception):
    """A design file that is missing, unreadable or inconsistent."""


def _need(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    return table[key]


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise DesignError(f"{where}: expected a positive number, got {value!r}")
    return float(value)


def _check_device(name, device, where):
    if not isinstance(device, dict):
        raise DesignError(f"{where}.{name}: expected a table of w, l, ng")
    unknown = set(device) - DEVICE_KEYS
    if unknown:
        raise DesignError(f"{where}.{name}: unknown keys {sorted(unknown)}")
    w = _positive(_need(device, "w", f"{where}.{name}"), f"{where}.{name}.w")
    l = _positive(_need(device, "l", f"{where}.{name}"), f"{where}.{name}.l")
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

    filt = _need(data, "filter", str(path))
    for key in ("name", "kit", "vdd", "vcm", "fclk_hz"):
        _need(filt, key, "filter")
    if filt["kit"] not in KNOWN_KITS:
        raise DesignError(f"filter.kit: unknown kit '{filt['kit']}' (known: {', '.join(KNOWN_KITS)})")
    for key in ("vdd", "vcm", "fclk_hz"):
        _positive(filt[key], f"filter.{key}")

    cells = _need(data, "cell", str(path))
    for cell_name, cell in cells.items():
        devices = _need(cell, "devices", f"cell.{cell_name}")
        for key, value in cell.items():
            if key != "devices":
                cell[key] = _positive(value, f"cell.{cell_name}.{key}")
        cell["devices"] = {
            name: _check_device(name, device, f"cell.{cell_name}.devices")
            for name, device in devices.items()
        }
    return data


def cell(design, name):
    """The table of one cell, or a DesignError naming the known cells."""
    cells = design["cell"]
    if name not in cells:
        raise DesignError(f"unknown cell '{name}' (known: {', '.join(sorted(cells))})")
    return cells[name]
