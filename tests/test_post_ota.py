# ---------------------------------------------------------------------------
# test_post_ota.py  ota testbench post-processing on synthetic data
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from erisc.post import ota

ROOT = Path(__file__).resolve().parent.parent
BETA = 0.3
VCM = 0.6
STEP = 0.15


# ---------------------------------------------------------------------------
# synthetic responses
# ---------------------------------------------------------------------------

def sweep(points_per_decade=20, start=0.1, stop=1e8):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * points_per_decade) + 1) / points_per_decade)


def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_crossing(gain, pole1, pole2):
    """Exact 0 dB crossing and phase margin of a two-pole loop, by bisection on |T| = 1."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return crossing, margin


def second_pole_for_margin(gain, pole1, margin):
    """The second pole that gives a two-pole loop exactly this phase margin."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        _, found = two_pole_crossing(gain, pole1, middle)
        low, high = (low, middle) if found > margin else (middle, high)
    return math.sqrt(low * high)


def shaped_loop(frequency, crossings):
    """A loop gain that falls through 0 dB at each (frequency, margin) given, and rises again between."""
    corners = [(math.log10(frequency[0]), 40.0)]
    for k, (crossing, _) in enumerate(crossings):
        if k:
            previous = math.log10(crossings[k - 1][0])
            corners.append((previous + 0.3, -6.0))
            corners.append(((previous + math.log10(crossing)) / 2, 10.0))
        corners += [(math.log10(crossing) - 0.15, 3.0), (math.log10(crossing) + 0.15, -3.0)]
    corners.append((math.log10(frequency[-1]), -60.0))
    log_f = np.log10(frequency)
    magnitude_db = np.interp(log_f, *zip(*corners))
    phase = np.interp(log_f, [log_f[0]] + [math.log10(f) for f, _ in crossings], [0.0] + [margin - 180.0 for _, margin in crossings])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def settling_wave(time, steps, initial=VCM):
    """Exponential steps (start, step in volts, tau); the output of a single-pole loop."""
    output = np.full_like(time, initial)
    level = initial
    for start, step, tau in steps:
        after = time >= start
        output[after] = level + step * (1 - np.exp(-(time[after] - start) / tau))
        level += step
    return output


def drive_for(time, starts, edge=62.5e-9):
    drive = np.full_like(time, VCM)
    for k, start in enumerate(starts):
        level = VCM - 0.064 if k % 2 == 0 else VCM
        previous = drive[time < start][-1] if np.any(time < start) else VCM
        ramp = (time >= start) & (time < start + edge)
        drive[ramp] = previous + (level - previous) * (time[ramp] - start) / edge
        drive[time >= start + edge] = level
    return drive


def tau_for(settle):
    """Time constant of a single pole that settles to 0.1 % in the given time."""
    return settle / math.log(1000)


# The synthetic record wakes inside the first half period, ahead of the steps:
# EN rises at 6.25 us and the reset opens at 56.25 us, a 50 us window.
EN_AT = 6.25e-6
RELEASE_AT = 56.25e-6
EN_EDGE = 62.5e-9
VDD = 1.2
WAKE_US = 12.0


def enable_for(time, at=EN_AT, low=0.0, high=VDD):
    return np.clip(low + (high - low) * (time - at) / EN_EDGE, min(low, high), max(low, high))


def wake_wave(time, wake_us=WAKE_US, level=VCM, parked=0.0):
    """OUT parked until the middle of the EN edge, then a single pole that is 10 mV off its level at wake_us."""
    start = EN_AT + EN_EDGE / 2
    tau = wake_us * 1e-6 / math.log((level - parked) / 10e-3)
    output = np.full_like(time, parked)
    after = time >= start
    output[after] = level - (level - parked) * np.exp(-(time[after] - start) / tau)
    return output


def run_wave(time, steps, wake_us=WAKE_US):
    """The whole record: the wake in the first half period, then the settling steps."""
    output = settling_wave(time, steps)
    early = time < HALF
    output[early] = wake_wave(time[early], wake_us)
    return output


def tran_rows(time, output, drive, enable=None):
    enable = enable_for(time) if enable is None else enable
    return zip(time, output, time, drive, time, enable)


# ---------------------------------------------------------------------------
# loop gain
# ---------------------------------------------------------------------------

def test_single_pole_loop_crossing_and_margin():
    frequency = sweep()
    crossing, margin = ota.unity_figures(frequency, 1000 / (1 + 1j * frequency / 100))
    assert crossing == pytest.approx(100 * math.sqrt(1000**2 - 1), rel=2e-3)
    assert margin == pytest.approx(90.057, abs=0.1)


@pytest.mark.parametrize("margin", [59.8, 60.2])
def test_phase_margin_either_side_of_60(margin):
    frequency = sweep()
    pole2 = second_pole_for_margin(3000, 200, margin)
    _, found = ota.unity_figures(frequency, two_pole(frequency, 3000, 200, pole2))
    assert found == pytest.approx(margin, abs=0.1)
    assert (found >= 60) == (margin >= 60)


@pytest.mark.parametrize("gbw_khz", [362.0, 372.0])
def test_gbw_either_side_of_its_limit(gbw_khz):
    frequency = sweep()
    crossing = BETA * gbw_khz * 1e3
    loop = 1e4 / (1 + 1j * frequency / (crossing / 1e4))
    found, _ = ota.unity_figures(frequency, loop)
    found_khz = found / BETA / 1e3
    assert found_khz == pytest.approx(gbw_khz, rel=2e-3)
    assert (found_khz >= 110 / BETA) == (gbw_khz >= 110 / BETA)


def test_two_pole_loop_matches_exact_crossing():
    frequency = sweep()
    crossing, margin = two_pole_crossing(2000, 300, 1.1e6)
    found, found_margin = ota.unity_figures(frequency, two_pole(frequency, 2000, 300, 1.1e6))
    assert found == pytest.approx(crossing, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("first, second", [((1.23e5, 70.0), (1.37e6, 40.0)), ((1.23e5, 40.0), (1.37e6, 70.0))])
def test_first_crossing_and_least_margin(first, second):
    frequency = sweep()
    crossing, margin = ota.unity_figures(frequency, shaped_loop(frequency, [first, second]))
    assert crossing == pytest.approx(first[0], rel=1e-2)
    assert margin == pytest.approx(min(first[1], second[1]), abs=0.5)


def test_no_crossing_is_refused():
    frequency = sweep()
    with pytest.raises(ota.PostError, match="never falls"):
        ota.unity_figures(frequency, 1e4 / (1 + 1j * frequency / 1e9))


def test_loop_below_unity_everywhere_is_refused():
    frequency = sweep()
    with pytest.raises(ota.PostError, match="never falls"):
        ota.unity_figures(frequency, 0.5 / (1 + 1j * frequency / 100))


def test_positive_feedback_is_refused():
    frequency = sweep()
    with pytest.raises(ota.PostError, match="not negative"):
        ota.unity_figures(frequency, -1000 / (1 + 1j * frequency / 100))


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

HALF = 62.5e-6
TIME = np.linspace(0, 3 * HALF, 30001)
STARTS = [HALF, 2 * HALF]


@pytest.mark.parametrize("settle_us", [9.9, 10.1])
def test_settling_either_side_of_10_us(settle_us):
    tau = tau_for(settle_us * 1e-6)
    output = settling_wave(TIME, [(HALF, STEP, tau), (2 * HALF, -STEP, tau)])
    steps = ota.settling(TIME, output, drive_for(TIME, STARTS), STEP, HALF)
    worst = max(seconds for seconds, _, _ in steps.values()) * 1e6
    assert worst == pytest.approx(settle_us, abs=0.02)
    assert (worst <= 10) == (settle_us <= 10)
    assert all(settled for _, settled, _ in steps.values())


@pytest.mark.parametrize("rise_us, fall_us", [(4.0, 8.0), (8.0, 4.0)])
def test_settling_takes_the_slower_step(rise_us, fall_us):
    output = settling_wave(TIME, [(HALF, STEP, tau_for(rise_us * 1e-6)), (2 * HALF, -STEP, tau_for(fall_us * 1e-6))])
    steps = ota.settling(TIME, output, drive_for(TIME, STARTS), STEP, HALF)
    assert steps["rise"][0] * 1e6 == pytest.approx(rise_us, abs=0.02)
    assert steps["fall"][0] * 1e6 == pytest.approx(fall_us, abs=0.02)
    assert steps["rise"][2] == pytest.approx(STEP, rel=1e-3)
    assert steps["fall"][2] == pytest.approx(-STEP, rel=1e-3)


def test_settling_takes_the_last_exit_from_the_band():
    band = 1e-3 * STEP
    start = int(np.searchsorted(TIME, HALF))
    relative = TIME - TIME[start]
    output = np.full_like(TIME, VCM)
    output[start + 1:] = VCM + STEP
    output[start + 1:][relative[start + 1:] < 2e-6] = VCM + STEP - 3 * band
    output[start + 1:][(relative[start + 1:] >= 3e-6) & (relative[start + 1:] < 6e-6)] = VCM + STEP + 2 * band
    seconds, settled, _ = ota.settling_time(TIME, output, TIME[start], 2 * HALF, STEP, 1.0, HALF)
    assert settled
    assert seconds == pytest.approx(6e-6, abs=2 * (TIME[1] - TIME[0]))


def test_settling_crossing_between_two_samples_is_interpolated():
    # Samples 1 us apart, the error 1.6 band at 6 us and 0.6 band at 7 us, so
    # the band is crossed 0.6 of the way, at 6.6 us, and not at either sample.
    band = 1e-3 * STEP
    time = np.arange(0, 63) * 1e-6
    error = np.zeros_like(time)
    error[0] = STEP
    error[1:6] = 10 * band
    error[6], error[7] = 1.6 * band, 0.6 * band
    output = VCM + STEP - error
    seconds, settled, step = ota.settling_time(time, output, 0.0, time[-1], STEP, 1.0, HALF)
    assert settled
    assert step == pytest.approx(STEP, rel=1e-12)
    assert seconds == pytest.approx(6.6e-6, abs=1e-12)


def test_a_drifting_output_never_settles():
    output = np.where(TIME >= HALF, VCM + STEP * (TIME - HALF) / HALF, VCM)
    seconds, settled, _ = ota.settling_time(TIME, output, HALF, 2 * HALF, STEP, 1.0, 50e-6)
    assert not settled
    assert seconds == 50e-6


def test_a_dead_output_never_settles():
    output = np.full_like(TIME, 0.0)
    seconds, settled, _ = ota.settling_time(TIME, output, HALF, 2 * HALF, STEP, 1.0, 50e-6)
    assert not settled
    assert seconds == 50e-6


def test_a_step_the_wrong_way_never_settles():
    tau = tau_for(6e-6)
    output = settling_wave(TIME, [(HALF, -STEP, tau)])
    seconds, settled, step = ota.settling_time(TIME, output, HALF, 2 * HALF, STEP, 1.0, 50e-6)
    assert step == pytest.approx(-STEP, rel=1e-3)
    assert not settled
    assert seconds == 50e-6


@pytest.mark.parametrize("shortfall, accepted", [(0.5e-6, True), (2e-6, False)])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_settling_window_either_side_of_the_half_period(direction, shortfall, accepted):
    # The window after the named step is cut by the given share of a half period.
    window = HALF * (1 - shortfall)
    if direction == "rise":
        starts = [HALF, HALF + window]
        end = starts[1] + HALF
    else:
        starts = [HALF, 2 * HALF]
        end = starts[1] + window
    time = np.linspace(0, end, 30001)
    time = np.union1d(time, starts)
    output = settling_wave(time, [(starts[0], STEP, tau_for(6e-6)), (starts[1], -STEP, tau_for(6e-6))])
    drive = drive_for(time, starts)
    if accepted:
        steps = ota.settling(time, output, drive, STEP, HALF)
        assert steps[direction][0] * 1e6 == pytest.approx(6.0, abs=0.02)
    else:
        follows = "the next step starts" if direction == "rise" else "the record ends"
        with pytest.raises(ota.PostError, match=rf"{follows} 62\.4998\d us after the {direction} step at .* s, "
                                                "less than the half period of 62.5 us"):
            ota.settling(time, output, drive, STEP, HALF)


def test_a_step_source_that_never_moves_is_refused():
    with pytest.raises(ota.PostError, match="never moves"):
        ota.settling(TIME, np.full_like(TIME, VCM), np.full_like(TIME, VCM), STEP, HALF)


@pytest.mark.parametrize("starts, levels, message", [
    ([HALF], [VCM - 0.064], "rise, not one rise and one fall"),
    ([HALF, 2 * HALF], [VCM - 0.064, VCM - 0.128], "rise, rise, not"),
    ([HALF, 2 * HALF], [VCM + 0.064, VCM + 0.128], "fall, fall, not"),
    ([HALF, 1.5 * HALF, 2 * HALF], [VCM - 0.064, VCM, VCM - 0.064], "rise, fall, rise, not"),
])
def test_anything_but_one_rise_and_one_fall_is_refused(starts, levels, message):
    drive = np.full_like(TIME, VCM)
    for start, level in zip(starts, levels):
        drive[TIME >= start] = level
    with pytest.raises(ota.PostError, match=message):
        ota.settling(TIME, np.full_like(TIME, VCM), drive, STEP, HALF)


# ---------------------------------------------------------------------------
# swing
# ---------------------------------------------------------------------------

LEVELS = VCM + np.arange(-0.45, 0.4501, 0.01)


def gain_curve(high, low, peak_db=68.0):
    """Gain against output level that crosses the 60 dB floor at VCM + high and VCM - low."""
    gain = np.full_like(LEVELS, peak_db)
    upper = LEVELS > VCM
    gain[upper] = peak_db - (peak_db - 60.0) * ((LEVELS[upper] - VCM) / high) ** 4
    lower = LEVELS < VCM
    gain[lower] = peak_db - (peak_db - 60.0) * ((VCM - LEVELS[lower]) / low) ** 4
    return gain


@pytest.mark.parametrize("edge_mv", [295.0, 305.0])
def test_swing_either_side_of_300_mv(edge_mv):
    high, low = ota.swing(LEVELS, gain_curve(edge_mv / 1e3, 0.40), VCM)
    assert high * 1e3 == pytest.approx(edge_mv, abs=1.0)
    assert (min(high, low) * 1e3 >= 300) == (edge_mv >= 300)


@pytest.mark.parametrize("high_mv, low_mv", [(320.0, 380.0), (380.0, 320.0)])
def test_swing_sides_are_kept_apart(high_mv, low_mv):
    high, low = ota.swing(LEVELS, gain_curve(high_mv / 1e3, low_mv / 1e3), VCM)
    assert high * 1e3 == pytest.approx(high_mv, abs=1.0)
    assert low * 1e3 == pytest.approx(low_mv, abs=1.0)


def test_swing_with_low_gain_at_vcm_is_zero():
    assert ota.swing(LEVELS, gain_curve(0.3, 0.3, peak_db=58.0), VCM) == (0.0, 0.0)


def test_swing_beyond_the_sweep_is_its_extent():
    high, low = ota.swing(LEVELS, np.full_like(LEVELS, 70.0), VCM)
    assert high == pytest.approx(LEVELS[-1] - VCM)
    assert low == pytest.approx(VCM - LEVELS[0])


def test_swing_sweep_off_vcm_is_refused():
    with pytest.raises(ota.PostError, match="straddle"):
        ota.swing(LEVELS + 1.0, np.full_like(LEVELS, 70.0), VCM)


# ---------------------------------------------------------------------------
# files and command line
# ---------------------------------------------------------------------------

def write_rows(path, rows, header=None):
    lines = [header] if header else []
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


SETUP = {
    "beta_min": 0.3,
    "vcm": 0.6,
    "step_v": 0.15,
    "half_period_s": 62.5e-6,
    "tran_stop_s": 187.5e-6,
    "tran_max_step_s": 6.25e-9,
    "steps": 2,
    "ac_stop_hz": 1e8,
    "ac_points": 181,
    "swing_points": 91,
    "en_s": 6.25e-6,
    "release_s": 56.25e-6,
    "noise_stop_hz": 1e6,
    "noise_points": 141,
    "band_low_hz": 0.1,
    "band_high_hz": 125,
    "white_hz": 1e5,
    "members": 2,
    "ibias_a": 2.5e-8,
}

# white gain, flicker gain, folded noise in uV
MEMBERS = {"s1_i1": (2.0, 2.0, 10.0), "s3_i1": (3.0, 1.0, 8.0)}

# 100 nV/rtHz white and 10 uV/rtHz of flicker at 1 Hz
WHITE_DENSITY = 100e-9
FLICKER_AT_1HZ = 10e-6
IDD_A = -9.5e-7


def write_setup(folder, members=MEMBERS, **changes):
    setup = dict(SETUP, **changes)
    lines = [f"{name} {value}" for name, value in setup.items() if value is not None]
    lines += [f"member_{name} {' '.join(str(value) for value in values)}" for name, values in members.items()]
    (folder / "ota_setup.txt").write_text("\n".join(lines) + "\n")


def noise_density(frequency, white=WHITE_DENSITY, flicker=FLICKER_AT_1HZ):
    return np.sqrt(white ** 2 + flicker ** 2 / frequency)


def write_run(folder, rise_us=6.0, fall_us=6.0, gbw_khz=500.0, margin=65.0, high_mv=350.0, low_mv=420.0,
              wake_us=WAKE_US):
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder)

    frequency = sweep()
    pole2 = second_pole_for_margin(3000, 200, margin)
    unity = two_pole(frequency, 3000, 200, pole2)
    write_rows(folder / "ota_unity.dat", zip(frequency, unity.real, unity.imag))

    transfer = 1e4 / (1 + 1j * frequency / (BETA * gbw_khz * 1e3 / 1e4))
    write_rows(folder / "ota_transfer.dat", zip(frequency, transfer.real, transfer.imag))

    output = run_wave(TIME, [(HALF, STEP, tau_for(rise_us * 1e-6)), (2 * HALF, -STEP, tau_for(fall_us * 1e-6))], wake_us)
    drive = drive_for(TIME, STARTS)
    write_rows(folder / "ota_tran.dat", tran_rows(TIME, output, drive))

    gain = 10 ** (gain_curve(high_mv / 1e3, low_mv / 1e3) / 20)
    write_rows(folder / "ota_swing_dc.dat", zip(np.full_like(LEVELS, 1.2), LEVELS), "# output level")
    write_rows(folder / "ota_swing_ac.dat", zip(np.full_like(LEVELS, 0.1), gain, 0 * gain), "# frequency, loop gain")

    frequency = sweep(stop=1e6)
    write_rows(folder / "ota_noise.dat", zip(frequency, noise_density(frequency)))
    (folder / "ota_idd.txt").write_text(f"idd_a {IDD_A}\n")
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "erisc.post.ota"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        if line.startswith("# "):
            values.setdefault("#", []).append(line[2:])
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return done.returncode, values, done.stderr


def test_complete_run_prints_every_figure(tmp_path):
    code, values, _ = run_post(write_run(tmp_path / "run"))
    assert code == 0
    assert values["settle_us"] == pytest.approx(6.0, abs=0.02)
    assert values["gbw_khz"] == pytest.approx(500.0, rel=3e-3)
    assert values["pm_deg"] == pytest.approx(65.0, abs=0.1)
    assert values["swing_mv"] == pytest.approx(350.0, abs=1.0)
    assert values["swing_low_mv"] == pytest.approx(420.0, abs=1.0)
    assert values["settled"] == 1
    assert values["wake_us"] == pytest.approx(12.0, abs=0.02)
    assert values["woke"] == 1
    assert values["parked_mv"] == 0
    assert values["idd_ratio"] == pytest.approx(38.0, rel=1e-9)
    assert values["noise_uv"] == pytest.approx(67.51, rel=1e-3)


# ---------------------------------------------------------------------------
# wake
# ---------------------------------------------------------------------------

def write_wake(folder, output, enable=None):
    drive = drive_for(TIME, STARTS)
    write_rows(folder / "ota_tran.dat", tran_rows(TIME, output, drive, enable))


def steady_wave(wake_us=WAKE_US):
    return run_wave(TIME, [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(6e-6))], wake_us)


@pytest.mark.parametrize("wake_us", [19.9, 20.1])
def test_wake_either_side_of_20_us(tmp_path, wake_us):
    folder = write_run(tmp_path / "run", wake_us=wake_us)
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["wake_us"] == pytest.approx(wake_us, abs=0.02)
    assert values["woke"] == 1


@pytest.mark.parametrize("excursion_mv, wake_us", [(9.8, 12.0), (10.2, 30.0)])
def test_wake_takes_the_last_entry_into_the_band(tmp_path, excursion_mv, wake_us):
    # 1 us away from the settled level, 29 to 30 us after the EN edge
    folder = write_run(tmp_path / "run")
    output = steady_wave()
    late = (TIME >= EN_AT + EN_EDGE / 2 + 29e-6) & (TIME < EN_AT + EN_EDGE / 2 + 30e-6)
    output[late] = VCM + excursion_mv * 1e-3
    write_wake(folder, output)
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["wake_us"] == pytest.approx(wake_us, abs=0.02)
    assert values["woke"] == 1


@pytest.mark.parametrize("ramp_mv, woke", [(19.0, True), (21.0, False)])
def test_wake_drifting_in_the_tail_either_side_of_the_band(tmp_path, ramp_mv, woke):
    # The tail is the last 2.5 us of the window, and a ramp across it swings
    # half its height either side of its mean.
    folder = write_run(tmp_path / "run")
    output = steady_wave()
    tail = (TIME >= RELEASE_AT - 2.5e-6) & (TIME <= RELEASE_AT)
    output[tail] = VCM + ramp_mv * 1e-3 * ((TIME[tail] - (RELEASE_AT - 2.5e-6)) / 2.5e-6 - 0.5)
    write_wake(folder, output)
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["woke"] == (1 if woke else 0)
    if not woke:
        assert values["wake_us"] == pytest.approx(50.0 - EN_EDGE / 2 * 1e6, abs=1e-4)


@pytest.mark.parametrize("level_mv, woke", [(49.0, True), (51.0, False)])
def test_wake_level_either_side_of_its_band_around_vcm(tmp_path, level_mv, woke):
    folder = write_run(tmp_path / "run")
    output = steady_wave()
    early = TIME < HALF
    output[early] = wake_wave(TIME[early], WAKE_US, level=VCM + level_mv * 1e-3)
    write_wake(folder, output)
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["woke"] == (1 if woke else 0)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_an_output_that_stays_at_a_rail_never_wakes(tmp_path, level):
    # A dead bias leaves OUT at VSS, where power-down parked it.
    folder = write_run(tmp_path / "run")
    output = steady_wave()
    output[(TIME >= EN_AT + EN_EDGE / 2) & (TIME < HALF)] = level
    write_wake(folder, output)
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["woke"] == 0
    assert values["wake_us"] == pytest.approx(49.96875, abs=1e-4)
    assert values["settle_us"] == pytest.approx(6.0, abs=0.02)


@pytest.mark.parametrize("parked_mv, accepted", [(9.9, True), (10.1, False)])
def test_out_parked_either_side_of_its_band(tmp_path, parked_mv, accepted):
    folder = write_run(tmp_path / "run")
    output = steady_wave()
    early = TIME < HALF
    output[early] = wake_wave(TIME[early], WAKE_US, parked=parked_mv * 1e-3)
    write_wake(folder, output)
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["parked_mv"] == pytest.approx(parked_mv, rel=1e-6)
        assert values["woke"] == 1
    else:
        # not parked: the wake prints its window from the EN edge to the
        # release and woke = 0, and the run's other figures stand
        assert code == 0
        assert values["woke"] == 0
        assert values["wake_us"] == pytest.approx(49.96875, abs=1e-4)
        assert values["parked_mv"] == pytest.approx(parked_mv, rel=1e-6)
        assert "settle_us" in values and "idd_ratio" in values


@pytest.mark.parametrize("rise_v, accepted", [(0.51, True), (0.49, False)])
def test_enable_rise_either_side_of_half_a_volt(tmp_path, rise_v, accepted):
    folder = write_run(tmp_path / "run")
    write_wake(folder, steady_wave(), enable_for(TIME, high=rise_v))
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["wake_us"] == pytest.approx(12.0, abs=0.02)
    else:
        assert code != 0
        assert "wake_us" not in values
        assert f"EN goes from 0 V to {rise_v} V, not a rise of at least 0.5 V" in message


def test_record_starting_with_enable_high_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    write_wake(folder, steady_wave(), enable_for(TIME, at=-1e-6))
    code, values, message = run_post(folder)
    assert code != 0
    assert "wake_us" not in values
    assert "EN goes from 1.2 V to 1.2 V, not a rise" in message


@pytest.mark.parametrize("shift_s, accepted", [(20e-9, True), (40e-9, False)])
def test_enable_edge_either_side_of_the_setup_time(tmp_path, shift_s, accepted):
    # The middle of the edge lies 31.25 ns after the stated time, and 62.5 ns
    # (1e-3 of the half period) is allowed.
    folder = write_run(tmp_path / "run")
    write_setup(folder, en_s=EN_AT - shift_s)
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["wake_us"] == pytest.approx(12.0, abs=0.02)
    else:
        assert code != 0
        assert "wake_us" not in values
        assert "ota_tran.dat: EN rises at 6.28125e-06 s, not at the testbench's 6.21e-06 s" in message


def test_too_few_points_before_the_enable_edge_are_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    at = 9 * (TIME[1] - TIME[0]) - EN_EDGE / 2
    write_setup(folder, en_s=at)
    output = steady_wave()
    output[TIME >= at] = VCM
    write_wake(folder, output, enable_for(TIME, at=at))
    code, values, message = run_post(folder)
    assert code != 0
    assert "wake_us" not in values
    assert "fewer than 10 points before the EN edge" in message


@pytest.mark.parametrize("points, message", [
    (8, "fewer than 10 points from the EN edge"),
    (150, "fewer than 10 points in the last 5% of the wake window"),
    (400, None),
])
def test_wake_window_and_tail_point_counts(tmp_path, points, message):
    # The edge is measured at 6.28125 us, and rows are 6.25 ns apart.
    folder = write_run(tmp_path / "run")
    write_setup(folder, release_s=EN_AT + EN_EDGE / 2 + points * 6.25e-9)
    code, values, stderr = run_post(folder)
    if message is None:
        assert code == 0
        assert values["woke"] == 0
        assert values["wake_us"] == pytest.approx(2.5, abs=1e-4)
    else:
        assert code != 0
        assert "wake_us" not in values
        assert message in stderr


@pytest.mark.parametrize("changes, message", [
    ({"release_s": 6.25e-6}, "EN at 6.25e-06 s, release at 6.25e-06 s and stop at 0.0001875 s are not in order"),
    ({"release_s": 2e-4}, "release at 0.0002 s and stop at 0.0001875 s are not in order"),
    ({"white_hz": 100}, "white point 100 Hz and sweep end 1e+06 Hz are not in order"),
    ({"noise_stop_hz": 5e4}, "white point 100000 Hz and sweep end 50000 Hz are not in order"),
    ({"band_low_hz": 125}, "band 125 to 125 Hz"),
    ({"en_s": None}, "no value for en_s"),
    ({"noise_points": 140.5}, "noise_points 140.5 is not a whole count"),
    ({"ibias_a": 0.0}, "ibias_a 0.0 is not positive"),
    ({"ibias_a": None}, "no value for ibias_a"),
])
def test_garbled_wake_or_noise_setup_is_refused(tmp_path, changes, message):
    folder = write_run(tmp_path / "run")
    write_setup(folder, **changes)
    code, values, stderr = run_post(folder)
    assert code != 0
    assert values == {}
    assert message in stderr


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("per_decade", [20, 3])
def test_band_power_of_a_flat_density_by_hand(per_decade):
    # (100 nV/rtHz)^2 x (125 - 0.1) Hz = 1.249e-12 V^2, whether or not 125 Hz is a point
    frequency = sweep(per_decade, stop=1e6)
    density = np.full_like(frequency, 100e-9)
    assert ota.band_power(frequency, density, 0.1, 125) == pytest.approx(1.249e-12, rel=1e-12)


@pytest.mark.parametrize("per_decade", [20, 3])
def test_band_power_of_a_flicker_density_by_hand(per_decade):
    # 1e-10 V^2 / f integrates to 1e-10 x ln(125 / 0.1) = 7.1309e-10 V^2
    frequency = sweep(per_decade, stop=1e6)
    density = np.sqrt(1e-10 / frequency)
    assert ota.band_power(frequency, density, 0.1, 125) == pytest.approx(1e-10 * math.log(1250), rel=1e-12)
    assert 1e-10 * math.log(1250) == pytest.approx(7.1309e-10, rel=1e-4)


@pytest.mark.parametrize("low, high, accepted", [
    (0.1 * (1 - 0.5e-6), 125, True),
    (0.1 * (1 - 2e-6), 125, False),
    (0.1, 1e6 * (1 + 0.5e-6), True),
    (0.1, 1e6 * (1 + 2e-6), False),
])
def test_band_ends_either_side_of_the_sweep_ends(low, high, accepted):
    frequency = sweep(stop=1e6)
    density = np.full_like(frequency, 100e-9)
    if accepted:
        assert ota.band_power(frequency, density, low, high) == pytest.approx(1e-14 * (min(high, 1e6) - max(low, 0.1)),
                                                                              rel=1e-9)
    else:
        with pytest.raises(ota.PostError, match="does not cover"):
            ota.band_power(frequency, density, low, high)


@pytest.mark.parametrize("shortfall, accepted", [(5e-7, True), (2e-6, False)])
def test_noise_sweep_end_either_side_of_the_stop_frequency(tmp_path, shortfall, accepted):
    folder = write_run(tmp_path / "run")
    frequency = sweep(stop=1e6)
    frequency[-1] *= 1 - shortfall
    write_rows(folder / "ota_noise.dat", zip(frequency, noise_density(frequency)))
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["noise_in_uv"] == pytest.approx(26.727, rel=1e-4)
    else:
        assert code != 0
        assert "noise_uv" not in values
        assert "not at the testbench's 1e+06 Hz" in message


@pytest.mark.parametrize("at, accepted", [
    (1e6 * (1 + 0.5e-6), True), (1e6 * (1 + 2e-6), False), (0.1 * (1 - 0.5e-6), True), (0.1 * (1 - 2e-6), False),
])
def test_density_at_either_side_of_the_sweep_ends(at, accepted):
    frequency = sweep(stop=1e6)
    density = np.sqrt(1e-10 / frequency)
    if accepted:
        assert ota.density_at(frequency, density, at) == pytest.approx(math.sqrt(1e-10 / at), rel=1e-5)
    else:
        with pytest.raises(ota.PostError, match="lies outside the sweep"):
            ota.density_at(frequency, density, at)


def test_density_at_between_points_is_log_log():
    # 1/f power is a straight line in log-log, so 3 points a decade give it exactly
    frequency = sweep(3, stop=1e6)
    density = np.sqrt(1e-10 / frequency)
    assert ota.density_at(frequency, density, 125.0) == pytest.approx(math.sqrt(1e-10 / 125), rel=1e-12)


def test_band_power_needs_the_whole_band():
    frequency = sweep(stop=1e6)[1:]
    with pytest.raises(ota.PostError, match="does not cover 0.1 to 125 Hz"):
        ota.band_power(frequency, np.full_like(frequency, 100e-9), 0.1, 125)


@pytest.mark.parametrize("excess, accepted", [(0.5e-6, True), (2e-6, False)])
def test_white_floor_either_side_of_the_band_total(excess, accepted):
    # A flat density, raised at the white point by the given share of its power.
    frequency = sweep(stop=1e6)
    density = np.full_like(frequency, 100e-9)
    density[frequency == 1e5] *= math.sqrt(1 + excess)
    assert np.count_nonzero(frequency == 1e5) == 1
    if accepted:
        total, white, flicker = ota.noise_split(frequency, density, 0.1, 125, 1e5)
        assert total == pytest.approx(math.sqrt(1.249e-12), rel=1e-9)
        assert white == pytest.approx(total, rel=1e-6)
        assert flicker == 0
    else:
        with pytest.raises(ota.PostError, match="so that point is not in the white floor"):
            ota.noise_split(frequency, density, 0.1, 125, 1e5)


def hand_noise():
    """Total, white and flicker noise in uV of noise_density(), in closed form."""
    total = WHITE_DENSITY ** 2 * 124.9 + FLICKER_AT_1HZ ** 2 * math.log(1250)
    white = (WHITE_DENSITY ** 2 + FLICKER_AT_1HZ ** 2 / 1e5) * 124.9
    return math.sqrt(total) * 1e6, math.sqrt(white) * 1e6, math.sqrt(total - white) * 1e6


def test_whole_run_noise_figures_by_hand(tmp_path):
    total, white, flicker = hand_noise()
    assert (total, white, flicker) == pytest.approx((26.727, 1.1721, 26.701), rel=1e-4)
    code, values, _ = run_post(write_run(tmp_path / "run"))
    assert code == 0
    assert values["noise_in_uv"] == pytest.approx(total, rel=1e-4)
    assert values["noise_white_uv"] == pytest.approx(white, rel=1e-5)
    assert values["noise_flicker_uv"] == pytest.approx(flicker, rel=1e-4)

    # s1_i1: sqrt((2 x 26.701)^2 + 2^2 x (1.1721^2 + 10^2)), s3_i1: sqrt(26.701^2 + 3^2 x (1.1721^2 + 8^2))
    s1_i1 = math.sqrt((2 * flicker) ** 2 + 4 * (white ** 2 + 100))
    s3_i1 = math.sqrt(flicker ** 2 + 9 * (white ** 2 + 64))
    assert (s1_i1, s3_i1) == pytest.approx((57.07, 36.07), rel=1e-3)
    assert values["noise_uv"] == pytest.approx(67.51, rel=1e-3)
    assert values["noise_uv"] == pytest.approx(math.hypot(s1_i1, s3_i1), rel=1e-4)
    assert values["folded_uv"] == pytest.approx(24.0, rel=1e-9)
    assert values["#"] == [f"the largest share of noise_uv is that of s1_i1, {s1_i1:.2f} uV"]


@pytest.mark.parametrize("order", [("s1_i1", "s3_i1"), ("s3_i1", "s1_i1")])
@pytest.mark.parametrize("worst", ["s1_i1", "s3_i1"])
def test_noise_names_the_largest_member_in_either_order(tmp_path, order, worst):
    # The other member gets gains of a third, so it is well below.
    folder = write_run(tmp_path / "run")
    figures = {name: MEMBERS[name] if name == worst else (1.0, 0.5, 3.0) for name in order}
    write_setup(folder, members=figures)
    code, values, _ = run_post(folder)
    assert code == 0
    _, white, flicker = hand_noise()
    gain_white, gain_flicker, folded = MEMBERS[worst]
    expected = math.sqrt((gain_flicker * flicker) ** 2 + gain_white ** 2 * (white ** 2 + folded ** 2))
    other = math.sqrt((0.5 * flicker) ** 2 + 1.0 * (white ** 2 + 3.0 ** 2))
    assert values["noise_uv"] == pytest.approx(math.hypot(expected, other), rel=1e-4)
    assert values["folded_uv"] == pytest.approx(gain_white * folded, rel=1e-9)
    assert values["#"] == [f"the largest share of noise_uv is that of {worst}, {expected:.2f} uV"]


def test_member_noise_of_folded_noise_alone_in_either_order():
    members = {"s1_i1": {"white_gain": 2.0, "flicker_gain": 1.0, "folded_uv": 10.0},
               "s2_i1": {"white_gain": 1.5, "flicker_gain": 1.0, "folded_uv": 14.0}}
    for names in (["s1_i1", "s2_i1"], ["s2_i1", "s1_i1"]):
        noise = ota.member_noise({name: members[name] for name in names}, 0.0, 0.0)
        assert noise["s1_i1"] == pytest.approx(20.0)
        assert noise["s2_i1"] == pytest.approx(21.0)
        assert max(noise, key=noise.get) == "s2_i1"


@pytest.mark.parametrize("members, message", [
    ({"s1_i1": (2.0, 2.0, 10.0)}, "1 member lines, the testbench states 2"),
    ({"s1_i1": (2.0, 2.0, 10.0), "s3_i1": (3.0, 1.0)}, "member_s3_i1 has 2 values, expected 3"),
    ({"s1_i1": (2.0, 2.0, 10.0), "s3_i1": (3.0, 0.0, 8.0)}, "flicker_gain 0 of member_s3_i1 is not positive"),
    ({"s1_i1": (2.0, 2.0, 10.0), "s3_i1": (3.0, 1.0, "x")}, "'x' is not a number"),
    ({"s1_i1": (2.0, 2.0, 10.0), "s3_i1": ()}, "no value for member_s3_i1"),
])
def test_missing_or_garbled_member_line_is_refused(tmp_path, members, message):
    folder = write_run(tmp_path / "run")
    write_setup(folder, members=members)
    code, values, stderr = run_post(folder)
    assert code != 0
    assert values == {}
    assert message in stderr


def test_member_line_given_twice_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    with open(folder / "ota_setup.txt", "a") as stream:
        stream.write("member_s1_i1 2.0 2.0 10.0\n")
    code, values, stderr = run_post(folder)
    assert code != 0
    assert values == {}
    assert "member_s1_i1 given twice" in stderr


def test_noise_record_shorter_than_the_setup_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep(stop=1e5)
    write_rows(folder / "ota_noise.dat", zip(frequency, noise_density(frequency)))
    code, values, message = run_post(folder)
    assert code != 0
    assert "noise_uv" not in values and "noise_in_uv" not in values
    assert "wake_us" in values
    assert "ota_noise.dat: 121 rows, the testbench wrote 141" in message


def test_noise_sweep_ending_short_of_its_stop_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep(stop=1e5)
    write_rows(folder / "ota_noise.dat", zip(frequency, noise_density(frequency)))
    write_setup(folder, noise_points=121)
    code, values, message = run_post(folder)
    assert code != 0
    assert "noise_uv" not in values
    assert "ota_noise.dat: the sweep ends at 100000 Hz, not at the testbench's 1e+06 Hz" in message


@pytest.mark.parametrize("damage, message", [
    ("zero", "the density is not positive at some frequency"),
    ("swap", "frequencies are not positive and rising"),
])
def test_noise_record_with_bad_points_is_refused(tmp_path, damage, message):
    folder = write_run(tmp_path / "run")
    frequency = sweep(stop=1e6)
    density = noise_density(frequency)
    if damage == "zero":
        density[50] = 0.0
    else:
        frequency[[50, 51]] = frequency[[51, 50]]
    write_rows(folder / "ota_noise.dat", zip(frequency, density))
    code, values, stderr = run_post(folder)
    assert code != 0
    assert "noise_uv" not in values
    assert f"ota_noise.dat: {message}" in stderr


def test_noise_sweep_starting_above_the_band_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep(stop=1e6)[2:]
    write_rows(folder / "ota_noise.dat", zip(frequency, noise_density(frequency)))
    write_setup(folder, noise_points=len(frequency))
    code, values, stderr = run_post(folder)
    assert code != 0
    assert "noise_uv" not in values
    assert "does not cover 0.1 to 125 Hz" in stderr


# ---------------------------------------------------------------------------
# current over bias
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ibias_a, idd_a, ratio", [(1.7e-8, -6.5e-7, 38.235294), (3.5e-8, -1.3e-6, 37.142857)])
def test_current_ratio_divides_by_the_bias_of_the_run(tmp_path, ibias_a, idd_a, ratio):
    folder = write_run(tmp_path / "run")
    write_setup(folder, ibias_a=ibias_a)
    (folder / "ota_idd.txt").write_text(f"idd_a {idd_a}\n")
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["idd_ratio"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    ("idd_a\n", "expected 'name value', got 'idd_a'"),
    ("", "no value for idd_a"),
    ("idd_a -9.5e-7 A\n", "'A' is not a number"),
    ("idd -9.5e-7\n", "unknown name 'idd'"),
])
def test_garbled_current_record_is_refused(tmp_path, text, message):
    folder = write_run(tmp_path / "run")
    (folder / "ota_idd.txt").write_text(text)
    code, values, stderr = run_post(folder)
    assert code != 0
    assert "idd_ratio" not in values
    assert "noise_uv" in values
    assert message in stderr


# ---------------------------------------------------------------------------
# worse of two unequal values, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise_us, fall_us", [(6.0, 14.0), (14.0, 6.0)])
def test_whole_run_settling_is_the_slower_step(tmp_path, rise_us, fall_us):
    code, values, _ = run_post(write_run(tmp_path / "run", rise_us=rise_us, fall_us=fall_us))
    assert code == 0
    assert values["settle_us"] == pytest.approx(14.0, abs=0.03)
    assert values["settle_rise_us"] == pytest.approx(rise_us, abs=0.03)
    assert values["settle_fall_us"] == pytest.approx(fall_us, abs=0.03)
    assert values["settled"] == 1


@pytest.mark.parametrize("high_mv, low_mv", [(420.0, 280.0), (280.0, 420.0)])
def test_whole_run_swing_is_the_smaller_side(tmp_path, high_mv, low_mv):
    code, values, _ = run_post(write_run(tmp_path / "run", high_mv=high_mv, low_mv=low_mv))
    assert code == 0
    assert values["swing_mv"] == pytest.approx(280.0, abs=1.0)
    assert values["swing_high_mv"] == pytest.approx(high_mv, abs=1.0)
    assert values["swing_low_mv"] == pytest.approx(low_mv, abs=1.0)


# ---------------------------------------------------------------------------
# records shorter than the testbench wrote
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cut_s", [2 * 62.5e-6 + 1e-6, 2 * 62.5e-6 - 1e-6])
def test_transient_cut_short_is_refused(tmp_path, cut_s):
    folder = write_run(tmp_path / "run", rise_us=6.0, fall_us=14.0)
    kept = TIME <= cut_s
    output = run_wave(TIME, [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(14e-6))])
    write_rows(folder / "ota_tran.dat", tran_rows(TIME[kept], output[kept], drive_for(TIME, STARTS)[kept]))
    code, values, message = run_post(folder)
    assert code != 0
    assert "settle_us" not in values and "settled" not in values
    assert "before the testbench's stop time 0.0001875 s" in message


def test_testbench_stopping_early_after_the_fall_is_refused(tmp_path):
    # The testbench stops 20 us after the falling step and says so, which the
    # stop-time check alone accepts.
    folder = write_run(tmp_path / "run")
    stop = 2 * HALF + 20e-6
    write_setup(folder, tran_stop_s=stop)
    kept = TIME <= stop * (1 + 1e-12)
    output = run_wave(TIME, [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(6e-6))])
    write_rows(folder / "ota_tran.dat", tran_rows(TIME[kept], output[kept], drive_for(TIME, STARTS)[kept]))
    code, values, message = run_post(folder)
    assert code != 0
    assert "settle_us" not in values and "settle_fall_us" not in values
    assert "the record ends 20 us after the fall step at 0.000125 s, less than the half period of 62.5 us" in message


def test_fall_early_after_the_rise_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    starts = [HALF, HALF + 20e-6]
    output = run_wave(TIME, [(starts[0], STEP, tau_for(6e-6)), (starts[1], -STEP, tau_for(6e-6))])
    write_rows(folder / "ota_tran.dat", tran_rows(TIME, output, drive_for(TIME, starts)))
    code, values, message = run_post(folder)
    assert code != 0
    assert "settle_rise_us" not in values
    assert "the next step starts 20 us after the rise step at 6.25e-05 s" in message


def test_transient_with_middle_rows_cut_is_refused(tmp_path):
    # 1 us cut out of the falling step keeps the first and last times.
    folder = write_run(tmp_path / "run")
    output = run_wave(TIME, [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(6e-6))])
    kept = (TIME < 2 * HALF + 2e-6) | (TIME > 2 * HALF + 3e-6)
    write_rows(folder / "ota_tran.dat", tran_rows(TIME[kept], output[kept], drive_for(TIME, STARTS)[kept]))
    code, values, message = run_post(folder)
    assert code != 0
    assert "settle_us" not in values
    assert "ota_tran.dat: rows 1.0125e-06 s apart after 0.00012699375 s" in message
    assert "steps at most 6.25e-09 s, so rows are missing" in message


@pytest.mark.parametrize("slack, accepted", [(0.5e-3, True), (2e-3, False)])
def test_transient_gap_either_side_of_the_largest_step(tmp_path, slack, accepted):
    folder = write_run(tmp_path / "run")
    write_setup(folder, tran_max_step_s=6.25e-9 / (1 + slack))
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["settle_us"] == pytest.approx(6.0, abs=0.02)
    else:
        assert code != 0
        assert "settle_us" not in values
        assert "so rows are missing" in message


@pytest.mark.parametrize("shortfall, accepted", [(5e-7, True), (2e-6, False)])
def test_transient_end_either_side_of_the_stop_time(tmp_path, shortfall, accepted):
    folder = write_run(tmp_path / "run")
    time = TIME * (1 - shortfall)
    output = run_wave(time, [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(6e-6))])
    write_rows(folder / "ota_tran.dat", tran_rows(time, output, drive_for(time, STARTS)))
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["settle_us"] == pytest.approx(6.0, abs=0.02)
    else:
        assert code != 0
        assert "settle_us" not in values
        assert "before the testbench's stop time 0.0001875 s" in message


@pytest.mark.parametrize("shortfall, accepted", [(5e-7, True), (2e-6, False)])
def test_sweep_end_either_side_of_the_stop_frequency(tmp_path, shortfall, accepted):
    folder = write_run(tmp_path / "run")
    frequency = sweep() * (1 - shortfall)
    loop = 1e4 / (1 + 1j * frequency / 15.0)
    write_rows(folder / "ota_transfer.dat", zip(frequency, loop.real, loop.imag))
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["gbw_khz"] == pytest.approx(500.0, rel=3e-3)
    else:
        assert code != 0
        assert "gbw_khz" not in values
        assert "not at the testbench's 1e+08 Hz" in message


def test_unity_loop_cut_before_its_second_crossing_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep()
    loop = shaped_loop(frequency, [(1.23e5, 70.0), (1.37e6, 40.0)])
    write_rows(folder / "ota_unity.dat", zip(frequency, loop.real, loop.imag))
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["pm_deg"] == pytest.approx(40.0, abs=0.5)

    kept = frequency <= 600e3
    write_rows(folder / "ota_unity.dat", zip(frequency[kept], loop.real[kept], loop.imag[kept]))
    code, values, message = run_post(folder)
    assert code != 0
    assert "pm_deg" not in values
    assert f"ota_unity.dat: {np.count_nonzero(kept)} rows, the testbench wrote 181" in message


def test_sweep_ending_short_of_its_stop_frequency_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep(stop=1e7)
    loop = 1e4 / (1 + 1j * frequency / 15.0)
    write_rows(folder / "ota_transfer.dat", zip(frequency, loop.real, loop.imag))
    write_setup(folder, ac_points=161)
    code, values, message = run_post(folder)
    assert code != 0
    assert "gbw_khz" not in values
    assert "ends at 1e+07 Hz, not at the testbench's 1e+08 Hz" in message


def test_loop_gain_above_0_db_at_the_sweep_end_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep()
    loop = shaped_loop(frequency, [(1.23e5, 70.0)])
    loop[-3:] = 1.5
    write_rows(folder / "ota_unity.dat", zip(frequency, loop.real, loop.imag))
    code, values, message = run_post(folder)
    assert code != 0
    assert "pm_deg" not in values
    assert "still at or above 0 dB at 1e+08 Hz" in message


@pytest.mark.parametrize("name", ["ota_swing_dc.dat", "ota_swing_ac.dat"])
def test_swing_sweep_cut_short_is_refused(tmp_path, name):
    folder = write_run(tmp_path / "run")
    lines = (folder / name).read_text().splitlines()
    (folder / name).write_text("\n".join(lines[:-1]) + "\n")
    code, values, message = run_post(folder)
    assert code != 0
    assert "swing_mv" not in values
    assert f"{name}: 90 rows, the testbench wrote 91" in message


@pytest.mark.parametrize("point, level, shown", [
    (80, 1e-6, "from 0.94 V at point 80 to 1e-06 V at point 81"),
    (0, 1.2, "from 1.2 V at point 1 to 0.16 V at point 2"),
    (90, 0.15, "from 1.04 V at point 90 to 0.15 V at point 91"),
])
def test_swing_point_out_of_order_is_refused(tmp_path, point, level, shown):
    # point 81 at 1 uV is an output parked at VSS, as in power-down
    folder = write_run(tmp_path / "run")
    levels = LEVELS.copy()
    levels[point] = level
    write_rows(folder / "ota_swing_dc.dat", zip(np.full_like(levels, 1.2), levels), "# output level")
    code, values, message = run_post(folder)
    assert code != 0
    assert "swing_mv" not in values
    assert f"ota_swing_dc.dat: the output level goes {shown}" in message


@pytest.mark.parametrize("rise_v, holds", [(1e-6, True), (0.0, False), (-1e-6, False)])
def test_swing_levels_must_rise_at_every_point(tmp_path, rise_v, holds):
    folder = write_run(tmp_path / "run")
    levels = LEVELS.copy()
    levels[46] = levels[45] + rise_v
    write_rows(folder / "ota_swing_dc.dat", zip(np.full_like(levels, 1.2), levels), "# output level")
    code, values, message = run_post(folder)
    assert (code == 0) is holds
    assert ("swing_mv" in values) is holds
    if not holds:
        assert "at point 46" in message


@pytest.mark.parametrize("rise", [True, False])
def test_a_step_that_never_settles_prints_the_half_period_of_the_setup(tmp_path, rise):
    folder = write_run(tmp_path / "run")
    steps = [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(6e-6))]
    k = 0 if rise else 1
    steps[k] = (steps[k][0], steps[k][1], 200e-6)
    write_rows(folder / "ota_tran.dat", tran_rows(TIME, run_wave(TIME, steps), drive_for(TIME, STARTS)))
    code, values, _ = run_post(folder)
    assert code == 0
    assert values["settled"] == 0
    assert values["settle_us"] == 62.5
    assert values["settle_rise_us" if rise else "settle_fall_us"] == 62.5
    assert values["settle_fall_us" if rise else "settle_rise_us"] == pytest.approx(6.0, abs=0.02)


# ---------------------------------------------------------------------------
# other refusals
# ---------------------------------------------------------------------------

def test_transient_under_100_rows_is_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    time = np.linspace(0, 187.5e-6, 99)
    drive = drive_for(time, STARTS)
    write_rows(folder / "ota_tran.dat", tran_rows(time, np.full_like(time, VCM), drive))
    code, values, message = run_post(folder)
    assert code != 0
    assert "settle_us" not in values
    assert "ota_tran.dat: 99 rows, at least 100 needed" in message


@pytest.mark.parametrize("column", [2, 4])
def test_time_columns_that_differ_are_refused(tmp_path, column):
    folder = write_run(tmp_path / "run")
    output = run_wave(TIME, [(HALF, STEP, tau_for(6e-6)), (2 * HALF, -STEP, tau_for(6e-6))])
    table = np.array(list(tran_rows(TIME, output, drive_for(TIME, STARTS))))
    table[:, column] *= 1.001
    write_rows(folder / "ota_tran.dat", table)
    code, values, message = run_post(folder)
    assert code != 0
    assert "settle_us" not in values and "wake_us" not in values
    assert "ota_tran.dat: the three time columns differ" in message


@pytest.mark.parametrize("beta, accepted", [(1.0, True), (1.0001, False), (0.0, False), (-0.3, False)])
def test_beta_outside_0_to_1_is_refused(tmp_path, beta, accepted):
    folder = write_run(tmp_path / "run")
    write_setup(folder, beta_min=beta)
    code, values, message = run_post(folder)
    if accepted:
        assert code == 0
        assert values["gbw_khz"] == pytest.approx(150.0, rel=3e-3)
    else:
        assert code != 0
        assert values == {}
        assert f"beta_min {beta} is outside (0, 1]" in message


def test_frequencies_out_of_order_are_refused(tmp_path):
    folder = write_run(tmp_path / "run")
    lines = (folder / "ota_unity.dat").read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    (folder / "ota_unity.dat").write_text("\n".join(lines) + "\n")
    code, values, message = run_post(folder)
    assert code != 0
    assert "pm_deg" not in values
    assert "ota_unity.dat: frequencies are not positive and rising" in message


@pytest.mark.parametrize("changes, message", [
    ({"half_period_s": None}, "no value for half_period_s"),
    ({"tran_stop_s": None}, "no value for tran_stop_s"),
    ({"ac_stop_hz": None}, "no value for ac_stop_hz"),
    ({"steps": 3}, "states 3 steps"),
    ({"ac_points": 180.5}, "ac_points 180.5 is not a whole count"),
    ({"swing_points": 0}, "swing_points 0 is not a whole count"),
    ({"tran_stop_s": -1e-6}, "tran_stop_s -1e-06 is not positive"),
    ({"tran_max_step_s": None}, "no value for tran_max_step_s"),
    ({"tran_max_step_s": 0.0}, "tran_max_step_s 0.0 is not positive"),
])
def test_garbled_setup_is_refused(tmp_path, changes, message):
    folder = write_run(tmp_path / "run")
    write_setup(folder, **changes)
    code, values, stderr = run_post(folder)
    assert code != 0
    assert values == {}
    assert message in stderr


@pytest.mark.parametrize("name, figure", [
    ("ota_unity.dat", "pm_deg"),
    ("ota_transfer.dat", "gbw_khz"),
    ("ota_tran.dat", "settle_us"),
    ("ota_tran.dat", "wake_us"),
    ("ota_noise.dat", "noise_uv"),
    ("ota_idd.txt", "idd_ratio"),
    ("ota_swing_ac.dat", "swing_mv"),
    ("ota_swing_dc.dat", "swing_mv"),
])
def test_missing_file_fails_and_prints_no_figure(tmp_path, name, figure):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    code, values, message = run_post(folder)
    assert code != 0
    assert figure not in values
    assert f"{name}: no such file" in message


@pytest.mark.parametrize("name, figure, damage, message", [
    ("ota_unity.dat", "pm_deg", "1.0 2.0 garbage\n", "line 182: 'garbage' is not a number"),
    ("ota_transfer.dat", "gbw_khz", "1.0 2.0\n", "2 columns, expected 3"),
    ("ota_tran.dat", "settle_us", "1e-3 nan 1e-3 0.6 1e-3 1.2\n", "'nan' is not finite"),
    ("ota_tran.dat", "wake_us", "1e-3 0.6 1e-3 0.6\n", "4 columns, expected 6"),
    ("ota_noise.dat", "noise_uv", "1e6 garbage\n", "line 142: 'garbage' is not a number"),
    ("ota_noise.dat", "noise_uv", "2e6 1e-7\n", "142 rows, the testbench wrote 141"),
    ("ota_idd.txt", "idd_ratio", "idd_a 1e-6\n", "ota_idd.txt line 2: idd_a given twice"),
    ("ota_swing_ac.dat", "swing_mv", "0.1 1000 0\n", "92 rows, the testbench wrote 91"),
])
def test_garbled_file_fails_and_prints_no_figure(tmp_path, name, figure, damage, message):
    folder = write_run(tmp_path / "run")
    with open(folder / name, "a") as stream:
        stream.write(damage)
    code, values, stderr = run_post(folder)
    assert code != 0
    assert figure not in values
    assert message in stderr


@pytest.mark.parametrize("line, message", [
    ("vcm 0.6\nstep_mv 150\n", "ota_setup.txt line 3: unknown name 'step_mv'"),
    ("vcm 0.6\nsteps 2\n", "ota_setup.txt line 8: steps given twice"),
    ("vcm 0.6 0.7\n", "ota_setup.txt line 2: expected 'name value', got 'vcm 0.6 0.7'"),
])
def test_unknown_or_repeated_setup_line_is_refused(tmp_path, line, message):
    folder = write_run(tmp_path / "run")
    text = (folder / "ota_setup.txt").read_text()
    (folder / "ota_setup.txt").write_text(text.replace("vcm 0.6\n", line, 1))
    code, values, stderr = run_post(folder)
    assert code != 0
    assert values == {}
    assert message in stderr


def test_missing_setup_value_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    write_setup(folder, step_v=None)
    code, values, message = run_post(folder)
    assert code != 0
    assert values == {}
    assert "no value for step_v" in message


def test_transfer_loop_without_crossing_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    frequency = sweep()
    flat = 0.5 + 0 * frequency
    write_rows(folder / "ota_transfer.dat", zip(frequency, flat, 0 * flat))
    code, values, message = run_post(folder)
    assert code != 0
    assert "gbw_khz" not in values
    assert "pm_deg" in values
    assert "never falls through 0 dB" in message


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "erisc.post.ota"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "give the run folder" in done.stderr
