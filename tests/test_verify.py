# ---------------------------------------------------------------------------
# test_verify.py  ideal-switch ngspice check against the synthesis
# ---------------------------------------------------------------------------

import math
import re
import time

import numpy as np
import pytest

from conftest import DESIGN
from erisc import design as design_file
from erisc import records, synth, verify

TONES = [20, 100, 125, 150, 300]
FCLK = 8000.0
PERIOD = 1 / FCLK
SETTLE = 640
RECORD = 1600
AMPLITUDE = 0.1
SAMPLE_PHASE = 0.489
LIMIT_DB = 0.2

# widest gap of the synthetic record, from 0 to 0.45 of a period
RECORD_STEP = 0.45 * PERIOD


# ---------------------------------------------------------------------------
# ngspice against the prediction
# ---------------------------------------------------------------------------

def test_ngspice_gains_follow_the_synthesis(tmp_path):
    synth.write(DESIGN, tmp_path / "synth")
    predicted = synth.synthesise(design_file.load(DESIGN)).response(TONES, "quantised")
    predicted_db = dict(zip(TONES, 20 * np.log10(np.abs(predicted))))

    deck = verify.render_deck(tmp_path / "synth" / "fl_filter.spice", tmp_path / "run",
                              TONES, FCLK, SETTLE, RECORD, AMPLITUDE)
    start = time.perf_counter()
    verify.run(deck)
    seconds = time.perf_counter() - start
    measured_db = verify.gains(tmp_path / "run")

    for tone in TONES:
        print(f"{tone:5g} Hz  ngspice {measured_db[tone]:+9.4f} dB  synthesis {predicted_db[tone]:+9.4f} dB  "
              f"deviation {measured_db[tone] - predicted_db[tone]:+.5f} dB")
    tone, deviation = verify.compare(measured_db, predicted_db, LIMIT_DB)
    print(f"largest deviation {deviation:+.5f} dB at {tone:g} Hz, ngspice {seconds:.1f} s")


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "fl_filter.spice"
    path.write_text(".subckt fl_filter VIN VOUT P1 P2\nE1 VOUT 0 VIN 0 1\n.ends fl_filter\n")
    return path


def test_deck_holds_the_run(tmp_path, netlist):
    deck = verify.render_deck(netlist, tmp_path / "run", TONES, FCLK, SETTLE, RECORD, AMPLITUDE)
    lines = deck.read_text().splitlines()
    assert not lines[0].startswith("*")
    text = "\n".join(lines)
    assert "set num_threads=1" in text
    assert f'.include "{netlist.resolve()}"' in text
    assert "cornerCAP.lib cap_typ" in text
    assert ".model sw_ideal sw" in text
    assert len([line for line in lines if line.startswith("Vtone")]) == 5
    assert "sin(0 0.1 300)" in text
    tran = [line for line in lines if line.startswith("tran ")]
    assert tran == ["tran 6.25e-06 0.28 0.08 6.25e-06 uic"]

    # P1 starts to fall at 0.01 + 0.001 + 0.478 of the period, where the output still holds
    assert 'echo "sample_phase 0.489" >> fl_filter_tran_setup.txt' in text

    # the largest step of the tran line, 125 us over 20
    assert 'echo "max_step_s 6.25e-06" >> fl_filter_tran_setup.txt' in text


def test_deck_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(verify.VerifyError, match="no such netlist"):
        verify.render_deck(tmp_path / "absent.spice", tmp_path / "run", TONES, FCLK, SETTLE, RECORD, AMPLITUDE)


def test_deck_refuses_a_tone_at_half_the_clock(tmp_path, netlist):
    verify.render_deck(netlist, tmp_path / "below", [20, 3995], FCLK, SETTLE, RECORD, AMPLITUDE)
    with pytest.raises(verify.VerifyError, match="4000 Hz is not below half the clock"):
        verify.render_deck(netlist, tmp_path / "at", [20, 4000], FCLK, SETTLE, RECORD, AMPLITUDE)


def test_deck_refuses_a_tone_below_the_first_bin(tmp_path, netlist):
    verify.render_deck(netlist, tmp_path / "first", [5, 20], FCLK, SETTLE, RECORD, AMPLITUDE)
    with pytest.raises(verify.VerifyError, match="below the first bin"):
        verify.render_deck(netlist, tmp_path / "zero", [1e-9, 20], FCLK, SETTLE, RECORD, AMPLITUDE)


def test_deck_refuses_a_tone_off_its_bin(tmp_path, netlist):
    with pytest.raises(verify.VerifyError, match="102 Hz is not coherent"):
        verify.render_deck(netlist, tmp_path / "run", [20, 102], FCLK, SETTLE, RECORD, AMPLITUDE)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, math.inf, math.nan, "0.1"])
def test_deck_refuses_an_amplitude_that_is_not_a_positive_finite_number(tmp_path, netlist, amplitude):
    with pytest.raises(verify.VerifyError, match="not a positive finite number"):
        verify.render_deck(netlist, tmp_path / "run", TONES, FCLK, SETTLE, RECORD, amplitude)


def test_deck_refuses_a_kit_that_is_not_there(tmp_path, netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(verify.VerifyError, match="no cornerCAP.lib"):
        verify.render_deck(netlist, tmp_path / "run", TONES, FCLK, SETTLE, RECORD, AMPLITUDE)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(verify.VerifyError, match="PDK_ROOT is not set"):
        verify.render_deck(netlist, tmp_path / "run", TONES, FCLK, SETTLE, RECORD, AMPLITUDE)


# ---------------------------------------------------------------------------
# ngspice run refusals
# ---------------------------------------------------------------------------

def write_deck(folder, control, circuit=""):
    folder.mkdir()
    deck = folder / "fl_filter_tran.sp"
    deck.write_text(
        "refusal deck\n"
        "V1 VOUT 0 1\n"
        "R1 VOUT 0 1k\n"
        + circuit +
        ".control\n"
        "set num_threads=1\n"
        'echo "fclk_hz 8000" > fl_filter_tran_setup.txt\n'
        "op\n"
        + control +
        ".endc\n"
        ".end\n"
    )
    return deck


def test_run_takes_a_clean_deck(tmp_path):
    verify.run(write_deck(tmp_path / "run", "wrdata fl_filter_tran.dat v(vout)\n"))


def test_run_refuses_an_error_line(tmp_path):
    deck = write_deck(tmp_path / "run", "wrdata fl_filter_tran.dat v(nonode)\n")
    with pytest.raises(verify.VerifyError, match="ngspice reported 'Error: no such vector"):
        verify.run(deck)


def test_run_refuses_a_missing_record(tmp_path):
    deck = write_deck(tmp_path / "run", "")
    with pytest.raises(verify.VerifyError, match="ngspice wrote no fl_filter_tran.dat"):
        verify.run(deck)


@pytest.mark.parametrize("stale", ["fl_filter_tran.dat", "fl_filter_tran_setup.txt"])
def test_run_never_reads_an_earlier_record(tmp_path, stale):
    # The deck writes its setup file and no record, and exits cleanly.
    deck = write_deck(tmp_path / "run", "" if stale.endswith(".dat") else "wrdata fl_filter_tran.dat v(vout)\n")
    if stale.endswith(".txt"):
        deck.write_text(deck.read_text().replace('echo "fclk_hz 8000" > fl_filter_tran_setup.txt\n', ""))
    (tmp_path / "run" / stale).write_text("left by an earlier run\n")
    with pytest.raises(verify.VerifyError, match=f"ngspice wrote no {re.escape(stale)}"):
        verify.run(deck)


def test_run_refuses_a_non_zero_exit(tmp_path):
    deck = write_deck(tmp_path / "run", "wrdata fl_filter_tran.dat v(vout)\n", ".include /nonexistent/nokit.spice\n")
    with pytest.raises(verify.VerifyError, match="ngspice exited with 1"):
        verify.run(deck)


def test_run_refuses_a_missing_deck(tmp_path):
    with pytest.raises(verify.VerifyError, match="no such deck"):
        verify.run(tmp_path / "absent.sp")


# ---------------------------------------------------------------------------
# synthetic records
# ---------------------------------------------------------------------------

def write_setup(folder, tones="20 100 125 150 300", fclk="8000", amplitude=AMPLITUDE, record=RECORD,
                phase=SAMPLE_PHASE, max_step=RECORD_STEP, extra=""):
    folder.mkdir(exist_ok=True)
    (folder / "fl_filter_tran_setup.txt").write_text(
        f"fclk_hz {fclk}\n"
        f"tones_hz {tones}\n"
        f"amplitude_v {amplitude}\n"
        f"settle_periods {SETTLE}\n"
        f"record_periods {record}\n"
        f"sample_phase {phase}\n"
        f"max_step_s {max_step!r}\n" + extra
    )


def held_output(amplitudes, periods):
    """Output of each period, with a DC offset and a 55 Hz line off every tone bin."""
    rng = np.random.default_rng(7)
    index = np.arange(periods)
    output = 0.3 + 0.05 * np.sin(2 * np.pi * 55 * index * PERIOD + 0.4)
    for tone, amplitude in amplitudes.items():
        output += amplitude * np.sin(2 * np.pi * tone * index * PERIOD + rng.uniform(0, 2 * np.pi))
    return output


def write_record(folder, amplitudes, short_periods=0.0):
    """A record shaped like the transient: held through P1, a glitch and a new value in P2."""
    folder.mkdir(exist_ok=True)
    output = held_output(amplitudes, SETTLE + RECORD + 1)
    rows = []
    for n in range(SETTLE, SETTLE + RECORD):
        rows += [
            ((n + 0.0) * PERIOD, output[n]),
            ((n + 0.45) * PERIOD, output[n]),
            ((n + 0.5) * PERIOD, output[n]),
            ((n + 0.7) * PERIOD, output[n] + 1.0),
            ((n + 0.95) * PERIOD, output[n + 1]),
        ]
    rows.append(((SETTLE + RECORD) * PERIOD, output[SETTLE + RECORD]))
    end = (SETTLE + RECORD - short_periods) * PERIOD
    kept = [(t, v) for t, v in rows if t <= end * (1 + 1e-12)]
    if kept[-1][0] < end * (1 - 1e-12):
        kept.append((end, kept[-1][1]))
    text = "".join(f" {t:.12e}  {v:.12e} \n" for t, v in kept)
    path = folder / "fl_filter_tran.dat"
    path.write_text(text)
    return path


KNOWN = {20: 0.5, 100: 0.1, 125: 0.0708, 150: 0.0316, 300: 0.000537}


def test_known_amplitudes_come_back(tmp_path):
    write_setup(tmp_path)
    write_record(tmp_path, KNOWN)
    measured = verify.gains(tmp_path)
    assert list(measured) == TONES
    for tone, amplitude in KNOWN.items():
        assert measured[tone] == pytest.approx(20 * math.log10(amplitude / 0.1), abs=1e-6)


def test_record_one_period_short_is_refused(tmp_path):
    write_setup(tmp_path)
    write_record(tmp_path, KNOWN, short_periods=1)
    with pytest.raises(verify.VerifyError, match="record is short, it ends at period 2239.000 and the setup says 2240"):
        verify.gains(tmp_path)


def test_record_end_limit(tmp_path):
    write_setup(tmp_path)
    write_record(tmp_path, KNOWN, short_periods=5e-7)
    verify.gains(tmp_path)
    write_record(tmp_path, KNOWN, short_periods=2e-6)
    with pytest.raises(verify.VerifyError, match="record is short"):
        verify.gains(tmp_path)


def test_record_starting_after_its_first_sample_is_refused(tmp_path):
    write_setup(tmp_path)
    path = write_record(tmp_path, KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[3:]))
    with pytest.raises(verify.VerifyError, match="record starts at period 640.700, after its first sample"):
        verify.gains(tmp_path)


def test_record_with_middle_rows_cut_is_refused(tmp_path):
    # Ten periods cut from the middle keep the first and last times, and
    # without the gap check every gain read within 0.03 dB of 0 dB, so
    # nothing else shows the cut.
    write_setup(tmp_path)
    path = write_record(tmp_path, {tone: 0.1 for tone in TONES})
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:4001] + lines[4051:]))
    with pytest.raises(verify.VerifyError,
                       match=r"rows 0.00130625 s apart after 0.18 s, and the testbench steps at most "
                             r"5.625e-05 s, so rows are missing"):
        verify.gains(tmp_path)


@pytest.mark.parametrize("slack, accepted", [(0.5e-3, True), (2e-3, False)])
def test_record_gap_either_side_of_the_largest_step(tmp_path, slack, accepted):
    write_setup(tmp_path, max_step=RECORD_STEP / (1 + slack))
    write_record(tmp_path, KNOWN)
    if accepted:
        assert verify.gains(tmp_path)[100] == pytest.approx(0.0, abs=1e-6)
    else:
        with pytest.raises(verify.VerifyError, match="so rows are missing"):
            verify.gains(tmp_path)


@pytest.mark.parametrize("time, message", [
    ([0.0, 2.5, 3.0], r"rows 2.5 s apart after 0 s"),
    ([0.0, 0.5, 3.0], r"rows 2.5 s apart after 0.5 s"),
])
def test_gap_check_names_the_widest_gap_in_either_order(time, message):
    with pytest.raises(verify.VerifyError, match=message + r", and the testbench steps at most 2 s"):
        records.check_spacing(np.array(time), 2.0, "record", verify.VerifyError)
    records.check_spacing(np.array(time), 2.5, "record", verify.VerifyError)


@pytest.mark.parametrize("time, max_step, message", [
    ([0.0, 1.0], 0.0, r"record: largest step 0.0 s is not positive"),
    ([0.0, 1.0], float("nan"), r"record: largest step nan s is not positive"),
    ([0.0], 1.0, r"record: 1 rows, at least 2 needed"),
])
def test_gap_check_refuses_what_it_cannot_judge(time, max_step, message):
    with pytest.raises(verify.VerifyError, match=message):
        records.check_spacing(np.array(time), max_step, "record", verify.VerifyError)


@pytest.mark.parametrize("line, message", [
    (" 8.0e-02  1.2.3 \n", r"line 41: '1\.2\.3' is not a number"),
    (" 8.0e-02 \n", "line 41: 1 columns, expected 2"),
    (" 8.0e-02  nan \n", "line 41: 'nan' is not finite"),
])
def test_garbled_record_line_is_refused(tmp_path, line, message):
    write_setup(tmp_path)
    path = write_record(tmp_path, KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = line
    path.write_text("".join(lines))
    with pytest.raises(verify.VerifyError, match=message):
        verify.gains(tmp_path)


def test_time_falling_back_is_refused(tmp_path):
    write_setup(tmp_path)
    path = write_record(tmp_path, KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("".join(lines))
    with pytest.raises(verify.VerifyError, match="time falls back"):
        verify.gains(tmp_path)


def test_missing_record_is_refused(tmp_path):
    write_setup(tmp_path)
    with pytest.raises(verify.VerifyError, match="fl_filter_tran.dat: no such file"):
        verify.gains(tmp_path)


def test_missing_setup_is_refused(tmp_path):
    write_record(tmp_path, KNOWN)
    with pytest.raises(verify.VerifyError, match="fl_filter_tran_setup.txt: no such file"):
        verify.gains(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"extra": "sample_phase 0.4\n"}, "line 8: sample_phase given twice"),
    ({"extra": "gain 3\n"}, "line 8: unknown name 'gain'"),
    ({"fclk": "8k"}, r"line 1: '8k' is not a number"),
    ({"record": "1600.5"}, "record_periods 1600.5 is not a whole number"),
    ({"record": "1"}, "record_periods 1 is not a whole number of at least 2"),
    ({"tones": ""}, "line 2: no value for tones_hz"),
    ({"tones": "0 20"}, "tone 0 Hz is not positive"),
    ({"tones": "20 100 20"}, "tone 20 Hz is given twice"),
    ({"amplitude": "0"}, "amplitude_v 0 is not positive"),
    ({"phase": "1"}, r"sample_phase 1 is outside \[0, 1\)"),
    ({"max_step": 0.0}, "max_step_s 0 is not positive"),
])
def test_garbled_setup_is_refused(tmp_path, change, message):
    write_setup(tmp_path, **change)
    write_record(tmp_path, KNOWN)
    with pytest.raises(verify.VerifyError, match=message):
        verify.gains(tmp_path)


def test_setup_without_a_key_is_refused(tmp_path):
    write_setup(tmp_path)
    path = tmp_path / "fl_filter_tran_setup.txt"
    path.write_text(path.read_text().replace("amplitude_v 0.1\n", ""))
    write_record(tmp_path, KNOWN)
    with pytest.raises(verify.VerifyError, match="no value for amplitude_v"):
        verify.gains(tmp_path)


def test_non_coherent_tone_is_refused(tmp_path):
    write_setup(tmp_path, tones="20 102 125")
    write_record(tmp_path, KNOWN)
    with pytest.raises(verify.VerifyError, match=r"tone 102 Hz is not coherent .* \(bin 20\.4000, spacing 5 Hz\)"):
        verify.gains(tmp_path)


def test_coherence_limit(tmp_path):
    # 20.0000025 Hz is 5e-7 of a bin off bin 4, 20.00001 Hz 2e-6 of a bin.
    write_setup(tmp_path, tones="20.0000025 100")
    write_record(tmp_path, KNOWN)
    verify.gains(tmp_path)
    write_setup(tmp_path, tones="20.00001 100")
    with pytest.raises(verify.VerifyError, match="tone 20.00001 Hz is not coherent"):
        verify.gains(tmp_path)


def test_tone_at_half_the_clock_is_refused(tmp_path):
    write_setup(tmp_path, tones="20 3995")
    write_record(tmp_path, KNOWN)
    verify.gains(tmp_path)
    write_setup(tmp_path, tones="20 4000")
    with pytest.raises(verify.VerifyError, match="tone 4000 Hz is not below half the clock"):
        verify.gains(tmp_path)


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

FLAT = {tone: 0.0 for tone in TONES}


def test_amplitude_just_inside_the_limit_passes(tmp_path):
    write_setup(tmp_path)
    write_record(tmp_path, {**{tone: 0.1 for tone in TONES}, 125: 0.1 * 10 ** (0.199 / 20)})
    tone, deviation = verify.compare(verify.gains(tmp_path), FLAT, LIMIT_DB)
    assert tone == 125
    assert deviation == pytest.approx(0.199, abs=1e-6)


def test_amplitude_just_past_the_limit_fails(tmp_path):
    write_setup(tmp_path)
    write_record(tmp_path, {**{tone: 0.1 for tone in TONES}, 125: 0.1 * 10 ** (0.201 / 20)})
    with pytest.raises(verify.VerifyError, match=r"gain at 125 Hz deviates \+0\.2010 dB from the prediction, limit 0\.2 dB"):
        verify.compare(verify.gains(tmp_path), FLAT, LIMIT_DB)


def test_loss_just_past_the_limit_fails():
    with pytest.raises(verify.VerifyError, match=r"gain at 300 Hz deviates -0\.2010 dB"):
        verify.compare({20: -45.0, 300: -45.201}, {20: -45.0, 300: -45.0}, LIMIT_DB)


def test_worst_tone_is_picked_in_either_order():
    predicted = {20: 1.0, 100: -0.2, 300: -45.0}
    assert verify.compare({20: 1.05, 100: -0.35, 300: -44.9}, predicted, LIMIT_DB) == (100, pytest.approx(-0.15))
    assert verify.compare({20: 0.85, 100: -0.15, 300: -44.9}, predicted, LIMIT_DB) == (20, pytest.approx(-0.15))


@pytest.mark.parametrize("measured, predicted", [
    ([20, 100, 125, 150], [20, 100, 125, 150, 300]),
    ([20, 100, 125, 150, 300], [20, 100, 125, 150]),
])
def test_comparison_refuses_a_dropped_tone(measured, predicted):
    # A tone missing on either side, 300 Hz here, is never compared away.
    with pytest.raises(verify.VerifyError, match=r"measured tones .* differ from predicted"):
        verify.compare({tone: 0.0 for tone in measured}, {tone: 0.0 for tone in predicted}, LIMIT_DB)


def test_comparison_refuses_other_tones():
    with pytest.raises(verify.VerifyError, match=r"measured tones \[20, 100\] differ from predicted \[20, 125\]"):
        verify.compare({20: 0.0, 100: 0.0}, {20: 0.0, 125: 0.0}, LIMIT_DB)


def test_comparison_refuses_a_non_finite_gain():
    with pytest.raises(verify.VerifyError, match="gain at 100 Hz is not finite"):
        verify.compare({20: 0.0, 100: float("nan")}, {20: 0.0, 100: 0.0}, LIMIT_DB)
