.. ---------------------------------------------------------------------------
.. design_review.rst  design review findings and their cover
.. ---------------------------------------------------------------------------

=============================
erisc design review findings
=============================

1. Scope
========

The plan of erisc (the architecture of the ``ecg_lpf`` filter and its tool)
was reviewed before design work started, with only the statement of work and
the plan as input. Each finding below is a failing case that was shown by a
calculation or a short simulation. The fixes are part of the plan.
A finding whose covering part is not built yet is marked open, and the part is
listed in ``signoff/pending``. No finding eases a limit of the specification.

A second reading of the plan against the specification added the cases
R2-1 to R2-3 in section 3. Those were found by reading, and each was then
worked through on the parts that exist.

2. First review
===============

The findings of the first review are listed in the table below. Severity is
high where a binding row could pass on a broken design or could not be
measured at all.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The -3 dB edge read from coarse tone bins is off by up to 7 Hz, and a
       method check at 125 Hz cannot fail because a tone sits there.
     - high
     - 400-period record (20 Hz bins), tones at most 20 Hz apart across the
       edge, local cubic in dB against log f, method tested on perturbed
       responses to 0.5 Hz.
     - open: gain testbench and its post-processing tests
   * - DR-2
     - Halving the damped integrator of section 1 or 2 keeps the edge and the
       attenuation inside the specification.
     - high
     - The specification fault halves section 3, integrator 1. All six halved
       cases are predicted, the escapes are listed as misses of the
       specification rows, and the coefficient check catches all six.
     - partly: the six half_integrator_cap_coeff faults and
       ``tests/test_synth_netlist.py``, which halves each integrating
       capacitor in a copy of the written netlist. Read back by
       ``erisc.scnet``, s1_i2 gives 124.3 Hz and 43.2 dB and s2_i2 gives
       122.9 Hz and 42.0 dB, both inside the rows, and are listed as known
       misses. The specification fault on section 3 stays open until the
       filter has a layout
   * - DR-3
     - freqz, scnet and ideal-switch runs all evaluate the same capacitors,
       so a sizing error passes all three.
     - high
     - Coefficient check against the pole pairs and a target check with
       stated shares of the window.
     - ``tests/test_synth_netlist.py`` (coefficients within 1 % of the
       pole pairs on the unquantised netlist, within the rounding window of
       the unit counts on the quantised one, target check on the netlist
       read by ``erisc.scnet``) and the inverted_tnetwork fault
   * - DR-4
     - A rendered copy compared with itself can never fail, and a date in a
       header would make it never pass.
     - high
     - Templates render into ``build/netlist``. The committed ``cells`` and
       ``benches`` are compared with that render, and headers name only the
       template and the design file.
     - ``[[rebuilt]]`` entries of ``signoff/ecg_lpf.toml``. A line added to
       the tgate template and rendered without ``make views-commit`` failed
       the rebuilt item of ``cells/tgate.spice`` (``signoff run
       signoff/ecg_lpf.toml --only rebuilt`` on a clean clone)
   * - DR-5
     - Faults aimed at the clock and the op-amp have no row to fail.
     - high
     - Project rows for the op-amp and clock testbenches, added with those
       cells.
     - op-amp rows (``ota_*``) and the mis_sized_tail fault; clock rows open
   * - DR-6
     - A dead bias passes the wake-up figure because parked outputs look
       settled.
     - high
     - Outputs parked at VSS in power-down, reset level taken at the end of a
       120 us window and held near VCM, bias current present, finite failing
       figure, every testbench starting in power-down.
     - output park of miller_ota (ota testbench); wake testbench and
       no_startup fault open
   * - DR-7
     - A sequencer that never releases reset gives no failing number.
     - high
     - Caught by ``make test-digital``. The gain post floors amplitudes and
       prints finite failing figures.
     - open: digital control
   * - DR-8
     - Noise from 0.1 Hz needs a 10 s record, far past the run time-out.
     - high
     - Held-phase ``.noise`` below f1, trnoise transient above it, the long
       record in ``make long``.
     - open: noise testbench
   * - DR-9
     - The p1 to p2 gap hides a complementary phase that lags by a gate.
     - medium
     - Least gap over all turn-off and turn-on pairs of p1, p1b, p2 and p2b
       at the switch thresholds, with the extracted filter as load.
     - open: clock testbench and the overlapping_phases fault
   * - DR-10
     - A quarter-width tail moves gain, phase margin and current the passing
       way.
     - high
     - GBW and settling rows, and the op-amp current held inside a predicted
       window.
     - ``ota_gbw``, ``ota_settle``, ``ota_idd_window``. The mis_sized_tail
       fault fails all three (112.7 kHz, 21.1 us and 1.332 uA at their worst
       corners on the extracted netlist at commit f821531, miller_ota sizing
       note, section 8), while the phase margin rises
   * - DR-11
     - The specification stage alone overruns the CI time on two cores.
     - high
     - Whole run within 100 core-minutes, at most 0.2 s per simulated period
       of the extracted filter.
     - open: the cost probe of ``doc/budget.md`` measures 0.185 s a period
       on 60 transistors (extracted, tt, fast settings), which projects to
       0.77 s for the whole filter. The overrun stands in
       ``signoff/pending`` as erisc:period-cost
   * - DR-12
     - Faults that rerun gain at four corners add a long serial tail.
     - medium
     - Own tests catch where that is natural. Only half_integrator_cap keeps
       a specification catch.
     - open: fault stage budget
   * - DR-13
     - 90 periods of settling leave the slow mode 0.84 dB off.
     - high
     - 200 periods of settling and a 400-period record.
     - open: gain testbench
   * - DR-14
     - 4 uA per op-amp with a weak-inversion reference gives 31 to 34 uA at
       ff_hot.
     - high
     - At most 1.7 uA per op-amp and 1.5 uA of bias at tt, rppd bias
       resistor, ff_hot prediction.
     - ``ota_idd`` at tt; bias_gen open
   * - DR-15
     - An intermodulation product of the multitone lands on a measured bin.
     - medium
     - A tone-set rule in the gain post. See R2-3, which shows that the rule
       as planned refuses the only allowed set.
     - open: gain testbench
   * - DR-16
     - The tail fault rebuilt the layout but not the schematic, so LVS failed
       for any patch.
     - high
     - ``make build`` renders and lays out, and leaves sign-off to ``make``.
       A faulted copy rebuilds netlist, layout and committed views together.
     - mis_sized_tail fault with ``build = "make build views-commit"``. On
       a patched clean clone, drc, lvs and rebuilt passed, and only the ota
       rows failed
   * - DR-17
     - Settling in unity feedback passes an op-amp that is two to three times
       too slow in an integrator.
     - medium
     - Settling and GBW measured in charge-transfer feedback with beta_min
       and the largest load.
     - ota testbench with the smallest beta_min (0.4476, s3_i1) and the
       largest load (2.617 pF, s3_i2) that ``erisc synth`` reports, and a
       test that holds the ota_gbw row at 110 kHz / beta_min of a fresh
       synthesis
   * - DR-18
     - A 1 % coefficient check on the quantised netlist cannot pass, and an
       unbounded re-quantisation loop can hang.
     - high
     - 1 % on the unquantised design, a rounding bound on the quantised one,
       a bounded loop with a non-zero exit.
     - ``tests/test_synth_netlist.py`` and ``tests/test_synth.py``, with a
       design file whose maximum count is too small, which must exit
       non-zero naming section 1 and its figure
   * - DR-19
     - The kit-rule script, the crossings and the per-period overrun row were
       missing from the plan.
     - high
     - Kit-rule script with tests, crossings per block, an overrun row.
     - ``erisc kit-rules`` run by CI on both cells (layout note, section 6),
       ``tests/test_kitrules.py`` and the no_substrate_tie fault. Crossings
       of tgate and miller_ota at 20 extra corners in ``doc/crossings.md``,
       every row met. The overrun row is in ``signoff/pending``
       (``doc/budget.md``). Crossings of the cells not built yet come with
       those cells
   * - DR-20
     - The independent capacitance sum passes on plain capacitors, and an
       odd order has no biquad realisation.
     - low
     - Sum over cap_cmim instances with w and l, odd orders refused.
     - ``tests/test_synth_netlist.py`` (the sum read by ``erisc.scnet``
       equals the report) and ``tests/test_synth.py`` (order 5 refused)

3. Second review
================

The cases below were found by reading the plan. Each one holds for the plan as
written. Their state is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Power-down stepped by CLK edges never drops the bias when the clock
       stops with EN, and an EN pulse low for 20 us between two CLK edges is
       missed by flip-flops that sample EN, so the clock runs with reset
       released while the op-amps restart from VSS.
     - high
     - EN low clears clk_en, asserts rst and then drops bias_en through gate
       delays alone, with no CLK edge needed. ``make test-digital`` gets a
       stopped-clock case and a 20 us EN-low case, and the wake testbench a
       second wake 20 us after the first power-down.
     - open: digital control and wake testbench
   * - R2-2
     - VOUT has no specified load. An op-amp that just meets 60 deg at 2 pF
       falls to about 30 deg at 10 pF, and every row still passes because
       VOUT is unloaded in the testbenches.
     - high
     - VOUT drives at most 2 pF (port table of the README). Every op-amp is
       held to the last op-amp's load, 2 pF of integrator load plus the
       2 pF of VOUT, so the ota testbench loads the output with 4 pF. The
       filter testbenches place 2 pF on VOUT.
     - ota testbench load. The case holds for the op-amp as sized: at
       ff_hot on the schematic netlist the ota testbench gives 63.9 deg with
       4 pF and 47.6 deg with 10 pF (``signoff sim --schematic`` on a
       scratch copy of the testbench with its load changed). Filter testbenches open
   * - R2-3
     - A 400-period record gives 20 Hz bins, so tones at most 20 Hz apart
       from 100 to 160 Hz must be 100, 120, 140 and 160 Hz. Then
       2 x 120 - 100 lands on 140 Hz and 140 + 160 on 300 Hz, and the
       refusal rule of DR-15 refuses the only allowed set.
     - high
     - The tone set is kept and the refusal is replaced by a check at each
       corner, outside CI, that halving every amplitude moves f3db_hz by less
       than 0.1 Hz and atten_300_db by less than 0.1 dB. A short count in
       Python, not kept in the repository, found 52 second- and third-order
       products of the set 20, 100, 120, 140, 160 and 300 Hz on measured
       bins.
     - open: gain testbench

4. Repair of the first cells
============================

The cases below were found after the first cells were built (commit
10fa5a9), by applying mutants to a copy of the project and by feeding crafted
records to the ota post script. Each was reproduced before it was fixed, and
no limit or row was eased. The last column names the tests that fail on the
case. Every mutant named in a case was applied to a copy at the repair commit
and fails the tests listed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP-1
     - ``erisc.post.ota`` accepts a cut record and prints passing figures. A
       transient cut 1 us into the fall prints the rise's 6 us, a transient
       cut before the fall prints settled = 1, and a beta = 1 loop cut at
       600 kHz, before its second 0 dB crossing at 40 deg, prints 69.9 deg.
     - high
     - The testbench writes its stop time, step count, AC stop frequency,
       AC point count, swing point count and half period into
       ``ota_setup.txt``. The post script refuses any other row count, a
       transient that ends early, anything but one rising and one falling
       output step, and a sweep that ends short of its stop frequency or
       above 0 dB. A step that does not settle prints the half period of the
       setup file.
     - ``tests/test_post_ota.py``: ``test_transient_cut_short_is_refused``,
       ``test_unity_loop_cut_before_its_second_crossing_is_refused``,
       ``test_sweep_ending_short_of_its_stop_frequency_is_refused``,
       ``test_loop_gain_above_0_db_at_the_sweep_end_is_refused``,
       ``test_swing_sweep_cut_short_is_refused``,
       ``test_anything_but_one_rise_and_one_fall_is_refused``,
       ``test_a_drifting_output_never_settles``
   * - RP-2
     - No test picks the worse of two unequal values in both orders. The
       mutants "settle_us takes the smaller of rise and fall", "swing_mv
       takes the high side only" and "rise and fall labels swapped" pass.
     - high
     - Whole-run tests with rise and fall of 6 and 14 us and swing sides of
       420 and 280 mV, each in both orders, asserting the worst figure and
       each per-side figure.
     - ``test_whole_run_settling_is_the_slower_step``,
       ``test_whole_run_swing_is_the_smaller_side``
   * - RP-3
     - The settling tests take their expected values from the product's own
       band, so a band of 1 % passes and reads a 14 us fall as 9.33 us.
     - medium
     - Expected values are hand figures (0.1 %, ln 1000) and literals.
     - ``test_settling_either_side_of_10_us`` and the whole-run tests of
       RP-2, ``tests/test_ota_hand.py``
       ``test_settling_follows_the_transfer_crossover``
   * - RP-4
     - Gain, phase margin, settling, swing, on-resistance, leakage and
       injection have no second figure. On-resistance at 2 mV across
       (46.3 kOhm at ss_cold instead of 92.7), on-resistance taken as the
       sweep's minimum, injection halved, gain 6 dB low and leakage taken
       from the lesser sweep all pass.
     - high
     - Each figure kind is compared at one point with a hand calculation or
       a second simulation. Gain against gm and gds of the operating point
       (1 dB), phase margin against the two-pole and zero estimate (2 deg),
       settling against ln(1000) / (2 pi fc) (ratio 0.8 to 1.4), swing
       against an L-C open-loop deck at each edge, on-resistance against
       separate operating points at 1 mV (5 %), leakage against operating
       points at abstol 1e-18 and with a planted 1 TOhm on either terminal
       (5 %), injection against a second transient on 2 pF (10 %).
     - ``tests/test_ota_hand.py``, ``tests/test_tgate_hand.py``
   * - RP-5
     - Design inputs pass unchecked. VCM = 1.5 V with VDD = 1.2 V and
       beta_min = 3.0 both render. A missing device, cell key or tgate
       table, or a cell that is not a table, ends in a traceback.
     - medium
     - 0 < VCM < VDD and 0 < beta_min <= 1 are checked, with beta_min below
       1 at the testbench's four digits. One table of expected keys names
       every missing or unknown key. Template errors become design errors.
     - ``tests/test_design.py``: ``test_vcm_inside_supply``,
       ``test_design_tables``, ``test_missing_devices_table``,
       ``test_top_tables``; ``tests/test_netlist.py``:
       ``test_bad_synthesis_record``, ``test_ota_bench_needs_beta_below_one``,
       ``test_template_error_is_design_error``

The repair also adds tests for the post script's remaining refusals (fewer
than 100 transient rows, time columns that differ, beta outside (0, 1],
frequencies out of order), a read-back of every device size from the
rendered netlists, a finger width off the 10 nm grid (w = 0.31 um, two
fingers), and a ``make test`` that names an empty test collection.

5. Review of the landed synthesis
=================================

The findings DR-29 to DR-38 came from a circuit review of the landed
synthesis at commit 4fb6f16 and of the repair orders that followed. Their
state after the noise repair (commit 46fa26e) and the quantiser repair
(commits af7c02e and 725340e) is given in the last column. No limit or row
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - The area-minimised T-networks give about 341 uVrms of kT/C noise
       referred to the input over 0.1 to 125 Hz.
     - high
     - Per-branch kT/C charge model, each branch shaped to the input. A
       noise budget of the design file picks the assignment. ecg_lpf takes
       a spread limit of 20 and 130 uVrms (393 units, 129.0 uVrms, against
       226 units and 173.7 uVrms area-minimised).
     - ``tests/test_synth_noise.py`` (plain branch against its hand figure,
       the earlier assignment at 360.1 uVrms), ``tests/test_tnetwork_noise.py``
       (one T-network and one plain branch against a transient with 4kTR
       switch noise, within 20 %)
   * - DR-30
     - Each first op-amp of the T-network assignment reaches the input with
       a gain of about 4.
     - high
     - Noise gains of every op-amp at DC, 125 Hz and as band-rms figures
       for white and 1/f noise, in synth.json.
     - ``tests/test_noise_gain.py`` (six ideal-switch runs, worst -2.4 % at
       125 Hz), ``tests/test_synth_noise.py`` (the earlier assignment against
       its ngspice figures within 10 %)
   * - DR-31
     - Tones near multiples of fclk alias into the band.
     - high
     - Input condition in the datasheet and an alias row of the gain
       testbench.
     - open: gain testbench and datasheet
   * - DR-32, DR-34, DR-35
     - Synthesis is fragile away from ecg_lpf's clock ratio. A 12 kHz clock
       is refused, a 32 kHz clock breaks the spread limit, the z^-1 form is
       taken before the target check, the stop band is fixed at 300 Hz and
       44 dB, and a joint rounding search without a bound reaches 3.4e8
       candidates a section.
     - high
     - Each integrator group searched on its own (rounding of every
       capacitor and T-network part, the integrating capacitor within a
       window), the groups of a section paired in arrays under a candidate
       count of the design file, the form chosen after the target check,
       the stop band a pair of the design file, ratios past the spread limit
       or below 1/(S(S+2)) refused with the bound, orders above 8 refused,
       and a grid of 28 cases (orders 2 to 8, clock ratios 32 to 256) with
       committed outcomes. ecg_lpf falls from 418 to 393 units at 129.0
       uVrms.
     - ``tests/test_synth_grid.py`` (25 synthesised and 3 refused, each
       held to its committed outcome and its own limits, the grid file read
       through a checked reader), ``tests/test_synth_search.py`` (ratio
       bounds, the candidate bound just either side, the form choice, the
       stop-band keys), ``tests/test_synth_noise.py`` (op-amp limits just
       either side, the closest op-amp of a refusal in either order); the
       grid's cost in ``doc/budget.md``. Where the candidate bound binds, a
       quieter set beyond it is not searched, so ecg_lpf with only its clock
       raised to 32 kHz is refused on its 130 uVrms budget (259.7 uVrms
       reached, ``doc/synthesis.md`` section 15)
   * - DR-33
     - The 2 fF T-node figure is optimistic, and quantised levels differ
       from the scaled ones.
     - low
     - T-node estimated from Cb's bottom plate (1.114 fF a unit), the off
       switch (0.52 fF) and 30 um of Metal2 (2.20 fF), 4.95 fF for two units
       and 7.17 fF for four. synth.md gives the quantised level of every
       op-amp output.
     - ``tests/test_synth_noise.py`` ``test_tnode_parasitic_hand``, the off
       tgate in ``tests/test_tnetwork_noise.py`` (0.518 fF); extraction open
   * - DR-36
     - A noise gain checked at DC passes a zero for the second op-amps.
     - high
     - Band-rms gains and the 125 Hz gain checked against ngspice.
     - ``tests/test_noise_gain.py``
   * - DR-37
     - Plain branches break a spread limit of 6, and larger capacitors raise
       the op-amp loads.
     - high
     - The search holds every op-amp within 4 pF and beta 0.3. The chosen
       set has 3.414 pF and 0.525, and every ota row passes.
     - ``tests/test_synth_noise.py`` ``test_opamp_limits_just_either_side``,
       the ota rows of ``signoff run``
   * - DR-38
     - A trnoise run of the ideal-switch deck shows 1/1,700 of kT/C.
     - high
     - A deck of one branch with 10 MOhm switches, a noise step of 25 ns
       and 200 periods.
     - ``tests/test_tnetwork_noise.py``

With the new network the single-pole settling estimate of RP-4 reads 1.4
times slower than the ota testbench at tt (3.95 us against 2.87 us), outside
its 0.8 to 1.4 window, because the margin of 78 deg puts the slower
closed-loop pole near 1.5 fc. The case stays in ``tests/test_ota_hand.py``
as a listed miss, and ``test_settling_follows_the_two_pole_loop`` holds the
testbench to the two-pole estimate (ratio 1.07).

6. Repair of untested behaviours
================================

A mutation probe of the project's own checks at commit 725340e broke each
behaviour below on a copy, and the whole suite still passed. The repair adds
a test for each, and each test was run against the mutant named in the
second column on a scratch copy, where it fails. Two of the behaviours were
also wrong in the product, as the fix column states. DR-44 came from a
review of the orders and from signoff's report of the same commit. No limit
or row was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RU-1
     - The noise-bounded choice with the estimate margin removed, or with
       the first or last set kept in place of the least, passes. A refusal
       named the least estimate, not an exact figure: ecg_lpf at a budget of
       90 uVrms was refused at 98.1 uVrms, which no set reaches (98.9 uVrms
       exact).
     - medium
     - When no estimate comes within the margin of the budget, the sets
       within the margin of the least estimate are worked out exactly and
       the least exact figure is named (``erisc/synth/noise.py``).
     - ``tests/test_synth_noise.py``: a set estimated at 131 uVrms and
       exactly 129.5 uVrms is chosen on a 130 uVrms budget, the margin just
       either side, and refusals with two sets inside the margin in both
       orders
   * - RU-2
     - A filter edge just past the tolerance on the low side passes when the
       absolute value is dropped from the target check, and a figure that
       is not a number passes both comparisons.
     - medium
     - The comparisons are written so that NaN fails
       (``erisc/synth/filter.py``).
     - ``tests/test_synth.py``: 123.74 Hz refused and 123.76 Hz taken
       (126.24 and 126.26 Hz above), the ecg_lpf response moved either way
   * - RU-3
     - Stop-band attenuation taken against 1 instead of the DC gain passes.
     - medium
     - None needed.
     - ``tests/test_synth.py``: ecg_lpf with section 1 at a DC gain of 2
       and 0.5, and a hand section with G/C = 2
   * - RU-4
     - Op-amp loads computed with the wrong series pair of a T-network pass,
       because every tested T-network had Ca = Cb.
     - medium
     - None needed.
     - ``test_opamp_loads_unequal_tnetwork_parts_hand`` (2.2372678 pF and
       beta 261/305 as hand figures)
   * - RU-5
     - A record reader that refuses NaN but takes inf or -inf passes. The
       layout netlist reader took 1e999u as an infinite length, and the
       ideal-switch deck took an infinite amplitude.
     - medium
     - ``erisc/layout/main.py`` refuses a length that is not finite, and
       ``erisc/verify.py`` an amplitude that is not a positive finite
       number.
     - ``tests/test_records.py`` (every reader, with inf, -inf, Infinity,
       1e999 and NaN), ``tests/test_verify.py``
   * - RU-6
     - The kit-rule script with paths dropped from its shape flags passes,
       so a Metal2 path alone could pass as nothing judged.
     - medium
     - None needed.
     - ``tests/test_kitrules.py``: boxes, polygons and paths alone and
       mixed at 0.235 and 0.245 um of a wide line, and an N+ path for LU.b
   * - RU-7
     - The drawn-area estimate has no hand figure, so a missing dummy ring,
       round in place of ceil or a fixed pitch pass.
     - low
     - None needed.
     - ``tests/test_synth_area.py``: one section of 59 units at an 11 um
       pitch, side 8, 36 dummies, 12100 um2
   * - DR-44
     - The op-amp tail floats in power-down at 0.54 to 0.66 V. Tying it the
       way MN1 and MN2 tie their nodes (an NMOS on ENB to VSS) turns the
       input pair on from VCM and draws 16.7 uA an op-amp at tt and 18.4 uA
       at ff_hot after extraction, while every row with EN high passes.
     - high
     - MP3, a PMOS on EN, ties the tail to VDD (0.31 nA at tt and 12.5 nA at
       ff_hot after extraction). The ota testbench gains the row
       ota_idd_off, at most 14 nA at every corner, the share of one op-amp
       in the 100 nA idd_off stretch row.
     - ota_idd_off, the planted fault tail_tied_low, and
       ``tests/test_ota_hand.py`` (power-down current against a second
       operating point, the tail within 10 mV of VDD)

The review of the orders gave 29.7 uA at tt for the NMOS tie, and the ota
testbench gives 16.7 uA after extraction (16.9 uA on the schematic). The
conditions of the review's figure are not recorded, so the difference was
not traced. Both are far above the row.

signoff's report of commit 725340e noted an operating point of the ota
testbench that converged only by ngspice's transient fallback. The point was
in the swing sweep at ss_hot (+350 mV, EN high), not in power-down. The
transient fallback starts from the transient values of the sources, so that
point was solved with EN low, which is where the floating tail was seen.
The ota post-processing now refuses a swing record whose output level does
not rise at every point. Run on the record of that run at ss_hot, it refuses
point 81 (2.7 uV after 0.94 V), and ``tests/test_post_ota.py``
``test_swing_point_out_of_order_is_refused`` holds the check. MP3 alone did
not mend the cause: every point still needed dynamic gmin stepping, and the
check then refused the swing record of the mis_sized_tail fault run at
ss_hot in a clean-clone CI at commit e9670b6 (2.4 uV after 0.33 V at point
19), so the fault was not counted as caught. The testbench now gives ngspice
a .nodeset hint (VCM on INN and FB, 0.3 V on the bias diode), with which no
point of the four corners, schematic or extracted, nor of the two records
that had fallen back, needs any stepping.
``test_every_operating_point_converges_without_stepping`` fails when one
does at tt (174 points without the hint).

A clean-clone run of ``.ci/run`` at commit b7f8eb8 failed in the fault
stage. The builds of mis_sized_tail and tail_tied_low ran at once, and the
kit's PCell library writes its preprocessed code to a fixed file in the
temporary folder and removes it after loading, so one build lost the file
(FileNotFoundError for /tmp/pnpMPA_code_pre.py). ``erisc layout`` now gives
each klayout run a temporary folder of its own, and
``tests/test_layout.py`` ``test_each_layout_run_has_a_temporary_folder_of_its_own``
holds that.

7. Op-amp sizing
================

The op-amp order of the plan's review replaced the hand-sized miller_ota by
``erisc size``. The cases below come from the circuit review of the first
cells (commit 10fa5a9, schematic, tt unless named), from a transistor-level
preview of the whole core with the hand-sized cells (noise-bounded
capacitors of commit 725340e, ideal clocks, an ideal IBIAS on every op-amp,
400 + 400 periods), and from the sizing work itself. The first two sets were
review runs outside the project and are quoted, not repeated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-45
     - The filter response does not bound the op-amp current. With IBIAS cut
       from 0.1 uA to 12.5 nA every tone of the preview moved by less than
       0.01 dB at tt and ss_cold and by less than 0.05 dB at ff_hot, and THD
       did not change. At 3.1 nA ff_hot lost 0.1 to 0.4 dB, because the
       gain fell to 50 dB there.
     - medium
     - The sizer minimises the supply current. The gain target is set by
       the finite-gain shift of the edge, (k1 + k2) / A for each section
       with k the switched-to-integrating ratios of synthesis, held below
       0.5 % of the edge, and by the 60 dB floor.
     - ota_X_gain; ``tests/test_size.py`` (the shift against the
       ideal-switch deck at 60.3 dB)
   * - DR-46
     - What binds the current is the ota rows and the wake. The in-reset
       wake of the preview core to 10 mV grew as 1 / IBIAS: 5.5 us at
       0.1 uA, 34.5 us at 12.5 nA and 65.2 us at 6.25 nA (ss_cold), mostly
       the slew of the Miller capacitor by about 1 V out of power-down.
     - high
     - The ota testbench measures the wake from EN with the reset closed,
       at the low end of the bias range, against 20 us, the op-amp's share
       of the 50 us wake row. The sizer predicts it (bias gates, the fall
       of x1, the slew of Cc and the linear tail).
     - ota_X_wake
   * - DR-47
     - The ideal 0.1 uA source hid the bias spread. With 0.07 uA at ss_hot
       GBW was 314.8 kHz and settling 10.09 us, and the current left the
       1.40 to 1.58 uA window at both ends (1.047 uA at ss_hot with
       0.07 uA, 2.056 uA at ff_hot with 0.14 uA).
     - high
     - The design file gives IBIAS from 17.9 to 32.8 nA (a hand estimate of
       the rppd reference), and each row runs at the end that bounds it:
       GBW, settling and wake at the low end, phase margin and the absolute
       current at the high end. The window row checks the sizer's
       prediction at tt, and the mirror ratio is held at every corner.
     - ota_X_gbw, ota_X_settle, ota_X_wake, ota_X_pm, ota_X_idd,
       ota_X_idd_window, ota_X_idd_ratio
   * - DR-48
     - The in-band noise of the hand-sized op-amp in unity feedback with
       4 pF was 95.3 uVrms over 0.1 to 125 Hz, twice the filter's kT/C
       floor, from the 1.6/0.5 um mirror (27.8 uVrms at 6.4/2 um).
     - high
     - The sizer holds each group's noise at the filter input, each member
       through its own flicker and white noise gains, with the folded
       sampled noise of Cc, against its share of the 129 uVrms kT/C noise
       of synthesis.
     - ota_X_noise
   * - DR-49
     - Input offset sigma of the hand-sized op-amp was 4.39 mV over 30
       mismatch samples, 1.56 mV with M3/M4 matched.
     - medium
     - The sizer predicts the sigma from the kit's Pelgrom coefficients and
       holds it below 3 mV, and the layout draws M1/M2 and M3/M4 in common
       centroid with dummies.
     - ota_X_offset (20 samples at tt)
   * - DR-50
     - Phase margin at ff_hot with 0.14 uA was 63.9 deg at 4 pF and 51.6 deg
       at 8 pF, and extraction took 2.2 deg more.
     - high
     - The margin row runs at the high bias end with the group's full load,
       and the sizer keeps an allowance for the model and for the layout.
     - ota_X_pm
   * - DR-51
     - At ff_hot the low-voltage NMOS leaks about a tenth of its current at
       VGS = 0, because a one-finger diode at 17.9 to 32.8 nA sits at
       VGS = 0.06 to 0.09 V. Group a of the hand case (a tail of nine
       fingers at 5.66 um) drew 42.3 nA in power-down at ff_hot with the
       tail tied to VDD, against the 14 nA share.
     - high
     - MN3 (EN) under M5 and MP4 (ENB) above M6 stack with the off devices;
       the middle node rises and the upper device sees a negative VGS. A
       10-finger tail at ff_hot leaks 4.7 nA in place of 52.6 nA. The sized
       groups draw 6.7 and 6.2 nA at ff_hot after extraction.
     - ota_X_idd_off; ``tests/test_size.py`` (stacked leakage against
       ngspice)
   * - DR-52
     - The ota testbench opens the charge-transfer loop with a voltage
       source between OUT and the feedback capacitor, so the network is
       driven by the source and the op-amp's output impedance enters the
       loop it reads. A loop model that loads OUT with the network read
       GBW up to 20 % above the testbench, and the capacitor corners move
       Cc by 10 % either way, which the tables do not carry.
     - medium
     - The sizer solves the four nodes with the source in place and scales
       Cc by the corner (0.9 at bcs, 1.1 at wcs). Its remaining errors are
       kept as stated allowances in the design file.
     - ``tests/test_size.py`` (prediction against the testbench at tt)
   * - DR-53
     - The folded term 4kT / (3 beta Cc) counts the input pair alone; the
       load mirror and second stage add sampled noise it omits.
     - medium
     - The op-amp note states noise_uv as a lower bound.
     - none (documents only)
