# ---------------------------------------------------------------------------
# records.py  testbench setup files, wrdata tables, printed figures
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np


def number(text, where, error=ValueError):
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def read_setup(path, keys, lists=(), error=ValueError):
    """The 'name value' lines of a setup file, every name of keys once and no other.

    A name in lists takes one or more values and is given as a list.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path.name}: no such file")
    setup = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path.name} line {line_number}"
        name = words[0]
        if name not in keys:
            raise error(f"{where}: unknown name {name!r}")
        if name in setup:
            raise error(f"{where}: {name} given twice")
        values = [number(word, where, error) for word in words[1:]]
        if name in lists:
            if not values:
                raise error(f"{where}: no value for {name}")
            setup[name] = values
        elif len(values) != 1:
            raise error(f"{where}: expected 'name value', got {line!r}")
        else:
            setup[name] = values[0]
    for key in keys:
        if key not in setup:
            raise error(f"{path.name}: no value for {key}")
    return setup


def read_table(path, columns, rows_min=2, rows=None, error=ValueError):
    """The numeric rows of a wrdata file, '#' lines skipped, as an array of the given width.

    With rows given, any other count is refused, because the testbench states
    how many it wrote.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path.name}: no such file")
    found = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        where = f"{path.name} line {line_number}"
        if len(words) != columns:
            raise error(f"{where}: {len(words)} columns, expected {columns}")
        found.append([number(word, where, error) for word in words])
    if rows is not None and len(found) != rows:
        raise error(f"{path.name}: {len(found)} rows, the testbench wrote {rows}")
    if len(found) < rows_min:
        raise error(f"{path.name}: {len(found)} rows, at least {rows_min} needed")
    return np.array(found)


# wrdata prints nine significant digits, so a gap read back can be off by a
# unit of the last digit, up to 1e-8 of the end time. The slack covers runs
# of up to 1e5 largest steps (the ideal-switch deck takes 44,800).
SPACING_SLACK = 1e-3


def check_spacing(time, max_step, name, error=ValueError):
    """Refuses a record with two neighbouring rows further apart than the testbench's largest step.

    Rows cut from the middle of a record leave its first and last times as
    they were, so only the gaps show them.
    """
    if not max_step > 0:
        raise error(f"{name}: largest step {max_step!r} s is not positive")
    if len(time) < 2:
        raise error(f"{name}: {len(time)} rows, at least 2 needed")
    gaps = np.diff(time)
    widest = int(np.argmax(gaps))
    if gaps[widest] > max_step * (1 + SPACING_SLACK):
        raise error(
            f"{name}: rows {gaps[widest]:.6g} s apart after {time[widest]:.9g} s, and the testbench "
            f"steps at most {max_step:.6g} s, so rows are missing"
        )


def print_figures(items, error, prefix):
    """Print each figure as 'name = value' and each refusal on stderr; 1 if any was refused."""
    failed = False
    for item in items:
        if isinstance(item, error):
            print(f"{prefix}: {item}", file=sys.stderr)
            failed = True
        else:
            name, value = item
            print(f"{name} = {value:.6g}")
    return 1 if failed else 0
