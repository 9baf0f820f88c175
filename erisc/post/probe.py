# ---------------------------------------------------------------------------
# probe.py  cost and accuracy figures of a simulation cost probe run
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from erisc import records

SETUP = "probe_setup.txt"
RECORD = "probe_out.dat"
LOG = "probe.log"

SETUP_KEYS = ("periods", "period_s", "sample_s", "tone_hz", "max_step_s")
ANALYSIS = "Transient analysis time"
POINTS = "Transient timepoints"
ITERATIONS = "Transient iterations"

# A sample instant may lie this share of a period past the record's last
# point, because wrdata rounds the times it prints.
TIME_SLACK = 1e-9


class PostError(Exception):
    """A log or record that is missing or garbled, or a comparison that can't be made."""


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def read_setup(folder):
    path = Path(folder) / SETUP
    setup = records.read_setup(path, SETUP_KEYS, error=PostError)
    periods = setup["periods"]
    if periods != int(periods) or periods < 1:
        raise PostError(f"{SETUP}: periods {periods:g} is not a whole count")
    setup["periods"] = int(periods)
    if setup["period_s"] <= 0:
        raise PostError(f"{SETUP}: period_s {setup['period_s']:g} is not positive")
    if not 0 < setup["sample_s"] <= setup["period_s"]:
        raise PostError(f"{SETUP}: sample_s {setup['sample_s']:g} is not within the period")
    if not setup["max_step_s"] > 0:
        raise PostError(f"{SETUP}: max_step_s {setup['max_step_s']:g} is not positive")
    per_cycle = 1 / (setup["tone_hz"] * setup["period_s"]) if setup["tone_hz"] > 0 else 0
    if round(per_cycle) < 2 or not math.isclose(per_cycle, round(per_cycle), rel_tol=1e-6):
        raise PostError(f"{SETUP}: tone_hz {setup['tone_hz']:g} is not the clock over a whole count of at least 2")
    setup["per_cycle"] = int(round(per_cycle))
    return setup


def read_log(folder):
    """(analysis seconds, time points, Newton iterations) of the transient, from the rusage lines of the log.

    The time points include the rejected ones, because each of them costs iterations too.
    """
    path = Path(folder) / LOG
    if not path.is_file():
        raise PostError(f"{LOG}: no such file")
    pattern = re.compile(rf"^\s*({ANALYSIS}|{POINTS}|{ITERATIONS})\s*=\s*(.*?)\s*$")
    found = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{LOG} line {line_number}"
        if line.lstrip().lower().startswith("error") or "aborted" in line:
            raise PostError(f"{where}: ngspice reports {line.strip()!r}")
        match = pattern.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise PostError(f"{where}: '{name}' given twice")
        found[name] = records.number(text, where, PostError)
    for name in (ANALYSIS, POINTS, ITERATIONS):
        if name not in found:
            raise PostError(f"{LOG}: no '{name}' line, so 'rusage all' did not run")
    seconds = found[ANALYSIS]
    if seconds <= 0:
        raise PostError(f"{LOG}: analysis time {seconds:g} s is not positive")
    for name, what in ((POINTS, "time points"), (ITERATIONS, "iterations")):
        if found[name] != int(found[name]) or found[name] < 1:
            raise PostError(f"{LOG}: {found[name]:g} {what} is not a whole count")
    return seconds, int(found[POINTS]), int(found[ITERATIONS])


def read_samples(folder, setup):
    """Both outputs at the end of phase 2 of each period, one row a period."""
    table = records.read_table(Path(folder) / RECORD, 4, error=PostError)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise PostError(f"{RECORD}: the two time columns differ")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{RECORD}: times are not rising")
    records.check_spacing(time, setup["max_step_s"], RECORD, PostError)
    period = setup["period_s"]
    instants = np.arange(setup["periods"]) * period + setup["sample_s"]
    if time[0] > instants[0]:
        raise PostError(f"{RECORD} starts at {time[0]:g} s, after the first sample")
    covered = int(np.count_nonzero(instants <= time[-1] + TIME_SLACK * period))
    if covered < setup["periods"]:
        raise PostError(f"{RECORD} ends at {time[-1]:g} s and holds {covered} of the "
                        f"{setup['periods']} samples the deck ran")
    return np.column_stack([np.interp(instants, time, table[:, column]) for column in (1, 3)])


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def deviation(samples, reference):
    """(largest deviation, deviation in dB, amplitude of the output it is taken on), in volts.

    Each output's amplitude is half the peak-to-peak of its reference samples,
    and the dB figure is the larger of 20 log10((amplitude + deviation) / amplitude)
    over the two outputs.
    """
    largest = np.max(np.abs(samples - reference), axis=0)
    amplitude = (np.max(reference, axis=0) - np.min(reference, axis=0)) / 2
    if np.any(amplitude <= 0):
        raise PostError("an output of the tight run does not move, so no dB figure can be had")
    decibels = 20 * np.log10((amplitude + largest) / amplitude)
    worst = int(np.argmax(decibels))
    return float(np.max(largest)), float(decibels[worst]), float(amplitude[worst])


def tone_amplitude(samples, per_cycle):
    """Amplitude at the tone of each column, over the last whole tone cycles.

    The first cycle is left out when the record holds two or more, because it
    holds the start-up.
    """
    cycles = len(samples) // per_cycle
    if cycles < 1:
        raise PostError(f"{len(samples)} samples hold no whole tone cycle of {per_cycle}")
    window = samples[-max(cycles - 1, 1) * per_cycle:]
    count = len(window)
    phasor = np.exp(-2j * np.pi * np.arange(count) / per_cycle)
    spectrum = np.abs(phasor @ (window - window.mean(axis=0)))
    # A tone at half the clock has all its power in the one real bin.
    return spectrum * (1 if per_cycle == 2 else 2) / count


def gain_deviation(samples, reference, per_cycle):
    """Larger gain difference at the tone over the two outputs, in dB, never negative."""
    amplitude = tone_amplitude(samples, per_cycle)
    reference_amplitude = tone_amplitude(reference, per_cycle)
    for column, value in enumerate(reference_amplitude, 1):
        if value <= 0:
            raise PostError(f"output {column} of the tight run holds no tone, so no gain can be compared")
    for column, value in enumerate(amplitude, 1):
        if value <= 0:
            raise PostError(f"output {column} holds no tone")
    return float(np.max(np.abs(20 * np.log10(amplitude / reference_amplitude))))


def figures(folder, tight=None):
    """Yield (name, value) pairs, or a PostError in place of each figure that can't be had."""
    try:
        setup = read_setup(folder)
    except PostError as error:
        yield error
        return

    try:
        seconds, points, iterations = read_log(folder)
        yield "seconds_per_period", seconds / setup["periods"]
        yield "points_per_period", points / setup["periods"]
        yield "iterations_per_period", iterations / setup["periods"]
    except PostError as error:
        yield error

    try:
        samples = read_samples(folder, setup)
    except PostError as error:
        yield error
        return

    if tight is None:
        return
    try:
        reference_setup = read_setup(tight)
        for key in ("periods", "period_s"):
            if not math.isclose(reference_setup[key], setup[key], rel_tol=1e-9):
                raise PostError(f"{key} is {setup[key]:.12g} here and {reference_setup[key]:.12g} in the tight run")
        reference = read_samples(tight, reference_setup)
        largest, decibels, amplitude = deviation(samples, reference)
        yield "dev_mv", largest * 1e3
        yield "dev_db", decibels
        yield "amplitude_mv", amplitude * 1e3
        yield "gain_dev_db", gain_deviation(samples, reference, setup["per_cycle"])
    except PostError as error:
        yield error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erisc.post.probe", description="figures of a cost probe run")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--tight", help="run folder of the tight reference")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    return records.print_figures(figures(args.folder, args.tight), PostError, "probe")


if __name__ == "__main__":
    sys.exit(main())
