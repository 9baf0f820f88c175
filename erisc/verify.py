# ---------------------------------------------------------------------------
# verify.py  ideal-switch ngspice check of the synthesised filter
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from erisc import records
from erisc.netlist import environment

TEMPLATE = "verify/fl_filter_tran.sp.j2"
DECK = "fl_filter_tran.sp"
SETUP = "fl_filter_tran_setup.txt"
RECORD = "fl_filter_tran.dat"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# clock shape, in clock periods
GAP = 0.02
EDGE = 0.001
SAMPLE_PHASE = 0.5 - GAP / 2 - EDGE
STEPS_PER_PHASE = 10

# 1e14 Ohm was found by trial: 1e15 still leaves the run singular, and 1e12
# leaks enough from a virtual ground held off 0 V to move a DC gain by 2.6 %.
SHUNT_OHM = 1e14

COHERENCE_BINS = 1e-6
END_TOLERANCE = 1e-6
RUN_TIMEOUT_S = 900
ERROR_LINE = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix", re.I)
SETUP_KEYS = ("fclk_hz", "tones_hz", "amplitude_v", "settle_periods", "record_periods", "sample_phase",
              "max_step_s")


class VerifyError(Exception):
    """A deck that can't be run, or a record that is missing, garbled or not to be trusted."""


# ---------------------------------------------------------------------------
# checks shared by the deck and the post script
# ---------------------------------------------------------------------------

def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise VerifyError(f"{name} {value!r} is not a number")
    if not float(value).is_integer() or value < least:
        raise VerifyError(f"{name} {value:.10g} is not a whole number of at least {least}")
    return int(value)


def check_tones(tones_hz, fclk_hz, record_periods):
    """Bin of every tone in a record of record_periods samples; refuses a tone off its bin."""
    if not fclk_hz > 0:
        raise VerifyError(f"clock {fclk_hz!r} Hz is not positive")
    if len(tones_hz) == 0:
        raise VerifyError("no tones")
    bins = []
    for index, tone in enumerate(tones_hz):
        if tone in tones_hz[:index]:
            raise VerifyError(f"tone {tone:.10g} Hz is given twice")
        if not tone > 0:
            raise VerifyError(f"tone {tone:.10g} Hz is not positive")
        if tone >= fclk_hz / 2:
            raise VerifyError(f"tone {tone:.10g} Hz is not below half the clock ({fclk_hz / 2:g} Hz)")
        place = tone * record_periods / fclk_hz
        if abs(place - round(place)) > COHERENCE_BINS:
            raise VerifyError(
                f"tone {tone:.10g} Hz is not coherent with {record_periods} periods of {fclk_hz:g} Hz "
                f"(bin {place:.4f}, spacing {fclk_hz / record_periods:g} Hz)"
            )
        if round(place) < 1:
            raise VerifyError(f"tone {tone:.10g} Hz is below the first bin ({fclk_hz / record_periods:g} Hz)")
        bins.append(int(round(place)))
    return bins


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def models_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise VerifyError("PDK_ROOT is not set")
    models = Path(pdk_root) / MODELS
    if not (models / "cornerCAP.lib").is_file():
        raise VerifyError(f"{models}: no cornerCAP.lib")
    return models


def render_deck(netlist, out_dir, tones_hz, fclk_hz, settle_periods, record_periods, amplitude, offset=0.0,
                shunt_ohm=SHUNT_OHM):
    """Write the transient deck of a filter netlist into out_dir; return its path.

    offset is a DC level in V under the tones, for a DC gain read as the mean of the samples.
    shunt_ohm places that resistance from every node to ground, None none.
    """
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise VerifyError(f"{netlist}: no such netlist")
    if re.search(r'\s|"', str(netlist)):
        raise VerifyError(f"{netlist}: a netlist path with blanks or quotes can't be included")
    settle_periods = _whole(settle_periods, "settle_periods", 0)
    record_periods = _whole(record_periods, "record_periods", 2)
    tones_hz = [float(tone) for tone in tones_hz]
    check_tones(tones_hz, fclk_hz, record_periods)
    if not (_finite(amplitude) and amplitude > 0):
        raise VerifyError(f"amplitude {amplitude!r} V is not a positive finite number")
    if not _finite(offset):
        raise VerifyError(f"offset {offset!r} V is not a finite number")
    if shunt_ohm is not None and not (_finite(shunt_ohm) and shunt_ohm > 0):
        raise VerifyError(f"shunt {shunt_ohm!r} Ohm is not a positive finite number")

    text = environment().get_template(TEMPLATE).render(
        source=f"erisc/templates/{TEMPLATE}",
        netlist=netlist.as_posix(),
        netlist_name=netlist.name,
        models=models_dir().as_posix(),
        fclk_hz=float(fclk_hz),
        tones_hz=tones_hz,
        amplitude=float(amplitude),
        offset=float(offset),
        shunt_ohm=None if shunt_ohm is None else float(shunt_ohm),
        settle_periods=settle_periods,
        record_periods=record_periods,
        gap=GAP,
        edge=EDGE,
        sample_phase=SAMPLE_PHASE,
        steps_per_phase=STEPS_PER_PHASE,
        setup_file=SETUP,
        record_file=RECORD,
    )
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = out_dir / DECK
    deck.write_text(text)
    return deck


def run(deck, timeout_s=RUN_TIMEOUT_S, outputs=(SETUP, RECORD)):
    """ngspice -b on a deck in its own folder; return the log.

    outputs are the files the deck must write. PDK names the kit for a
    .spiceinit beside a deck that loads the kit's device models.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise VerifyError(f"{deck}: no such deck")
    folder = deck.parent

    # A record left by an earlier run must not pass for this one.
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise VerifyError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise VerifyError(f"{deck.name}: ngspice still running after {timeout_s} s") from None
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)

    if result.returncode != 0:
        raise VerifyError(f"{deck.name}: ngspice exited with {result.returncode}: {log.strip()[-400:]}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise VerifyError(f"{deck.name}: ngspice reported '{errors[0]}'")
    for name in outputs:
        if not (folder / name).is_file():
            raise VerifyError(f"{deck.name}: ngspice wrote no {name}")
    return log


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def read_setup(path):
    path = Path(path)
    setup = records.read_setup(path, SETUP_KEYS, lists=("tones_hz",), error=VerifyError)

    setup["settle_periods"] = _whole(setup["settle_periods"], f"{path.name}: settle_periods", 0)
    setup["record_periods"] = _whole(setup["record_periods"], f"{path.name}: record_periods", 2)
    if not setup["amplitude_v"] > 0:
        raise VerifyError(f"{path.name}: amplitude_v {setup['amplitude_v']:g} is not positive")
    if not 0 <= setup["sample_phase"] < 1:
        raise VerifyError(f"{path.name}: sample_phase {setup['sample_phase']:g} is outside [0, 1)")
    if not setup["max_step_s"] > 0:
        raise VerifyError(f"{path.name}: max_step_s {setup['max_step_s']:g} is not positive")
    try:
        setup["bins"] = check_tones(setup["tones_hz"], setup["fclk_hz"], setup["record_periods"])
    except VerifyError as error:
        raise VerifyError(f"{path.name}: {error}") from None
    return setup


def read_record(path):
    """Time and v(vout) columns of a wrdata file, time never falling."""
    table = records.read_table(path, 2, error=VerifyError)
    if np.any(np.diff(table[:, 0]) < 0):
        raise VerifyError(f"{Path(path).name}: time falls back")
    return table[:, 0], table[:, 1]


# ---------------------------------------------------------------------------
# gains
# ---------------------------------------------------------------------------

def samples(time, value, setup, name=RECORD):
    """v(vout) at the end of P1 in each record period."""
    records.check_spacing(time, setup["max_step_s"], name, VerifyError)
    period = 1.0 / setup["fclk_hz"]
    first, count = setup["settle_periods"], setup["record_periods"]
    end = (first + count) * period
    if time[-1] < end - END_TOLERANCE * period:
        raise VerifyError(
            f"{name}: record is short, it ends at period {time[-1] / period:.3f} "
            f"and the setup says {first + count}"
        )
    instants = (first + np.arange(count) + setup["sample_phase"]) * period
    if time[0] > instants[0]:
        raise VerifyError(f"{name}: record starts at period {time[0] / period:.3f}, after its first sample")
    return np.interp(instants, time, value)


def spectrum_gains(sequence, setup):
    """Gain in dB of each tone, from the DFT of the sequence on the tone's own bin."""
    count = len(sequence)
    index = np.arange(count)
    result = {}
    for tone, place in zip(setup["tones_hz"], setup["bins"]):
        line = 2.0 / count * np.sum(sequence * np.exp(-2j * np.pi * place * index / count))
        if abs(line) == 0:
            raise VerifyError(f"the output holds nothing at {tone:g} Hz")
        result[tone] = 20 * math.log10(abs(line) / setup["amplitude_v"])
    return result


def gains(out_dir):
    """Gain in dB of every tone of the setup, keyed by frequency in Hz."""
    folder = Path(out_dir)
    setup = read_setup(folder / SETUP)
    time, value = read_record(folder / RECORD)
    return spectrum_gains(samples(time, value, setup), setup)


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def compare(measured_db, predicted_db, limit_db):
    """(tone, deviation in dB) of the largest deviation from the prediction; raises past the limit."""
    if not measured_db:
        raise VerifyError("no measured gains")
    if set(measured_db) != set(predicted_db):
        raise VerifyError(f"measured tones {sorted(measured_db)} differ from predicted {sorted(predicted_db)}")
    worst_tone, worst = None, 0.0
    for tone in measured_db:
        deviation = measured_db[tone] - predicted_db[tone]
        if not math.isfinite(deviation):
            raise VerifyError(f"gain at {tone:g} Hz is not finite")
        if worst_tone is None or abs(deviation) > abs(worst):
            worst_tone, worst = tone, deviation
    if abs(worst) > limit_db:
        raise VerifyError(f"gain at {worst_tone:g} Hz deviates {worst:+.4f} dB from the prediction, limit {limit_db:g} dB")
    return worst_tone, worst
