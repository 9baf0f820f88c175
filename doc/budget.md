# Simulation budget

## 1. Budget

The testbench lengths of ecg_lpf are set by accuracy, so the cost of one
simulated clock period of the extracted filter sets the time of CI. The
budget items and their state at this commit are listed below.

| item | budget | state |
|------|--------|-------|
| one simulated period, extracted filter | at most 0.2 s on one core | projected 0.77 s with the fast settings of section 4, a row of signoff/pending |
| whole CI run | within 60 min wall and 100 core-minutes | 30.1 min wall and 50.5 core-minutes with the op-amp sizer, its two groups and 1,866 tests (`.ci/run` on a clean clone of commit df2e435 with an empty HOME, on a machine of 8 cores; on 2 cores the sizer and the fault builds run one after another, about 45 min by the same core-minutes); 8.8 min and 15.0 core-minutes at commit f4327d6 before the sizer (section 7) |
| spec stage | about 21,000 periods | 270 core-minutes at 0.77 s a period, so the testbenches of the filter need fewer periods or a cheaper period before they are built |
| fault stage | about 15 min wall | 12.3 min wall for 10 faults at commit df2e435, most of it mis_sized_tail, whose build sizes the op-amps again (2.5 min at commit f4327d6) |
| synthesis stage | at most 4,000,000 candidates a section (search_candidates_max), no time bound | 2.2 s wall for ecg_lpf, 73 s wall for the grid test of 28 cases (section 8) |

## 2. Probe deck

The cost is measured on a probe, a damped Fleischer-Laker biquad built from
the project's own cells. It is a testbench deck and never a signed-off cell.
Op-amp 1 integrates on D and takes the input through G and the output of
op-amp 2 through C. Op-amp 2 integrates on B, takes V1 through A and is
damped by the switched capacitor F. Every switched branch is
parasitic-insensitive, with four tgate switches. The deck body is
probe/loop.sp, and the runner erisc/probe.py places the kit models (tt,
27 C), the two cell netlists, the lines of the variant and the .control
block around it.

The parts of the probe are listed below.

| part                   | count      | value                                            |
|------------------------|------------|--------------------------------------------------|
| miller_ota             | 2          | 14 transistors each, 43 in the extracted netlist (15 since the tail tie of DR-44, not rerun) |
| tgate                  | 16         | 2 transistors each                               |
| cap_cmim unit          | 24         | 5.77 um by 5.77 um, 50.9 fF                      |
| integrating capacitors | D, B       | 8 units each                                     |
| switched capacitors    | G, C, A, F | 2 units each                                     |
| transistors            | 60         | schematic count, 118 in the extracted netlist    |
| circuit equations      | 247        | schematic, 765 extracted                         |

The extracted op-amp holds three times the devices of the schematic, because
each finger of M6 and M7 is extracted as a device of its own, and it brings
188 wiring resistors and 128 coupling capacitors. The extracted tgate adds
8 resistors and 23 capacitors.

The loop has a pole pair near 320 Hz with a Q near 1 and unity gain to V2
at DC. The sources are ideal, which a testbench allows. The supply is 1.2 V,
VCM is 0.6 V, EN is high and each op-amp has its own 0.1 uA bias. The clock
is 8 kHz. P1 is high from the start of each period and P2 from the half
period, with 10 ns edges and 1 us between the end of one edge and the start
of the next. The input is a 0.1 V sine at 200 Hz, so 80 periods hold two
tone cycles. The operating point holds both summing nodes and both outputs
at VCM, and the transient releases them.

The deck writes V1 and V2 as whole waveforms and its setup (period count,
period, sample instant, tone, largest step) to probe_setup.txt. The post script
erisc/post/probe.py reads both outputs at the instant P2 starts to fall in
each period, which is a breakpoint and so a simulated point. Its figures
are listed below.

| figure                | meaning |
|-----------------------|---------|
| seconds_per_period    | ngspice's transient analysis time ('rusage all') over the period count |
| points_per_period     | transient time points, rejected ones included, over the period count |
| iterations_per_period | Newton iterations over the period count |
| dev_mv                | largest difference of any sample of either output from the tight run |
| dev_db                | 20 log10((amplitude + dev) / amplitude), the larger over the two outputs, amplitude being half the peak-to-peak of the tight samples (145.1 mV on V1, 119.3 mV on V2) |
| gain_dev_db           | largest gain difference at the tone from the tight run over the two outputs, from the tone's bin over the last tone cycle (40 samples), the first cycle being start-up |

gain_dev_db is the figure that the budget's accuracy rule (gain within
0.01 dB of a tight run) names. dev_db is stricter, because it also counts
the start-up cycle, phase and offset. A record shorter than the deck's
period count, one with two neighbouring rows further apart than the largest
step, or one that holds no whole tone cycle, is refused.

## 3. Variants

Each variant is a small set of lines in the table of erisc/probe.py. They
are listed below, with the step given per clock period T. A variant without
a maximum step keeps the default of ngspice, which is the step itself in
any run longer than two periods.

| variant     | edge  | step   | maximum step | lines                                                           |
|-------------|-------|--------|--------------|-----------------------------------------------------------------|
| reference   | 10 ns | T/1000 | T/1000       | outputs saved, reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 |
| tight       | 10 ns | T/400  | T/400        | outputs saved, reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-17 |
| plain       | 10 ns | T/100  | default      | none, so every node voltage and source current is saved         |
| save        | 10 ns | T/100  | default      | outputs saved (.save v(V1) v(V2))                               |
| klu         | 10 ns | T/100  | default      | outputs saved, klu                                              |
| breakpoints | 1 us  | T/100  | default      | outputs saved                                                   |
| loose       | 10 ns | T/100  | default      | outputs saved, abstol=1e-10 vntol=1e-5                          |
| step        | 10 ns | T/40   | default      | outputs saved                                                   |
| fast        | 10 ns | T/40   | default      | outputs saved, klu, abstol=1e-10 vntol=1e-5                     |
| strict      | 10 ns | T/40   | default      | outputs saved, klu, reltol=1e-5 chgtol=1e-16                    |

The ngspice-45 of this machine is compiled with KLU, but it uses Sparse 1.3
unless `.options klu` is given. Every log names its solver on the line
'Using ... as Direct Linear Solver', and only the klu, fast and strict logs
name KLU.

The breakpoints variant slows the clock edges from 10 ns to 1 us. Each edge
corner is a breakpoint, after which ngspice restarts from a tenth of the
distance to the next breakpoint, so slower edges need fewer points to climb
back to the maximum step. The gap between phases is kept, so the phases
still never overlap. The loose variant keeps the default reltol of 1e-3 and
raises abstol to 0.1 nA and vntol to 10 uV.

The reference variant checks the tight run. Over 80 periods, tight differs
from it by 0.025 mV (0.0018 dB) and 0.0007 dB in gain on the schematic, and
by 0.008 mV (0.0006 dB) and 0.000005 dB in gain on the extracted netlist,
so tight is a sound yardstick for 0.01 dB.

## 4. Results

Every variant ran 80 periods on the schematic and on the extracted
netlists, one run at a time, three times (tight once). The time is ngspice's
own analysis time, with its median and extremes over the three runs. Points,
iterations and deviations were equal in every repeat.

| variant     | netlist   | s/period | least | most  | points/period | iterations/period | dev (mV) | dev (dB) | gain_dev (dB) |
|-------------|-----------|----------|-------|-------|---------------|-------------------|----------|----------|---------------|
| tight       | schematic | 0.687    | 0.687 | 0.687 | 878.0         | 2325              | 0        | 0        | 0             |
| plain       | schematic | 0.141    | 0.118 | 0.168 | 160.4         | 366               | 0.159    | 0.0095   | 0.0020        |
| save        | schematic | 0.138    | 0.120 | 0.160 | 160.4         | 366               | 0.159    | 0.0095   | 0.0020        |
| klu         | schematic | 0.113    | 0.109 | 0.140 | 160.4         | 366               | 0.156    | 0.0093   | 0.0020        |
| breakpoints | schematic | 0.135    | 0.114 | 0.137 | 133.0         | 302               | 2.263    | 0.1629   | 0.0235        |
| loose       | schematic | 0.107    | 0.098 | 0.142 | 160.4         | 359               | 0.164    | 0.0098   | 0.0020        |
| step        | schematic | 0.121    | 0.074 | 0.140 | 104.2         | 253               | 0.173    | 0.0104   | 0.0022        |
| fast        | schematic | 0.099    | 0.097 | 0.134 | 104.2         | 247               | 0.199    | 0.0119   | 0.0035        |
| strict      | schematic | 0.433    | 0.327 | 0.484 | 363.9         | 1043              | 0.119    | 0.0071   | 0.0019        |
| tight       | extracted | 1.852    | 1.852 | 1.852 | 918.8         | 2344              | 0        | 0        | 0             |
| plain       | extracted | 0.323    | 0.283 | 0.450 | 160.5         | 364               | 0.202    | 0.0121   | 0.0006        |
| save        | extracted | 0.336    | 0.322 | 0.387 | 160.5         | 364               | 0.202    | 0.0121   | 0.0006        |
| klu         | extracted | 0.257    | 0.248 | 0.312 | 160.5         | 364               | 0.194    | 0.0131   | 0.0006        |
| breakpoints | extracted | 0.259    | 0.256 | 0.293 | 133.0         | 301               | 1.724    | 0.1186   | 0.0103        |
| loose       | extracted | 0.327    | 0.313 | 0.349 | 160.5         | 356               | 0.196    | 0.0122   | 0.0006        |
| step        | extracted | 0.268    | 0.237 | 0.293 | 104.3         | 251               | 0.201    | 0.0120   | 0.0007        |
| fast        | extracted | 0.185    | 0.165 | 0.239 | 104.2         | 243               | 0.197    | 0.0120   | 0.0008        |
| strict      | extracted | 0.754    | 0.599 | 0.911 | 350.6         | 976               | 0.122    | 0.0089   | 0.0004        |

The machine was shared, and the same deck varied by up to a third in time
from run to run. Iterations per period are exact, so they rank the variants
more firmly than the times do.

Under Sparse 1.3, loading the devices takes 91 % of the schematic run and
77 % of the extracted one, and that load scales with the iterations. Saving
fewer vectors and looser abstol and vntol therefore change little in time.
Saving only the outputs does cut memory, from 99 MiB to 24 MiB for the
extracted deck, most of it the 765 saved vectors, which matters in runs of
hundreds of periods. KLU halves the factor and solve time, about a fifth of
the extracted run.

Most points of a default run come from the step cap, 100 a period at T/100,
and the rest from the restart after each clock edge. A step of T/40 removes
a third of the iterations. Slower edges remove a sixth, but they move the
outputs by 1.7 to 2.3 mV and the gain by 0.010 to 0.024 dB, so the
breakpoints variant is not used.

The fast variant holds the gain at the tone within 0.0035 dB of tight on
the schematic and 0.0008 dB on the extracted netlist, at two thirds of
plain's iterations and 0.57 of its extracted time. It is the setting that
the projection of section 6 uses. Its sample deviation of 0.012 dB is that
of plain too, so it comes with the default reltol and not with the
speed-ups. The least costly setting measured within 0.01 dB on the stricter
dev_db is strict, at 2.7 to 2.9 times plain's iterations.

## 5. Whole-process time

The decks of plain and fast on the extracted netlist were also timed as
whole processes, one run at a time, with their logs kept so that ngspice's
own analysis time of the same runs could be read. The comparison is given
below.

| deck             | whole-process wall time, median of 5 runs | analysis time, median of the same runs | ratio |
|------------------|-------------------------------------------|----------------------------------------|-------|
| plain, extracted | 24.04 s                                   | 23.59 s                                | 1.019 |
| fast, extracted  | 14.72 s                                   | 14.23 s                                | 1.034 |

The two agree within 4 %, so ngspice's analysis time measures the cost and
would show a factor of 2. The difference of 0.45 to 0.5 s is the start-up of
ngspice, which reads the 17,000 lines of the deck with the kit libraries,
expands the subcircuits and loads the OSDI models. A one-period run of the
plain extracted deck takes 0.97 s as a whole process for 0.35 s of
analysis. At 0.18 s a period, start-up is under 1 % of a 600-period run.

## 6. Projection

The plan takes the cost of a period as linear in the transistor count. The
probe has 60 transistors in its schematic, and the whole filter has about
250 with its clock generator and sequencer. The six op-amps and the 53
switches of the three biquads in build/ecg_lpf/fl_filter.spice make 84 and
106 transistors, 190 in all. The projections from the extracted medians of
section 4 are given below.

| scope                | transistors | plain (s/period) | fast (s/period) | strict (s/period) | fast against 0.2 s |
|----------------------|-------------|------------------|-----------------|-------------------|--------------------|
| probe, measured      | 60          | 0.32             | 0.18            | 0.75              |                    |
| op-amps and switches | 190         | 1.02             | 0.59            | 2.39              | 2.9 times          |
| whole filter         | 250         | 1.35             | 0.77            | 3.14              | 3.9 times          |

No variant reaches the target of 0.2 s a period on one core, so the
overrun stands in signoff/pending with the projected 0.77 s. The plan's
anchor of 19.5 us per transistor per time point compares with 14.7 us for
the schematic probe and 33.6 us for the extracted one, counted per
schematic transistor, and the fingers of the extracted op-amp make most of
that difference. The filter has a smaller share of op-amp transistors than
the probe (84 of 250 against 28 of 60), which favours it slightly. Its
clock generator drives the switches with transistor edges, which are not
breakpoints, and those edges may cost more points than the ideal clock
here.

At 0.77 s a period, the 24 gain runs of 600 periods alone take 185
core-minutes, and the spec stage of about 21,000 periods 270
core-minutes, against 70 in the plan. The gain, thd, psrr and noise
testbenches must therefore be shortened or made cheaper per period before
they are built, with every corner, sample and row kept.

## 7. Sign-off run

One whole `signoff run signoff/ecg_lpf.toml` was timed on the first cells
with /usr/bin/time, and each stage again alone with `--only STAGE` into a
folder of its own. The stage wall times below are those of the whole run's
report.json, and the core times (user and system) those of the run alone,
which also holds the start of signoff. The machine has 8 cores.

| stage   | wall in the whole run | wall alone | core time alone |
|---------|-----------------------|------------|-----------------|
| lock    | 0.0 s                 | 1.0 s      | 1.7 s           |
| drc     | 8.4 s                 | 9.7 s      | 19.3 s          |
| lvs     | 0.7 s                 | 1.4 s      | 2.5 s           |
| pex     | 1.4 s                 | 2.3 s      | 4.0 s           |
| spec    | 38.1 s                | 46.7 s     | 160.1 s         |
| rebuilt | 0.0 s                 | 0.6 s      | 1.3 s           |
| faults  | 138.1 s               | 269.9 s    | 334.3 s         |
| whole   | 177.2 s               |            | 367.8 s         |

Alone, the fault stage also ran a clean copy of the project (the clean-spec
and clean command logs of its folder) and took twice its wall time in the
whole run. The build (`make build`) takes 12.2 s of wall time and 15.0 s of
core time, and the kit-rule script 1.2 s and 1.9 s. The spec stage runs the
two testbenches of the first cells at four corners, and its core time will
grow with the filter's testbenches as section 6 gives.

## 8. Synthesis stage

The quantiser is bounded by its candidate count and never by time, so its
cost is given here in seconds and in candidates. Every run below was made at
commit 491068a, from the project root in the project's virtual environment,
one at a time, with OMP_NUM_THREADS=1 and OPENBLAS_NUM_THREADS=1. The
checkout held uncommitted edits of other files, none of them under erisc/,
design/ or tests/.

`python -m erisc synth design/ecg_lpf.toml --out /tmp/budget-synth` was
timed as a whole process, one warm-up run and then five counted runs. Its
figures are listed below.

| figure                 | median | least | most  |
|------------------------|--------|-------|-------|
| wall time (s)          | 2.19   | 2.11  | 2.62  |
| core time (s)          | 2.19   | 2.11  | 2.61  |
| peak memory (MiB)      | 172    | 172   | 172   |

The search of each section, as synth.json of those runs records it under
"search", is listed below. No section of ecg_lpf reaches the candidate
bound, so every search runs to the 16-unit maximum.

| section | candidates | passing | group 1 sets | group 2 sets | searched to (units) |
|---------|------------|---------|--------------|--------------|---------------------|
| 1       | 87,314     | 327     | 298          | 293          | 16                  |
| 2       | 284,664    | 490     | 696          | 409          | 16                  |
| 3       | 425,160    | 687     | 1,181        | 360          | 16                  |

`python -m pytest -q tests/test_synth_grid.py` was timed in the same way
with three counted runs, each of which passed 171 tests. Its median wall
time is 72.9 s (least 71.9 s, most 85.5 s), its median core time 72.9 s and
its peak memory 331 MiB.

The cost of each grid case was measured in one further run at commit
84a51b2, a script outside the repository that calls erisc.synth.synthesise
on the design data of tests/cases/synth_grid.py (case_data) with
time.process_time around the call. The cases are listed below, with the
candidates of the section that has the most and the least step that any
section was searched to. A refusal gives the figure of each form's message.
The processor time covers both numerator forms and the conventional
assignment. An order-2 filter is built once, because both forms give the
same single z^-1 section.

| order | ratio | outcome     | units or refusal figure                                                | processor time (s) | candidates, largest section | least searched to (units) |
|-------|-------|-------------|------------------------------------------------------------------------|--------------------|-----------------------------|---------------------------|
| 2     | 32    | synthesised | 57                                                                     | 0.29               | 106,200                     | 16                        |
| 2     | 48    | synthesised | 77                                                                     | 0.17               | 221,108                     | 16                        |
| 2     | 64    | synthesised | 59                                                                     | 0.25               | 296,496                     | 16                        |
| 2     | 96    | synthesised | 50                                                                     | 0.78               | 3,969,245                   | 15                        |
| 2     | 128   | synthesised | 77                                                                     | 0.68               | 3,899,630                   | 13.5                      |
| 2     | 192   | synthesised | 39                                                                     | 0.69               | 3,436,832                   | 4.5                       |
| 2     | 256   | synthesised | 37                                                                     | 0.79               | 3,751,344                   | 4.25                      |
| 4     | 32    | synthesised | 198                                                                    | 0.57               | 151,905                     | 16                        |
| 4     | 48    | synthesised | 230                                                                    | 0.65               | 297,126                     | 16                        |
| 4     | 64    | synthesised | 178                                                                    | 0.45               | 434,749                     | 16                        |
| 4     | 96    | refused     | s2_i2 at 4.0004 pF (z^-1), I ratio 0.001044 (bilinear)                 | 3.07               |                             |                           |
| 4     | 128   | synthesised | 136                                                                    | 2.80               | 3,851,100                   | 14                        |
| 4     | 192   | synthesised | 105                                                                    | 3.38               | 3,905,616                   | 8.25                      |
| 4     | 256   | synthesised | 111                                                                    | 2.79               | 3,878,654                   | 4.5                       |
| 6     | 32    | synthesised | 268                                                                    | 0.73               | 133,278                     | 16                        |
| 6     | 48    | refused     | s3_i2 at 4.8844 pF (z^-1), I ratio 0.004713 (bilinear)                 | 0.47               |                             |                           |
| 6     | 64    | synthesised | 226                                                                    | 0.71               | 425,160                     | 16                        |
| 6     | 96    | synthesised | 238                                                                    | 3.67               | 3,864,084                   | 15                        |
| 6     | 128   | synthesised | 133                                                                    | 6.12               | 3,998,400                   | 13.75                     |
| 6     | 192   | synthesised | 172                                                                    | 4.68               | 3,851,316                   | 5                         |
| 6     | 256   | synthesised | 125                                                                    | 3.35               | 3,724,160                   | 4.25                      |
| 8     | 32    | refused     | gain -1.731 % in 113,022 candidates (z^-1), I ratio 0.01147 (bilinear) | 0.17               |                             |                           |
| 8     | 48    | synthesised | 222                                                                    | 0.94               | 253,680                     | 16                        |
| 8     | 64    | synthesised | 208                                                                    | 1.13               | 449,084                     | 16                        |
| 8     | 96    | synthesised | 258                                                                    | 5.70               | 3,906,136                   | 16                        |
| 8     | 128   | synthesised | 183                                                                    | 6.08               | 3,985,774                   | 13.25                     |
| 8     | 192   | synthesised | 219                                                                    | 7.32               | 3,996,681                   | 5                         |
| 8     | 256   | synthesised | 185                                                                    | 4.98               | 3,977,808                   | 4.25                      |

Every outcome and unit count equals the committed grid. The 28 cases take
63.4 s of processor time, and no case takes more than 7.4 s. At commit
491068a, where an order-2 filter was built twice, the same script took
73.1 s, and the grid test above was timed there. The candidate bound binds, with a section searched
to less than 16 units, in 14 of the 25 synthesised cases and in 29 of their
61 sections. It binds at every ratio of 128 and above and at ratio 96 for
orders 2 and 6. The case of order 8 at ratio 96 reaches 3,906,136
candidates and still runs to 16 units. An earlier run of the same script at
commit 725340e gave equal counts and 71.3 s in all, but single cases
differed by up to a factor of 1.9 between runs of the same code, most of
all the short ones, so the per-case times rank the cases only roughly.

The whole suite, `python -m pytest -q tests`, was run once under
/usr/bin/time -v. It passed 1011 tests with 2 expected failures in 338.5 s
of wall time (5.6 min) and 378.1 s of core time (6.3 core-minutes), with a
peak of 644 MiB. It runs serially, so the test stage costs about as much
core time as wall time.

## 9. Runs

The figures of sections 3 to 6 were made at commit 4afaa71 with the probe
files of this change added, at tt, 27 C and 1.2 V, with ngspice-45 and one
thread a run. The extracted netlists were copies of
build/signoff/ecg_lpf/netlists/miller_ota.spice and tgate.spice from a
sign-off run of that commit. Each run was made from the project root, one at
a time, for VARIANT in plain, save, klu, breakpoints, loose, step, fast and
strict and REPEAT in 1, 2 and 3, with NETLISTS the folder of cells
(cells/ or the extracted copies) and RUNS a scratch folder.

```
python -m erisc.probe --netlists NETLISTS --variant reference --periods 80 --out RUNS/reference
python -m erisc.probe --netlists NETLISTS --variant tight --periods 80 --out RUNS/tight.1
python -m erisc.probe --netlists NETLISTS --variant VARIANT --periods 80 --out RUNS/VARIANT.REPEAT --tight RUNS/tight.1
python -m erisc.probe --netlists NETLISTS --variant plain --periods 1 --out RUNS/plain.p1
```

The setup files of those runs were written before the deck wrote its tone,
so `tone_hz 200` was added to each before gain_dev_db was computed by
`python -m erisc.post.probe RUNDIR --tight TIGHTDIR`. The whole-process
times of section 5 are of `ngspice -b probe.sp`, run in the folders of
plain.1, fast.1 and plain.p1 of the extracted netlist, one warm-up run and
then five counted runs. The reference runs were made two at a time.

`make probe` repeats sections 3 and 4 into build/probe/ after a sign-off
run, on the schematic and on the extracted netlists of that run, with
PERIODS (80) and PROBE_VARIANTS as make variables. PERIODS must hold at
least one whole tone cycle of 40 periods.

## 10. Op-amp sizing stage

The op-amp sizing adds three costs to a build: the gm/ID tables, the sizer
and the ota testbenches of two groups. The first two run once in `make
build` and again in the fault builds that touch their inputs (mis_sized_tail
patches the sizer, so it sizes again). The Makefile keeps the tables and
the sizing record as files and remakes them only when an input is newer.

| stage | runs | cost |
|-------|------|------|
| `erisc lut` | 10 ngspice runs, 4 at once | 16.2 s wall, 47.6 s of processor time |
| `erisc size` | 2 splits, 2 groups sized, one process | 8 min 50 s on one core |
| ota testbenches | 12 transient runs a group (4 corners × 3 bias ends) | 3 to 10 s each |
| offset decks | 20 mismatch samples a group at tt | under 1 s each |

The times of the first two were measured on the working tree of this change
over commit 8ca4d51 with `time python3 -m erisc lut --out build/lut --jobs 4`
and `time python3 -m erisc size design/ecg_lpf.toml --out DIR`. The sizer's time is mostly its screen, about 35 s for group a
and 130 s for group b, whose screen holds more geometries that pass the
first stage, and each group is screened up to three times (full, half and
no allowances, the op-amp note, section 2), as is the refused split of all
six in one group.
The testbenches take 12 transient runs for each group, because each row
runs only at the bias end that bounds it. The spec stage of the sign-off run is given
in section 7 with the CI run that measured it.
