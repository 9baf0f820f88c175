# ---------------------------------------------------------------------------
# test_probe.py  cost probe runner and post script on crafted runs
# ---------------------------------------------------------------------------

import sys
import shutil
import subprocess

import pytest

from conftest import CASES, DESIGN, ROOT, synth_record
from erisc import netlist, probe
from erisc.post import probe as post


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Cell netlists of the hand sizing record, in place of the committed views."""
    folder = tmp_path_factory.mktemp("probe_netlists")
    netlist.render_all(DESIGN, folder, synth_record(), CASES / "sized_hand.json")
    return folder / "cells"


def run_folder(tmp_path, name="run", log="probe_log.txt", record="probe_tight.dat", setup="probe_setup.txt"):
    """A run folder from the cases, under the names the deck writes."""
    folder = tmp_path / name
    folder.mkdir()
    for case, target in ((log, "probe.log"), (record, "probe_out.dat"), (setup, "probe_setup.txt")):
        if case is not None:
            shutil.copy(CASES / case, folder / target)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def collected(folder, tight=None):
    found, errors = {}, []
    for item in post.figures(folder, tight):
        if isinstance(item, post.PostError):
            errors.append(str(item))
        else:
            found[item[0]] = item[1]
    return found, errors


def refusal(folder, tight=None):
    found, errors = collected(folder, tight)
    assert errors, f"no refusal, figures {found}"
    return errors[0]


# ---------------------------------------------------------------------------
# cost figures
# ---------------------------------------------------------------------------

def test_cost_per_period_by_hand(tmp_path):
    # 0.5 s of transient, 202 points (rejected ones included) and 460
    # iterations over 4 periods, beside a total of 0.52 s and 480 iterations
    found, errors = collected(run_folder(tmp_path))
    assert not errors
    assert found["seconds_per_period"] == pytest.approx(0.125, rel=1e-12)
    assert found["points_per_period"] == pytest.approx(50.5, rel=1e-12)
    assert found["iterations_per_period"] == pytest.approx(115.0, rel=1e-12)


def test_missing_log_refused(tmp_path):
    folder = run_folder(tmp_path, log=None)
    with pytest.raises(post.PostError, match=r"^probe\.log: no such file"):
        post.read_log(folder)


def test_garbled_log_refused(tmp_path):
    folder = run_folder(tmp_path, log="probe_log_garbled.txt")
    with pytest.raises(post.PostError, match=r"line 50: '0\.5\.1' is not a number"):
        post.read_log(folder)


def test_log_without_rusage_refused(tmp_path):
    folder = run_folder(tmp_path, log="probe_log_no_rusage.txt")
    with pytest.raises(post.PostError, match=r"no 'Transient analysis time' line, so 'rusage all' did not run"):
        post.read_log(folder)


@pytest.mark.parametrize("line, name", [
    ("Transient timepoints = 202\n", "Transient timepoints"),
    ("Transient iterations = 460\n", "Transient iterations"),
])
def test_log_without_a_count_refused(tmp_path, line, name):
    folder = run_folder(tmp_path)
    edit(folder / "probe.log", line, "")
    with pytest.raises(post.PostError, match=rf"no '{name}' line"):
        post.read_log(folder)


def test_aborted_run_refused(tmp_path):
    folder = run_folder(tmp_path, log="probe_log_aborted.txt")
    with pytest.raises(post.PostError, match=r"line 22: ngspice reports 'tran simulation\(s\) aborted'"):
        post.read_log(folder)


def test_error_line_refused(tmp_path):
    folder = run_folder(tmp_path)
    edit(folder / "probe.log", "Initial Transient Solution\n", "Error: no such vector v(v3)\nInitial Transient Solution\n")
    with pytest.raises(post.PostError, match=r"ngspice reports 'Error: no such vector v\(v3\)'"):
        post.read_log(folder)


def test_rusage_twice_refused(tmp_path):
    folder = run_folder(tmp_path)
    edit(folder / "probe.log", "Transient analysis time = 0.5\n", "Transient analysis time = 0.5\nTransient analysis time = 0.6\n")
    with pytest.raises(post.PostError, match=r"line 51: 'Transient analysis time' given twice"):
        post.read_log(folder)


@pytest.mark.parametrize("old, new, message", [
    ("Transient analysis time = 0.5\n", "Transient analysis time = 0\n",   r"analysis time 0 s is not positive"),
    ("Transient timepoints = 202\n",    "Transient timepoints = 0\n",      r"0 time points is not a whole count"),
    ("Transient timepoints = 202\n",    "Transient timepoints = 202.5\n",  r"202\.5 time points is not a whole count"),
    ("Transient iterations = 460\n",   "Transient iterations = 0\n",      r"0 iterations is not a whole count"),
])
def test_log_figure_past_its_limit_refused(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    edit(folder / "probe.log", old, new)
    with pytest.raises(post.PostError, match=message):
        post.read_log(folder)


def test_least_log_figures_accepted(tmp_path):
    folder = run_folder(tmp_path)
    edit(folder / "probe.log", "Transient analysis time = 0.5\n", "Transient analysis time = 1e-6\n")
    edit(folder / "probe.log", "Transient timepoints = 202\n", "Transient timepoints = 1\n")
    edit(folder / "probe.log", "Transient iterations = 460\n", "Transient iterations = 1\n")
    assert post.read_log(folder) == (1e-6, 1, 1)


# ---------------------------------------------------------------------------
# setup
# ---------------------------------------------------------------------------

def test_missing_setup_refused(tmp_path):
    folder = run_folder(tmp_path, setup=None)
    assert refusal(folder) == "probe_setup.txt: no such file"


@pytest.mark.parametrize("old, new, message", [
    ("periods 4",           "periods 0",           r"periods 0 is not a whole count"),
    ("periods 4",           "periods 4.5",         r"periods 4\.5 is not a whole count"),
    ("period_s 0.000125",   "period_s 0",          r"period_s 0 is not positive"),
    ("sample_s 0.0001",     "sample_s 0",          r"sample_s 0 is not within the period"),
    ("sample_s 0.0001",     "sample_s 0.00012501", r"sample_s 0\.00012501 is not within the period"),
    ("sample_s 0.0001",     "sample_s one",        r"'one' is not a number"),
    ("tone_hz 4000",        "tone_hz 4001",        r"tone_hz 4001 is not the clock over a whole count"),
    ("tone_hz 4000",        "tone_hz 8000",        r"tone_hz 8000 is not the clock over a whole count"),
    ("tone_hz 4000",        "tone_hz 0",           r"tone_hz 0 is not the clock over a whole count"),
    ("max_step_s 0.0001",   "max_step_s 0",        r"max_step_s 0 is not positive"),
    ("max_step_s 0.0001",   "max_step_s -1e-4",    r"max_step_s -0\.0001 is not positive"),
])
def test_setup_past_its_limit_refused(tmp_path, old, new, message):
    folder = run_folder(tmp_path)
    edit(folder / "probe_setup.txt", old, new)
    with pytest.raises(post.PostError, match=message):
        post.read_setup(folder)


def test_setup_at_its_limits_accepted(tmp_path):
    folder = run_folder(tmp_path)
    edit(folder / "probe_setup.txt", "periods 4", "periods 1")
    edit(folder / "probe_setup.txt", "sample_s 0.0001", "sample_s 0.000125")
    assert post.read_setup(folder) == {"periods": 1, "period_s": 0.000125, "sample_s": 0.000125,
                                       "tone_hz": 4000, "max_step_s": 0.0001, "per_cycle": 2}


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

def test_record_one_sample_short_refused(tmp_path):
    folder = run_folder(tmp_path, record="probe_short.dat")
    assert refusal(folder) == "probe_out.dat ends at 0.000375 s and holds 3 of the 4 samples the deck ran"


def test_record_ending_at_the_last_sample_accepted(tmp_path):
    folder = run_folder(tmp_path)
    rows = (folder / "probe_out.dat").read_text().splitlines()
    (folder / "probe_out.dat").write_text("\n".join(rows[:8]) + "\n")
    samples = post.read_samples(folder, post.read_setup(folder))
    assert samples[:, 0].tolist() == pytest.approx([0.7, 0.5, 0.7, 0.5], abs=1e-12)
    assert samples[:, 1].tolist() == pytest.approx([0.62, 0.58, 0.62, 0.58], abs=1e-12)


@pytest.mark.parametrize("shortfall, accepted", [(0.5e-9, True), (2e-9, False)])
def test_record_end_either_side_of_the_time_slack(tmp_path, shortfall, accepted):
    # The slack is 1e-9 of the 125 us period before the last sample at 475 us.
    folder = run_folder(tmp_path)
    rows = (folder / "probe_out.dat").read_text().splitlines()[:8]
    end = f"{4.75e-4 - shortfall * 1.25e-4:.17e}"
    rows[7] = rows[7].replace("4.74999999999999999e-04", end)
    (folder / "probe_out.dat").write_text("\n".join(rows) + "\n")
    setup = post.read_setup(folder)
    if accepted:
        assert len(post.read_samples(folder, setup)) == 4
    else:
        with pytest.raises(post.PostError, match=r"holds 3 of the 4 samples"):
            post.read_samples(folder, setup)


def test_record_missing_middle_rows_refused(tmp_path):
    # Three of the nine rows cut from the middle keep the first and last
    # times, and every sample instant still lies inside the record.
    folder = run_folder(tmp_path)
    rows = (folder / "probe_out.dat").read_text().splitlines()
    (folder / "probe_out.dat").write_text("\n".join(rows[:3] + rows[6:]) + "\n")
    assert refusal(folder) == ("probe_out.dat: rows 0.00025 s apart after 0.000125 s, and the testbench "
                               "steps at most 0.0001 s, so rows are missing")


@pytest.mark.parametrize("max_step, accepted", [(0.99951e-4, True), (0.9979e-4, False)])
def test_record_gap_either_side_of_the_largest_step(tmp_path, max_step, accepted):
    # The widest gap of the record is 100 us, and the slack 1e-3 of the step.
    folder = run_folder(tmp_path)
    edit(folder / "probe_setup.txt", "max_step_s 0.0001", f"max_step_s {max_step}")
    setup = post.read_setup(folder)
    if accepted:
        assert len(post.read_samples(folder, setup)) == 4
    else:
        with pytest.raises(post.PostError, match="so rows are missing"):
            post.read_samples(folder, setup)


def test_record_starting_at_the_first_sample_accepted(tmp_path):
    folder = run_folder(tmp_path)
    rows = (folder / "probe_out.dat").read_text().splitlines()
    (folder / "probe_out.dat").write_text("\n".join(rows[1:]) + "\n")
    assert len(post.read_samples(folder, post.read_setup(folder))) == 4


def test_missing_record_refused(tmp_path):
    folder = run_folder(tmp_path, record=None)
    assert refusal(folder) == "probe_out.dat: no such file"


def test_record_with_unequal_time_columns_refused(tmp_path):
    folder = run_folder(tmp_path)
    edit(folder / "probe_out.dat", "  2.24999999999999994e-04  5.79", "  2.26000000000000000e-04  5.79")
    assert refusal(folder) == "probe_out.dat: the two time columns differ"


def test_record_with_times_out_of_order_refused(tmp_path):
    folder = run_folder(tmp_path)
    rows = (folder / "probe_out.dat").read_text().splitlines()
    rows[3], rows[4] = rows[4], rows[3]
    (folder / "probe_out.dat").write_text("\n".join(rows) + "\n")
    assert refusal(folder) == "probe_out.dat: times are not rising"


def test_record_starting_after_the_first_sample_refused(tmp_path):
    folder = run_folder(tmp_path)
    rows = (folder / "probe_out.dat").read_text().splitlines()
    (folder / "probe_out.dat").write_text("\n".join(rows[2:]) + "\n")
    assert refusal(folder) == "probe_out.dat starts at 0.000125 s, after the first sample"


# ---------------------------------------------------------------------------
# deviation from the tight run
# ---------------------------------------------------------------------------

# Tight samples: V1 0.7/0.5 V (amplitude 100 mV), V2 0.62/0.58 V (20 mV).
# record                   dev_mv  dev_db      amplitude_mv
DEVIATIONS = [
    ("probe_first_worse.dat",  0.3,  0.02601866, 100.0),
    ("probe_last_worse.dat",   0.3,  0.02601866, 100.0),
    ("probe_second_worse.dat", 0.3,  0.12932084, 20.0),
    ("probe_amplitude.dat",    0.3,  0.04332124, 20.0),
]


@pytest.mark.parametrize("record, dev_mv, dev_db, amplitude_mv", DEVIATIONS)
def test_deviation_by_hand(tmp_path, record, dev_mv, dev_db, amplitude_mv):
    tight = run_folder(tmp_path, "tight")
    found, errors = collected(run_folder(tmp_path, record=record), tight)
    assert not errors
    assert found["dev_mv"] == pytest.approx(dev_mv, rel=1e-6)
    assert found["dev_db"] == pytest.approx(dev_db, rel=1e-6)
    assert found["amplitude_mv"] == pytest.approx(amplitude_mv, rel=1e-9)


def test_tight_against_itself(tmp_path):
    tight = run_folder(tmp_path, "tight")
    found, errors = collected(run_folder(tmp_path), tight)
    assert not errors
    assert found["dev_mv"] == 0 and found["dev_db"] == 0


def test_tight_of_other_length_refused(tmp_path):
    tight = run_folder(tmp_path, "tight")
    edit(tight / "probe_setup.txt", "periods 4", "periods 5")
    assert refusal(run_folder(tmp_path), tight) == "periods is 4 here and 5 in the tight run"


@pytest.mark.parametrize("period, accepted", [("0.0001250000000625", True), ("0.00012500000025", False)])
def test_tight_period_either_side_of_its_tolerance(tmp_path, period, accepted):
    tight = run_folder(tmp_path, "tight")
    edit(tight / "probe_setup.txt", "period_s 0.000125", f"period_s {period}")
    found, errors = collected(run_folder(tmp_path), tight)
    if accepted:
        assert not errors and found["dev_mv"] == 0
    else:
        assert errors == ["period_s is 0.000125 here and 0.00012500000025 in the tight run"]


def test_tight_short_record_refused(tmp_path):
    tight = run_folder(tmp_path, "tight", record="probe_short.dat")
    assert refusal(run_folder(tmp_path), tight) == "probe_out.dat ends at 0.000375 s and holds 3 of the 4 samples the deck ran"


def test_still_tight_output_refused(tmp_path):
    tight = run_folder(tmp_path, "tight")
    rows = [row.split() for row in (tight / "probe_out.dat").read_text().splitlines()]
    (tight / "probe_out.dat").write_text("\n".join(f"{t} {v1} {t} 0.6" for t, v1, _, _ in rows) + "\n")
    assert refusal(run_folder(tmp_path), tight) == "an output of the tight run does not move, so no dB figure can be had"


# ---------------------------------------------------------------------------
# gain at the tone
# ---------------------------------------------------------------------------

def tone(amplitudes, cycles=2, per_cycle=4, first=None):
    """Samples of a tone a quarter of the clock, one column an output, about 0.6 V."""
    import numpy as np
    phase = np.arange(cycles * per_cycle) * 2 * np.pi / per_cycle + 0.3
    columns = np.column_stack([0.6 + value * np.sin(phase) for value in amplitudes])
    if first is not None:
        columns[:per_cycle] = first
    return columns


# Expected from the closed form 20 log10 of the amplitude ratio:
# 20 log10(1.001) = 0.0086815 dB and 20 log10(1.002) = 0.0173544 dB.
@pytest.mark.parametrize("amplitudes, expected", [
    ((0.1001, 0.1),    0.0086815),
    ((0.1,    0.1001), 0.0086815),
    ((0.0999, 0.1),    0.0086902),
    ((0.1001, 0.1002), 0.0173544),
    ((0.1002, 0.1001), 0.0173544),
])
def test_gain_deviation_by_hand(amplitudes, expected):
    found = post.gain_deviation(tone(amplitudes), tone((0.1, 0.1)), 4)
    assert found == pytest.approx(expected, rel=1e-4)


def test_tone_amplitude_of_a_known_sine():
    assert post.tone_amplitude(tone((0.05, 0.2), cycles=3, per_cycle=40), 40) == pytest.approx([0.05, 0.2], rel=1e-9)


def test_first_cycle_left_out():
    upset = tone((0.1, 0.1), first=0.9)
    assert post.gain_deviation(upset, tone((0.1, 0.1)), 4) == pytest.approx(0, abs=1e-9)


def test_single_cycle_used_whole():
    assert post.gain_deviation(tone((0.101, 0.1), cycles=1), tone((0.1, 0.1), cycles=1), 4) == pytest.approx(0.0864325, rel=1e-4)


def test_record_under_one_tone_cycle_refused():
    with pytest.raises(post.PostError, match="3 samples hold no whole tone cycle of 4"):
        post.tone_amplitude(tone((0.1, 0.1))[:3], 4)


def test_tight_without_tone_refused():
    with pytest.raises(post.PostError, match="output 2 of the tight run holds no tone"):
        post.gain_deviation(tone((0.1, 0.1)), tone((0.1, 0.0)), 4)


def test_dead_output_refused():
    with pytest.raises(post.PostError, match="output 1 holds no tone"):
        post.gain_deviation(tone((0.0, 0.1)), tone((0.1, 0.1)), 4)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, capsys):
    tight = run_folder(tmp_path, "tight")
    assert post.main([str(run_folder(tmp_path, record="probe_first_worse.dat")), "--tight", str(tight)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "seconds_per_period = 0.125",
        "points_per_period = 50.5",
        "iterations_per_period = 115",
        "dev_mv = 0.3",
        "dev_db = 0.0260187",
        "amplitude_mv = 100",
        "gain_dev_db = 0",
    ]


def test_main_fails_on_a_refusal(tmp_path, capsys):
    assert post.main([str(run_folder(tmp_path, log="probe_log_no_rusage.txt"))]) == 1
    assert "probe: probe.log: no 'Transient analysis time' line" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# runner
# ---------------------------------------------------------------------------

def test_deck_of_the_tight_variant(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    out = tmp_path / "tight"
    probe.write(cells, "tight", 12, out)
    lines = (out / "probe.sp").read_text().splitlines()
    assert lines[0] == "fl_probe two-integrator switched-capacitor loop for the simulation cost probe"
    for line in [
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param periods = 12",
        ".param edge = 10n",
        f".include {cells / 'miller_ota_a.spice'}",
        f".include {cells / 'tgate.spice'}",
        ".save v(V1) v(V2)",
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-17",
        "set num_threads=1",
        "let tstep = period / 400",
        "let tmax = period / 400",
        'echo "max_step_s $&tmax" >> probe_setup.txt',
        "tran $&tstep $&tstop 0 $&tmax",
        "wrdata probe_out.dat v(V1) v(V2)",
        "rusage all",
    ]:
        assert line in lines
    assert lines[-1] == ".end"
    assert "osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in (out / ".spiceinit").read_text().splitlines()
    assert not [line for line in lines if line.startswith(".include") and "miller_ota.spice" in line]


def test_deck_runs_two_group_a_opamps_at_the_nominal_bias(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    probe.write(cells, "plain", 4, tmp_path / "run")
    lines = (tmp_path / "run" / "probe.sp").read_text().splitlines()
    opamps = [line.split() for line in lines if line.startswith("Xop")]
    assert [words[0] for words in opamps] == ["Xop1", "Xop2"]
    assert all(words[-1] == "miller_ota_a" and "m=" not in " ".join(words) for words in opamps)
    assert [line.split() for line in lines if line.startswith("Ib")] == [["Ib1", "0", "IB1", "25n"],
                                                                          ["Ib2", "0", "IB2", "25n"]]


def test_deck_of_the_plain_variant(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    out = tmp_path / "plain"
    probe.write(cells, "plain", 80, out)
    lines = (out / "probe.sp").read_text().splitlines()
    assert "tran $&tstep $&tstop" in lines
    assert "let tstep = period / 100" in lines
    assert 'echo "max_step_s $&tstep" >> probe_setup.txt' in lines
    assert not [line for line in lines if line.startswith((".save", ".options", "let tmax"))]


@pytest.mark.parametrize("variant, periods, message", [
    ("fastest", 80, r"unknown variant 'fastest'"),
    ("plain",   0,  r"periods 0 is not a positive count"),
])
def test_deck_arguments_refused(tmp_path, monkeypatch, cells, variant, periods, message):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(probe.ProbeError, match=message):
        probe.write(cells, variant, periods, tmp_path / "run")


def test_one_period_accepted(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    probe.write(cells, "plain", 1, tmp_path / "run")
    assert ".param periods = 1" in (tmp_path / "run" / "probe.sp").read_text().splitlines()


def test_wrong_kit_refused(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(probe.ProbeError, match=r"nokit/ihp-sg13g2/libs\.tech/ngspice: no ngspice folder of the kit"):
        probe.write(cells, "plain", 80, tmp_path / "run")


def test_unset_kit_refused(tmp_path, monkeypatch, cells):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(probe.ProbeError, match=r"PDK_ROOT is not set"):
        probe.write(cells, "plain", 80, tmp_path / "run")


def test_netlist_folder_without_tgate_refused(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(cells / "miller_ota_a.spice", netlists)
    with pytest.raises(probe.ProbeError, match=r"netlists/tgate\.spice: no cell netlist"):
        probe.write(netlists, "plain", 80, tmp_path / "run")
    assert not (tmp_path / "run").exists()


# A folder of the views before the op-amp was grouped holds miller_ota.spice,
# whose subcircuit the loop no longer instantiates.
@pytest.mark.parametrize("present", [("miller_ota.spice", "tgate.spice"), ("tgate.spice", "miller_ota_b.spice")])
def test_netlist_folder_without_group_a_refused(tmp_path, monkeypatch, cells, present):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in present:
        source = cells / ("miller_ota_a.spice" if name == "miller_ota.spice" else name)
        shutil.copy(source, netlists / name)
    with pytest.raises(probe.ProbeError, match=r"netlists/miller_ota_a\.spice: no cell netlist"):
        probe.write(netlists, "plain", 80, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_used_run_folder_refused(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    probe.write(cells, "plain", 80, tmp_path / "run")
    with pytest.raises(probe.ProbeError, match=r"probe\.sp exists, and every run needs its own folder"):
        probe.write(cells, "save", 80, tmp_path / "run")


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

# Three periods hold no whole cycle of the 200 Hz tone, so the plain run
# prints its cost and sample figures and then fails on the gain figure.
def test_three_periods_of_the_schematic_loop(tmp_path, cells):
    tight, plain = tmp_path / "tight", tmp_path / "plain"
    for variant, out, extra, code in (("tight", tight, [], 0), ("plain", plain, ["--tight", str(tight)], 1)):
        command = [sys.executable, "-m", "erisc.probe", "--netlists", str(cells), "--variant", variant,
                   "--periods", "3", "--out", str(out), *extra]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert result.returncode == code, result.stderr
    assert result.stderr == "probe: 3 samples hold no whole tone cycle of 40\n"

    # The step caps give at least 400 and 100 points a period.
    tight_figures, errors = collected(tight)
    assert not errors and tight_figures["points_per_period"] >= 400
    plain_figures, errors = collected(plain, tight)
    assert errors == ["3 samples hold no whole tone cycle of 40"]
    assert plain_figures["points_per_period"] >= 100
    assert plain_figures["seconds_per_period"] > 0
    assert plain_figures["dev_mv"] < 1.0

    # the largest steps that the gap check holds each record to
    for folder, steps in ((tight, 400), (plain, 100)):
        assert post.read_setup(folder)["max_step_s"] == pytest.approx(1 / 8000 / steps, rel=1e-9)
