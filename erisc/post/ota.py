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

WAKE_BAND = 10e-3
WAKE_TAIL = 0.05
WAKE_LEVEL_BAND = 50e-3
PARK_BAND = 10e-3
EN_RISE_MIN = 0.5
EDGE_TOLERANCE = 1e-3
POINTS_MIN = 10

SWEEP_TOLERANCE = 1e-6
FLOOR_SLACK = 1e-6


class PostError(Exception):
    """A data file that is missing or garbled, or a result that can't be decided."""


class Note(str):
    """A line printed as a comment beside the figures."""


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

SETUP_KEYS = ("beta_min", "vcm", "step_v", "half_period_s", "tran_stop_s", "tran_max_step_s",
              "steps", "ac_stop_hz", "ac_points", "swing_points", "en_s", "release_s",
              "noise_stop_hz", "noise_points", "band_low_hz", "band_high_hz", "white_hz",
              "members", "ibias_a")
MEMBER_PREFIX = "member_"
MEMBER_VALUES = ("white_gain", "flicker_gain", "folded_uv")
STEPS = 2


def _member_keys(path):
    """Names of the member lines of a setup file, in their order."""
    path = Path(path)
    if not path.is_file():
        return ()
    keys = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].startswith(MEMBER_PREFIX) and words[0] not in keys:
            keys.append(words[0])
    return tuple(keys)


def read_setup(path):
    keys = _member_keys(path)
    setup = records.read_setup(path, SETUP_KEYS + keys, lists=keys, error=PostError)
    name = Path(path).name
    if not 0 < setup["beta_min"] <= 1:
        raise PostError(f"{name}: beta_min {setup['beta_min']} is outside (0, 1]")
    for key in ("step_v", "half_period_s", "tran_stop_s", "tran_max_step_s", "ac_stop_hz",
                "en_s", "noise_stop_hz", "band_low_hz", "white_hz", "ibias_a"):
        if setup[key] <= 0:
            raise PostError(f"{name}: {key} {setup[key]} is not positive")
    for key in ("steps", "ac_points", "swing_points", "noise_points", "members"):
        if setup[key] != int(setup[key]) or setup[key] < 1:
            raise PostError(f"{name}: {key} {setup[key]:g} is not a whole count")
        setup[key] = int(setup[key])
    if setup["steps"] != STEPS:
        raise PostError(f"{name}: the testbench states {setup['steps']} steps, and one rising and one falling are read")

    # event and band order
    if not setup["en_s"] < setup["release_s"] < setup["tran_stop_s"]:
        raise PostError(f"{name}: EN at {setup['en_s']:g} s, release at {setup['release_s']:g} s and stop at "
                        f"{setup['tran_stop_s']:g} s are not in order")
    if not setup["band_low_hz"] < setup["band_high_hz"] < setup["white_hz"] <= setup["noise_stop_hz"]:
        raise PostError(f"{name}: band {setup['band_low_hz']:g} to {setup['band_high_hz']:g} Hz, white point "
                        f"{setup['white_hz']:g} Hz and sweep end {setup['noise_stop_hz']:g} Hz are not in order")

    # members
    if len(keys) != setup["members"]:
        raise PostError(f"{name}: {len(keys)} member lines, the testbench states {setup['members']}")
    members = {}
    for key in keys:
        values = setup.pop(key)
        if len(values) != len(MEMBER_VALUES):
            raise PostError(f"{name}: {key} has {len(values)} values, expected {len(MEMBER_VALUES)} "
                            f"({', '.join(MEMBER_VALUES)})")
        for label, value in zip(MEMBER_VALUES, values):
            if value <= 0:
                raise PostError(f"{name}: {label} {value:g} of {key} is not positive")
        members[key[len(MEMBER_PREFIX):]] = dict(zip(MEMBER_VALUES, values))
    setup["member_figures"] = members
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
# wake
# ---------------------------------------------------------------------------

def enable_edge(time, enable):
    """Time at which EN first crosses half way from its first to its last level."""
    low, high = float(enable[0]), float(enable[-1])
    if high - low < EN_RISE_MIN:
        raise PostError(f"EN goes from {low:.4g} V to {high:.4g} V, not a rise of at least {EN_RISE_MIN:g} V")
    middle = 0.5 * (low + high)
    k = int(np.argmax(enable >= middle))
    share = (middle - enable[k - 1]) / (enable[k] - enable[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def wake(time, output, edge, release, vcm):
    """(seconds from the EN edge, woke, parked level) of a wake in reset.

    OUT must sit at VSS before the edge, because a dead bias leaves it there.
    The settled level is the mean over the last part of the window up to the
    release. A wake whose output ends away from VCM or is not inside the band
    over that time is given the window, and so is one whose output was not
    parked, because a dead bias could not be told from it. The run's other
    figures stand, so that a fault in power-down still shows in its own row.
    """
    before = time < edge
    if np.count_nonzero(before) < POINTS_MIN:
        raise PostError(f"fewer than {POINTS_MIN} points before the EN edge at {edge:.9g} s")
    parked = float(np.max(np.abs(output[before])))

    inside = (time >= edge) & (time <= release)
    if np.count_nonzero(inside) < POINTS_MIN:
        raise PostError(f"fewer than {POINTS_MIN} points from the EN edge at {edge:.9g} s to the release at {release:.9g} s")
    t, v = time[inside], output[inside]
    window = release - edge
    tail = t >= release - WAKE_TAIL * window
    if np.count_nonzero(tail) < POINTS_MIN:
        raise PostError(f"fewer than {POINTS_MIN} points in the last {WAKE_TAIL:.0%} of the wake window")
    settled = float(np.mean(v[tail]))
    error = np.abs(v - settled)
    if parked > PARK_BAND or abs(settled - vcm) > WAKE_LEVEL_BAND or np.any(error[tail] > WAKE_BAND):
        return window, False, parked
    outside = np.nonzero(error > WAKE_BAND)[0]
    if len(outside) == 0:
        return float(t[0] - edge), True, parked
    k = outside[-1]
    share = (error[k] - WAKE_BAND) / (error[k] - error[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]) - edge), True, parked


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------

def band_power(frequency, density, low, high):
    """Integral of the density squared from low to high (V^2), a power law between neighbouring points."""
    if low < frequency[0] * (1 - SWEEP_TOLERANCE) or high > frequency[-1] * (1 + SWEEP_TOLERANCE):
        raise PostError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                        f"{low:g} to {high:g} Hz")
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = frequency[k], frequency[k + 1]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        slope = math.log(power[k + 1] / power[k]) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += power[k] * f1 * math.log(stop / start)
        else:
            total += power[k] * f1 / (slope + 1) * ((stop / f1) ** (slope + 1) - (start / f1) ** (slope + 1))
    return total


def density_at(frequency, density, at):
    """Density at one frequency of the sweep, log-log between neighbouring points."""
    if at < frequency[0] * (1 - SWEEP_TOLERANCE) or at > frequency[-1] * (1 + SWEEP_TOLERANCE):
        raise PostError(f"{at:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    at = min(max(at, frequency[0]), frequency[-1])
    return float(math.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def noise_split(frequency, density, low, high, white_hz):
    """(total, white, flicker) input noise over the band in volts rms."""
    total = band_power(frequency, density, low, high)
    white = density_at(frequency, density, white_hz) ** 2 * (high - low)
    flicker = total - white
    if flicker < -FLOOR_SLACK * total:
        raise PostError(f"the band holds {math.sqrt(total) * 1e6:.4g} uV, less than the "
                        f"{math.sqrt(white) * 1e6:.4g} uV of the floor at {white_hz:g} Hz, "
                        "so that point is not in the white floor")
    return math.sqrt(total), math.sqrt(white), math.sqrt(max(flicker, 0.0))


def member_noise(members, white_uv, flicker_uv):
    """{member: noise at the filter input in uV} from each member's noise gains and folded noise."""
    return {
        name: math.sqrt((figure["flicker_gain"] * flicker_uv) ** 2
                        + figure["white_gain"] ** 2 * (white_uv ** 2 + figure["folded_uv"] ** 2))
        for name, figure in members.items()
    }


def read_noise(path, points, stop_hz):
    """Frequency and input-referred density of the whole noise sweep."""
    name = Path(path).name
    table = read_table(path, 2, rows=points)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PostError(f"{name}: frequencies are not positive and rising")
    if abs(frequency[-1] / stop_hz - 1) > SWEEP_TOLERANCE:
        raise PostError(f"{name}: the sweep ends at {frequency[-1]:g} Hz, not at the testbench's {stop_hz:g} Hz")
    if np.any(density <= 0):
        raise PostError(f"{name}: the density is not positive at some frequency")
    return frequency, density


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

def read_transient(path, setup):
    """Time, output, step drive and EN of the whole transient record."""
    name = Path(path).name
    table = read_table(path, 6, rows_min=100)
    if not (np.array_equal(table[:, 0], table[:, 2]) and np.array_equal(table[:, 0], table[:, 4])):
        raise PostError(f"{name}: the three time columns differ")
    time = table[:, 0]
    records.check_spacing(time, setup["tran_max_step_s"], name, PostError)
    if time[-1] < setup["tran_stop_s"] * (1 - 1e-6):
        raise PostError(f"{name} ends at {time[-1]:g} s, before the testbench's stop time {setup['tran_stop_s']:g} s")
    return time, table[:, 1], table[:, 3], table[:, 5]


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
        transient = read_transient(folder / "ota_tran.dat", setup)
    except PostError as error:
        yield error
        transient = None

    if transient is not None:
        time, output, drive, enable = transient
        try:
            steps = settling(time, output, drive, setup["step_v"], setup["half_period_s"])
            yield "settle_us", max(steps["rise"][0], steps["fall"][0]) * 1e6
            yield "settle_rise_us", steps["rise"][0] * 1e6
            yield "settle_fall_us", steps["fall"][0] * 1e6
            yield "settled", float(steps["rise"][1] and steps["fall"][1])
        except PostError as error:
            yield error

        try:
            edge = enable_edge(time, enable)
            if abs(edge - setup["en_s"]) > EDGE_TOLERANCE * setup["half_period_s"]:
                raise PostError(f"ota_tran.dat: EN rises at {edge:.9g} s, not at the testbench's {setup['en_s']:.9g} s")
            seconds, woke, parked = wake(time, output, edge, setup["release_s"], setup["vcm"])
            yield "wake_us", seconds * 1e6
            yield "woke", float(woke)
            yield "parked_mv", parked * 1e3
        except PostError as error:
            yield error

    try:
        frequency, density = read_noise(folder / "ota_noise.dat", setup["noise_points"], setup["noise_stop_hz"])
        total, white, flicker = noise_split(frequency, density, setup["band_low_hz"], setup["band_high_hz"],
                                            setup["white_hz"])
        members = setup["member_figures"]
        noise = member_noise(members, white * 1e6, flicker * 1e6)
        worst = max(noise, key=noise.get)
        yield "noise_in_uv", total * 1e6
        yield "noise_white_uv", white * 1e6
        yield "noise_flicker_uv", flicker * 1e6
        yield "folded_uv", max(figure["folded_uv"] * figure["white_gain"] for figure in members.values())

        # the group's members add in power at the filter input
        yield "noise_uv", math.sqrt(sum(value ** 2 for value in noise.values()))
        yield Note(f"the largest share of noise_uv is that of {worst}, {noise[worst]:.2f} uV")
    except PostError as error:
        yield error

    try:
        measured = records.read_setup(folder / "ota_idd.txt", ("idd_a",), error=PostError)
        yield "idd_ratio", -measured["idd_a"] / setup["ibias_a"]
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
    return records.print_figures(_noted(figures(folder)), PostError, "ota")


def _noted(items):
    for item in items:
        if isinstance(item, Note):
            print(f"# {item}")
        else:
            yield item


if __name__ == "__main__":
    sys.exit(main())
