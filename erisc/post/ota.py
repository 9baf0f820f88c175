# ---------------------------------------------------------------------------
# ota.py  figures of the ota testbench from its data files
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from erisc import records

SETTLE_BAND = 1e-3
SETTLE_TAIL = 0.05
STEP_MIN_FRACTION = 0.5
WINDOW_TOLERANCE = 1e-6
SWING_FLOOR_DB = 60.0


class PostError(Exception):
    """A data file that is missing or garbled, or a result that can't be decided."""


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

SETUP_KEYS = ("beta_min", "vcm", "step_v", "half_period_s", "tran_stop_s", "tran_max_step_s",
              "steps", "ac_stop_hz", "ac_points", "swing_points")
STEPS = 2


def read_setup(path):
    setup = records.read_setup(path, SETUP_KEYS, error=PostError)
    name = Path(path).name
    if not 0 < setup["beta_min"] <= 1:
        raise PostError(f"{name}: beta_min {setup['beta_min']} is outside (0, 1]")
    for key in ("step_v", "half_period_s", "tran_stop_s", "tran_max_step_s", "ac_stop_hz"):
        if setup[key] <= 0:
            raise PostError(f"{name}: {key} {setup[key]} is not positive")
    for key in ("steps", "ac_points", "swing_points"):
        if setup[key] != int(setup[key]) or setup[key] < 1:
            raise PostError(f"{name}: {key} {setup[key]:g} is not a whole count")
        setup[key] = int(setup[key])
    if setup["steps"] != STEPS:
        raise PostError(f"{name}: the testbench states {setup['steps']} steps, and one rising and one falling are read")
    return setup


def read_table(path, columns, rows_min=2, rows=None):
    return records.read_table(path, columns, rows_min, rows, error=PostError)


def read_loop(path, points, stop_hz):
    """Frequency and complex loop gain of a whole AC sweep."""
    name = Path(path).name
    table = read_table(path, 3, rows=points)
    frequency, loop = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PostError(f"{name}: frequencies are not positive and rising")
    if abs(frequency[-1] / stop_hz - 1) > 1e-6:
        raise PostError(f"{name}: the sweep ends at {frequency[-1]:g} Hz, not at the testbench's {stop_hz:g} Hz")
    if np.any(loop == 0):
        raise PostError(f"{name}: the loop gain is zero at some frequency")
    return frequency, loop


# ---------------------------------------------------------------------------
# loop gain
# ---------------------------------------------------------------------------

def crossings(frequency, loop):
    """(frequency, phase margin in degrees) at each downward 0 dB crossing of a loop gain."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise PostError(f"the loop gain at {frequency[0]:g} Hz has phase {phase[0]:.0f} deg, so the feedback is not negative")
    magnitude = np.log(np.abs(loop))
    log_f = np.log(frequency)
    found = []
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = log_f[k] + share * (log_f[k + 1] - log_f[k])
        found.append((math.exp(at), 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not found:
        raise PostError("the loop gain never falls through 0 dB")
    if magnitude[-1] >= 0:
        raise PostError(f"the loop gain is still at or above 0 dB at {frequency[-1]:g} Hz, the end of the sweep")
    return found


def unity_figures(frequency, loop):
    """Crossover of the first downward crossing, and the least phase margin over all of them."""
    found = crossings(frequency, loop)
    return found[0][0], min(margin for _, margin in found)


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def step_starts(time, drive, tolerance=1e-6):
    """Index of each point at which the step source leaves a level it has held."""
    moving = np.abs(np.diff(drive)) > tolerance
    return list(np.nonzero(moving & ~np.concatenate(([False], moving[:-1])))[0])


def settling_time(time, output, start, end, step_expected, sense, half_period):
    """Last exit from the band around the final value; (seconds after start, settled, step in volts).

    A step that does not settle, is less than half the expected size or goes
    the wrong way is given the half period.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise PostError(f"the window from {start:g} s to {end:g} s holds fewer than 10 points")
    t, v = time[inside], output[inside]
    window = t[-1] - t[0]
    tail = t >= t[-1] - SETTLE_TAIL * window
    final = float(np.mean(v[tail]))
    step = final - v[0]
    band = SETTLE_BAND * abs(step)
    error = np.abs(v - final)
    if step * sense < STEP_MIN_FRACTION * step_expected or np.any(error[tail] > band):
        return half_period, False, step
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0, True, step
    k = outside[-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return t[k] + share * (t[k + 1] - t[k]) - t[0], True, step


def settling(time, output, drive, step_expected, half_period):
    """{'rise': (seconds, settled, step), 'fall': ...} of the one rising and one falling output step.

    The charge-transfer network inverts, so the output rises where the drive falls.
    """
    if np.any(np.diff(time) <= 0):
        raise PostError("transient times are not rising")
    starts = step_starts(time, drive)
    if not starts:
        raise PostError("the step source never moves")
    ends = starts[1:] + [len(time) - 1]
    directions = ["rise" if drive[end] < drive[start] else "fall" for start, end in zip(starts, ends)]
    if sorted(directions) != ["fall", "rise"]:
        raise PostError(f"the output steps are {', '.join(directions)}, not one rise and one fall")

    # A window cut short hides a late exit from the band, so each step must
    # be followed by a whole half period, as it is in the filter.
    for start, end, direction in zip(starts, ends, directions):
        window = time[end] - time[start]
        if window < half_period * (1 - WINDOW_TOLERANCE):
            follows = "the record ends" if end == len(time) - 1 else "the next step starts"
            raise PostError(
                f"{follows} {window * 1e6:.7g} us after the {direction} step at {time[start]:.9g} s, "
                f"less than the half period of {half_period * 1e6:.4g} us"
            )
    result = {}
    for start, end, direction in zip(starts, ends, directions):
        sense = 1.0 if direction == "rise" else -1.0
        result[direction] = settling_time(time, output, time[start], time[end], step_expected, sense, half_period)
    return result


# ---------------------------------------------------------------------------
# swing
# ---------------------------------------------------------------------------

def swing(level, gain_db, vcm, floor_db=SWING_FLOOR_DB):
    """Excursions above and below VCM over which the gain stays at or above the floor (volts).

    A side that keeps the gain up to the end of the sweep is given the sweep's extent, a lower bound.
    """
    order = np.argsort(level)
    level, gain_db = level[order], gain_db[order]
    if np.any(np.diff(level) <= 0):
        raise PostError("two sweep points have the same output level")
    if not level[0] < vcm < level[-1]:
        raise PostError(f"the sweep from {level[0]:.3f} V to {level[-1]:.3f} V does not straddle VCM {vcm:.3f} V")
    centre = int(np.argmin(np.abs(level - vcm)))
    if gain_db[centre] < floor_db:
        return 0.0, 0.0

    def edge(indices):
        last = centre
        for k in indices:
            if gain_db[k] < floor_db:
                share = (gain_db[last] - floor_db) / (gain_db[last] - gain_db[k])
                return level[last] + share * (level[k] - level[last])
            last = k
        return level[last]

    high = edge(range(centre + 1, len(level))) - vcm
    low = vcm - edge(range(centre - 1, -1, -1))
    return max(high, 0.0), max(low, 0.0)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def figures(folder):
    """Yield (name, value) pairs, or a PostError in place of each figure that can't be had."""
    folder = Path(folder)
    try:
        setup = read_setup(folder / "ota_setup.txt")
    except PostError as error:
        yield error
        return

    try:
        frequency, loop = read_loop(folder / "ota_unity.dat", setup["ac_points"], setup["ac_stop_hz"])
        _, margin = unity_figures(frequency, loop)
        yield "pm_deg", margin
    except PostError as error:
        yield error

    try:
        frequency, loop = read_loop(folder / "ota_transfer.dat", setup["ac_points"], setup["ac_stop_hz"])
        crossover, margin = unity_figures(frequency, loop)
        yield "gbw_khz", crossover / setup["beta_min"] / 1e3
        yield "fc_transfer_khz", crossover / 1e3
        yield "pm_transfer_deg", margin
    except PostError as error:
        yield error

    try:
        table = read_table(folder / "ota_tran.dat", 4, rows_min=100)
        if not np.array_equal(table[:, 0], table[:, 2]):
            raise PostError("ota_tran.dat: the two time columns differ")
        time, output, drive = table[:, 0], table[:, 1], table[:, 3]
        records.check_spacing(time, setup["tran_max_step_s"], "ota_tran.dat", PostError)
        if time[-1] < setup["tran_stop_s"] * (1 - 1e-6):
            raise PostError(f"ota_tran.dat ends at {time[-1]:g} s, before the testbench's stop time {setup['tran_stop_s']:g} s")
        steps = settling(time, output, drive, setup["step_v"], setup["half_period_s"])
        yield "settle_us", max(steps["rise"][0], steps["fall"][0]) * 1e6
        yield "settle_rise_us", steps["rise"][0] * 1e6
        yield "settle_fall_us", steps["fall"][0] * 1e6
        yield "settled", float(steps["rise"][1] and steps["fall"][1])
    except PostError as error:
        yield error

    try:
        points = setup["swing_points"]
        levels = read_table(folder / "ota_swing_dc.dat", 2, rows=points)[:, 1]

        # The testbench raises the output level at every point. A level out of
        # order is a point that ngspice solved some other way, for example by
        # its transient fallback, which starts with EN low.
        falls = np.flatnonzero(np.diff(levels) <= 0)
        if falls.size:
            row = int(falls[0])
            raise PostError(f"ota_swing_dc.dat: the output level goes from {levels[row]:.6g} V at point {row + 1} "
                            f"to {levels[row + 1]:.6g} V at point {row + 2}, and the testbench raises it at every point")
        table = read_table(folder / "ota_swing_ac.dat", 3, rows=points)
        loop = table[:, 1] + 1j * table[:, 2]
        if np.any(loop == 0):
            raise PostError("ota_swing_ac.dat: the loop gain is zero at some level")
        high, low = swing(levels, 20 * np.log10(np.abs(loop)), setup["vcm"])
        yield "swing_mv", min(high, low) * 1e3
        yield "swing_high_mv", high * 1e3
        yield "swing_low_mv", low * 1e3
    except PostError as error:
        yield error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return records.print_figures(figures(folder), PostError, "ota")


if __name__ == "__main__":
    sys.exit(main())
