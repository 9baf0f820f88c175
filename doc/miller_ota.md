# miller_ota two-stage Miller op-amp

## 1. Design

miller_ota is the op-amp of every integrator in the filter. The first stage
is an NMOS differential pair (M1 on INN, M2 on INP) with tail M5 and a PMOS
mirror load (M3 diode, M4 output on x1). The second stage is the PMOS
common-source device M6 with the NMOS sink M7, compensated by the Miller
capacitor XCC (cap_cmim, top plate on x1). M8 is the diode that takes the
bias current flowing into IBIAS, and M5 and M7 mirror it. No nulling
resistor is used.

The sizes are not in the design file. `erisc size` writes them for each
group of op-amps into build/ecg_lpf/sized.json (section 3), and `erisc
netlist` renders one cell per group, miller_ota_a for the five op-amps of
the integrators and miller_ota_b for the op-amp that drives VOUT. The two
cells have the same ports and devices and differ in sizes only.

When EN is low, the inverter MIN/MIP drives ENB high. MP1 and MP2 then pull
d1 and x1 to VDD, so M3, M4 and M6 are off, MN1 pulls IBIAS to VSS, so M5,
M7 and M8 are off, and MN2 parks OUT at VSS. MP3 pulls the tail to VDD, so
the input pair is held off with its gates at VCM. MN3 (gate EN) sits under
M5 and MP4 (gate ENB) above M6, and in power-down each stacks with the off
device it serves (section 6).

The ports are listed below.

| port  | direction | function                                                  |
|-------|-----------|-----------------------------------------------------------|
| INP   | in        | non-inverting input (gate of M2)                          |
| INN   | in        | inverting input (gate of M1)                              |
| OUT   | out       | output, parked at VSS in power-down                       |
| IBIAS | in        | bias current into the diode M8, 17.9 to 32.8 nA, 25 nA nominal |
| EN    | in        | high for active operation, low for power-down             |
| VDD   | supply    | 1.2 V nominal                                             |
| VSS   | supply    | ground and substrate                                      |

The bias_gen cell will supply IBIAS, one branch per op-amp. Until it exists,
the design file gives the range as a hand estimate of the planned rppd
reference (erisc architecture, section 2.3): 25 nA at tt for a
weak-inversion reference whose current follows kT/q over R, and at -40 C
with the slow resistor (+10 %) 25 × 0.777 / (0.989 × 1.10) = 17.9 nA, at
85 C with the fast one (-10 %) 25 × 1.193 / (1.010 × 0.90) = 32.8 nA. The
reference must hold these ends.

## 2. Targets

Every target is a design target held by a project row of the ota testbench
of each group (section 7.1), at the bias end that bounds it. The design
file's `[size]` table holds the figures that the sizer works to.

| target          | figure                         | bias end | sizer's figure                         |
|-----------------|--------------------------------|----------|----------------------------------------|
| gain            | ≥ 60 dB                        | nominal  | finite-gain shift of f3db ≤ 0.5 % (section 3.5) |
| GBW             | ≥ 245.8 kHz                    | low      | + 10 % model allowance                 |
| phase margin    | ≥ 60 deg, full load            | high     | + 5 deg layout and 3 deg model allowance |
| settling        | ≤ 10 us to 0.1 %               | low      | - 4 us layout allowance                |
| wake            | ≤ 20 us to 10 mV               | low      | - 4 us layout allowance                |
| swing           | ≥ 300 mV at ≥ 60 dB            | nominal  |                                        |
| current         | ≤ 1.7 uA                       | high     |                                        |
| power-down      | ≤ 14 nA                        | zero     |                                        |
| noise           | group share of 129.0 uVrms     | nominal  | section 3.4                            |
| offset sigma    | ≤ 3 mV                         | nominal  | Pelgrom coefficients of the kit        |

Every figure except the allowances also keeps a margin of 5 % (0.5 % for
the current). The allowances were read from the ota testbench against the
model (schematic, four corners) and from the extracted layout of the sized
cells: the model read GBW up to 10 % high, the phase margin 2.7 to 3.4 deg
high and the gain up to 2 dB high, and the layout cost 3 to 6 % of GBW, up
to 4.7 deg of phase margin and up to 3.8 us of settling and wake. Where no size of a
group meets the full allowances, the sizer halves them, and then gives them
up, and the record states the share kept (section 4).

The wake target of 20 us is the op-amp's share of the specification's 50 us
wake row, which leaves 30 us to the start-up of the bias reference and to
the sequencer (DR-46). The GBW row keeps 245.8 kHz, the 110 kHz / beta_min
of the earlier T-network assignment, although 110 kHz / beta_min would ask
only 118 kHz of the VOUT op-amp (beta_min 0.93) and 210 kHz of the others.

## 3. Sizing method

### 3.1 Tables

`erisc lut` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at tt and at
each corner of the locked limits file, one thread a run and the ten runs in
parallel, and stores per finger of 1 um: drain current, gm, gds, gmb, Cgg
and Cdd with their overlap and junction parts, and the thermal and flicker
noise current densities at 1 Hz, from the PSP operating-point outputs. The
grid is 13 lengths from 0.13 to 8 um in steps of sqrt(2), VGS from 0 to the
corner's supply in 121 points, VDS from 0.05 V in 24 points and VSB at 0,
0.15, 0.3 and 0.45 V. The tables go to build/lut/CORNER/{nmos,pmos}.npz with
a JSON header naming the kit, corner, grid and ngspice version.

The sizer draws every sized device as 1 um fingers, so a device of n fingers
carries n times the table. A single finger does not scale with its width:
an nmos at L = 4 um, VGS = 0.30 V and VDS = 0.3 V gives 0.416 uA/um at
1 um and 0.675 uA/um at 10 um, so a table swept at another finger width
would be off by that much. tests/test_lut.py holds four fingers to four
times the table within 2 %, and states the error at another finger width
against a direct operating point.

### 3.2 Model

For each candidate the sizer builds a small-signal model at each corner and
bias end from the tables: the bias diode M8 at IBIAS, the tail M5 at the
node a VGS of the pair below VCM (found by iteration, because the output
conductance of this kit in weak inversion moves the mirror ratio by 20 to
60 % between 0.15 and 0.6 V of drain voltage), the pair and the load at half
the tail current, the drains of M2 and M4 at their estimated levels, and M6
at the current of M7. Cc is scaled by the capacitor corner (0.9 at bcs, 1.1
at wcs). The figures are:

- gain: gm1 / g1 × gm6 / g2 at VCM, and against the output level for the
  swing;
- GBW: the crossing of the charge-transfer loop as the ota testbench opens
  it (a source between OUT and the feedback network, four nodes solved),
  over beta_min;
- phase margin: the loop at beta = 1 with the full load, the mirror pole and
  zero, the second pole and the right-half-plane zero;
- settling: the step response of the four-node linear model, plus the slew
  of the weak-inversion pair, ln(sinh(x0) / x0) / wc with x0 the input step
  over 2 n UT;
- wake: the bias gates charged by IBIAS, the fall of x1, the slew of Cc by
  VCM and the linear tail to 10 mV;
- current: tail plus output stage; power-down current: the tail over MN3,
  M6 under MP4 (each stack solved for its middle node) and the inverter;
- input noise: the flicker and white parts of M1 to M4 over 0.1 to 125 Hz;
- offset sigma: the kit's Pelgrom coefficients (VT 3.9 and 2.2 mV um,
  mobility 0.5 and 0.33 % um) on the pair and the load, the load referred
  through gm3 / gm1.

### 3.3 Search

The sizer first screens a grid with one-pole estimates: pair, load and
mirror lengths in steps of 2 from the table's series, pair fingers 2 to 24,
load fingers 1 to 12, square Miller capacitors of 8 to 34 um and tails of 1
to 24 fingers. For each geometry it keeps the least tail that meets GBW at
the low end, noise, offset and the tail's share of the wake, and then, for
each M6 length of 0.18 to 1.41 um, the output stages of 1 to 160 fingers of
M7 that meet phase margin, current, wake, gain and swing. M6 takes the
finger count that puts its VSG at that of M3 at tt, against systematic
offset. The candidates are then worked out in full in the order of their
current at tt. The first twelve that meet every target lose output-stage
fingers while they still do, and the one of least current at tt is kept.
The record names the targets that a tail or an output stage of one finger
less would miss (binding).

### 3.4 Noise budget

The filter's own kT/C noise of the noise-bounded capacitors is 129.0 uVrms
at the filter input (total_uvrms of the synthesis record). The six op-amps,
each referred to the filter input through its own band-rms noise gains and
added in power, must stay below it, so each takes 129.0 / sqrt(6) =
52.7 uV, and a group of n takes 129.0 × sqrt(n / 6): 117.8 uV for five and
52.7 uV for one. For each member the figure is

    sqrt((gf × flicker)² + gw² × (white² + folded²))

with gf and gw its flicker and white noise gains from synthesis, flicker and
white the op-amp's input noise over 0.1 to 125 Hz, and folded the sampled
white noise folded into the band, which a .noise run cannot see. Per sample
the op-amp leaves about 4kT / (3 beta Cc) at its output, so at its input

    folded = sqrt(4kT beta / (3 Cc) × 2 (125 - 0.1) / 8000)

which is 13.1 uV at beta = 1 and 9.5 uV at beta = 0.5246 for Cc = 1 pF and
27 C. The formula counts the input pair alone. The load mirror M3/M4 and the
second stage add sampled noise that it leaves out, so folded, and noise_uv
with it, read low. Cc is held at each member's largest beta, not at
beta_min. The folded part dominates group a (44 uV of its 112 uV at the
filter input), so Cc rather than the current sets the noise there.

### 3.5 Finite gain

An integrator whose summing node takes switched capacitors of k times its
integrating capacitor has its pole at 1 - k / A in place of z = 1. With both
poles of a section moved, a1 rises and a2 falls by (k1 + k2) / A, which is
d(1/Q) = (k1 + k2) / (A w0 T). The sizer applies this to each section of the
synthesis record, with k the sums of the charge coefficients into each
op-amp's summing node, and asks for the least gain that keeps the f3db
shift within 0.5 % of the edge, and at least 60 dB. At 60 dB the shift is
-0.43 %, so the floor binds. At 60.3 dB the formula gives -0.41 % and tones
moved by up to 0.11 dB. The ideal-switch deck with every op-amp's gain set
to 1035 (60.3 dB), tones at 20 to 300 Hz and 640 + 400 periods, moved the
tones at 100 to 160 Hz by 0.075 to 0.129 dB, an edge 0.26 % lower, within a
factor of 2 of the formula. The preview's 0.05 % for f3db at 60.3 dB is not
reproduced (tests/test_size.py keeps it as a listed miss).

## 4. Sized groups

`erisc size design/ecg_lpf.toml` tries two splits of the op-amps: the most
loaded one alone as group b with the rest as group a, and all six in one
group. The split of least total current at tt is kept. A split whose loaded
group would cost more than the best split found, at the current of the VOUT
op-amp alone for each of its members, is not sized. A split of four and two
(s3_i1 with s3_i2) was refused at every allowance in an earlier run of the
same targets (no size met the swing), and is no longer tried. The record
build/ecg_lpf/sized.json, of which cells/sized.json is the committed copy,
states each split with its total or its refusal.

Group a serves s1_i1, s1_i2, s2_i1, s2_i2 and s3_i1, and is sized for the
load of s3_i1 (0.797 pF) and its beta_min of 0.5246 with Cf = 1.628 pF.
Group b serves s3_i2, the op-amp that drives VOUT, with 3.414 pF including
the specification's 2 pF and beta_min 0.9302. The device sizes are given in
the table below, as finger count by length in um, each finger 1 um wide.

| device | function          | group a   | group b   |
|--------|-------------------|-----------|-----------|
| M1, M2 | input pair        | 4 × 8.0   | 2 × 8.0   |
| M3, M4 | mirror load       | 12 × 4.0  | 2 × 1.0   |
| M5     | tail              | 9 × 4.0   | 4 × 4.0   |
| M6     | second stage      | 14 × 0.35 | 17 × 0.35 |
| M7     | second-stage sink | 23 × 4.0  | 24 × 4.0  |
| M8     | bias diode        | 1 × 4.0   | 1 × 4.0   |
| XCC    | Miller capacitor  | 26 × 26 um, 1.018 pF | 18 × 18 um, 0.489 pF |
| MN3    | tail foot switch  | 1 × 0.5   | 1 × 0.5   |
| MP4    | head switch of M6 | 2 × 0.5   | 2 × 0.5   |

The other power-down devices are 0.5/0.13 um (MIP 1.0/0.13 um) as before.
No size of either group meets the full allowances. Group a keeps half of
each, and group b none, so its rows have nothing in hand for the model's
error and the layout (section 7.7). The binding targets, which a tail or an
output stage of one finger less would miss, are GBW for the tail and the
phase margin for the output stage of both groups, and the refusals of the
first steps name the swing. The sizer gives group a 114.7 uV at the filter
input, 39 uV of it folded noise, with the formula's folded term of section
3.4. That is a lower bound, and it does not show that the group is inside
its 117.8 uV share. Cc and the input pair are set by this figure as well as
by GBW.

The six op-amps take 5.98 uA at tt and the nominal bias, against 8.8 uA of
the hand-sized cells at 0.1 uA each. The current is higher than the
architecture's estimate of about 3 uA, because the rows run at the ends of
the bias range at every corner (section 3.2): GBW at 17.9 nA and ss_hot
with the slow capacitor, the phase margin at 32.8 nA and ff_hot with the
fast one, a spread of about 2.5 in the pair's gm over Cc. The swing, for
which the gain must stay above 60 dB out to 300 mV at 1.08 V, limits the
output stage as much as the phase margin does.

## 5. Predicted against simulated

The table below compares the sizer's figures at tt and the nominal bias
(erisc.size.point on the record) with the ota testbench on the schematic
netlist, from `signoff sim -j 2 signoff/ecg_lpf.toml ota_a --schematic
--corner tt` and the same for ota_b, on the working tree of this change
over commit 8ca4d51. The swing of the testbench is the extent of its sweep,
450 mV, and the model's swing reaches it too.

| figure             | a predicted | a simulated | b predicted | b simulated |
|--------------------|-------------|-------------|-------------|-------------|
| gain (dB)          | 68.31       | 67.47       | 67.91       | 66.99       |
| GBW (kHz)          | 464.0       | 445.2       | 428.9       | 404.4       |
| phase margin (deg) | 66.03       | 64.08       | 62.43       | 60.52       |
| settling (us)      | 2.86        | 3.19        | 2.72        | 3.60        |
| wake (us)          | 6.86        | 6.61        | 6.92        | 5.83        |
| current (uA)       | 1.016       | 1.003       | 0.905       | 0.895       |
| power-down (nA)    | 0.105       | 0.201       | 0.100       | 0.187       |
| input noise (uV)   | 16.71       | 16.61       | 70.12       | 69.13       |

The current and the input noise agree within 1.5 %, GBW within 6 %, the
gain within 1 dB and the phase margin within 2 deg. Settling reads 10 %
short for group a and 25 % short for group b, whose falling step slews its
3.4 pF load on the current of M7, which the model leaves out. At tt the
power-down current is mostly gate leakage, which the model also leaves
out. tests/test_size.py runs group b at tt in one ngspice run and holds
gain within 3 dB, GBW, phase margin and current within 20 % and noise
within 30 %. Its settling case is a listed miss.

## 6. Power-down

The stretch row idd_off allows 100 nA for the whole filter in power-down.
Each op-amp is given 14 nA of it, 84 nA for the six, and the remaining
16 nA is left to the bias reference, the switches and the clock and enable
logic. The ota_X_idd_off rows hold each group to its share at every corner.

The tail is tied to VDD by MP3, a PMOS on EN. An NMOS on ENB to VSS, like
MN1 and MN2, would be the wrong tie, because it turns the pair on from VCM
through MP1 and MP2 (the planted fault tail_tied_low of section 8).

At ff_hot the low-voltage NMOS leaks about a tenth of its on current at
VGS = 0, because the one-finger diode M8 sits at only 0.06 to 0.09 V there
over the bias range. With the tail at VDD and no foot switch, group a of
the hand case (a tail of nine fingers at 5.66 um) drew 42.3 nA in
power-down at ff_hot on the schematic. MN3, one finger of 1 × 0.5 um
on EN, sits under M5, and MP4, two fingers of 1 × 0.5 um on ENB, sits above
M6. In power-down each is off and in series with the off device, so the
middle node rises until both carry the same current, and the upper device
sees a negative VGS. For ten fingers of 1 × 4 um over one switch at ff_hot
an operating point gives 4.73 nA against 52.6 nA alone, and the sizer's
stack model 4.51 nA (tests/test_size.py). In operation both switches are
on with their gates at a rail, and they drop less than 10 mV.

The sizer predicts the power-down current at every corner from the stacks
and the inverter: 6.0 nA for group a and 5.8 nA for group b at ff_hot. The
testbench figures after extraction are in section 7.7.

## 7. Testbenches

### 7.1 Rows and bias ends

Each op-amp group of the sizing record has a testbench of its own, ota_a
and ota_b, rendered by `erisc netlist` from
erisc/templates/benches/ota.sp.j2 to build/netlist/benches/, with the
post-processing in erisc.post.ota. A testbench holds its group's cell with
the largest load and the smallest feedback factor of the group, and it
carries the noise gains and the folded noise of every member. A short
operating-point deck for each group, ota_offset_a and ota_offset_b, holds
the input offset (section 7.6).

IBIAS is an ideal current source set by the deck parameter ibias. It is
25 nA, the nominal bias of the sizing record, unless a row names an end of
the bias range through signoff's `at` parameters. Each row runs only at the
end that bounds it. The rows of one group are given in the table below,
with X standing for the group's name and cell miller_ota_X.

| row              | figure              | IBIAS          | corners | target                 |
|------------------|---------------------|----------------|---------|------------------------|
| ota_X_gain       | ota_X.gain_db       | 25 nA          | all     | ≥ 60 dB                |
| ota_X_gbw        | ota_X.gbw_khz       | 17.9 nA        | all     | ≥ 245.8 kHz            |
| ota_X_pm         | ota_X.pm_deg        | 32.8 nA        | all     | ≥ 60 deg               |
| ota_X_settle     | ota_X.settle_us     | 17.9 nA        | all     | ≤ 10 us                |
| ota_X_wake       | ota_X.wake_us       | 17.9 nA        | all     | ≤ 20 us                |
| ota_X_swing      | ota_X.swing_mv      | 25 nA          | all     | ≥ 300 mV               |
| ota_X_idd        | ota_X.idd_ua        | 32.8 nA        | all     | ≤ 1.7 uA               |
| ota_X_idd_window | ota_X.idd_ua        | 25 nA          | tt      | predicted current ± 6 % |
| ota_X_idd_ratio  | ota_X.idd_ratio     | 25 nA          | all     | predicted ratio -6 / +6 % |
| ota_X_idd_off    | ota_X.idd_off_na    | zero, EN low   | all     | ≤ 14 nA                |
| ota_X_noise      | ota_X.noise_uv      | 25 nA          | all     | ≤ 117.7 uV (a), 52.6 uV (b) |
| ota_X_offset     | ota_offset_X.offset_mv | 25 nA       | tt      | sigma ≤ 3 mV, 20 samples |

The wake row allows 20 us, the op-amp's share of the specification's 50 us
wake row, which leaves 30 us to the start-up of the bias reference and to
the sequencer (DR-46). The noise row holds the group's share of the
filter's own kT/C noise, 129.0 uVrms in the synthesis record (section 3.4).
The current window is the group's predicted current of the sizing record
± 6 %, rounded outwards to three digits, and checks the sizer's prediction
at tt (DR-10, DR-47). Every corner is held by the ratio and the absolute
current. The ratio window runs from 6 % below the least to 6 % above the
greatest ratio that the sizer predicts over the corners: 35.5 to 48.9 for
group a and 31.9 to 43.2 for group b. tests/test_size.py fails when a
window does not follow the committed record.

### 7.2 Wake and settling

The transient starts in power-down with EN and IBIAS low, so OUT is parked
at VSS. EN and IBIAS rise together at one half clock period while the reset
holds the op-amp at beta = 1. The reset opens at the third half period, and
a 150 mV output step up at the fourth and back at the fifth is applied
through Cs onto Cf. Every edge takes 1/1000 of a half period. The record
ota_tran.dat holds OUT, the step source and EN.

The EN edge is the time at which EN crosses half way from its first to its
last level in the record. The settled level is the mean of OUT over the last
5 % of the window from the EN edge to the release. wake_us is the time from
the EN edge until OUT enters a band of 10 mV around the settled level for
the last time. A wake whose output leaves the band within that last 5 %, or
whose settled level lies more than 50 mV from VCM, prints the window from
the EN edge to the release (125 us) and woke = 0. A dead bias leaves OUT at VSS, and is caught by the
50 mV test. A wake whose OUT is more than 10 mV from VSS anywhere before the
EN edge also prints the window and woke = 0, because the testbench can see a
dead bias only from a parked output (DR-6), and the run's other figures
stand, so that a fault in power-down still shows in the power-down row.
parked_mv prints the largest excursion. In every run of the hand case it stayed below 0.013 mV.

Settling is the last exit from a band of 0.1 % of each step around its final
value, which is the mean over the last 5 % of the half period. A step that
is not inside the band over that time, or that reaches less than half of its
150 mV, prints the half period as a failing figure and settled = 0.

### 7.3 Loop gain and swing

The AC figures come from a voltage injected between OUT and the feedback
network. gbw_khz is the first downward 0 dB crossing of the
charge-transfer loop gain divided by beta_min, and pm_deg is the least
margin over the downward crossings of the beta = 1 loop, in which Cs is
disconnected so that the load is the group's largest. gain_db is the
beta = 1 loop gain at 0.1 Hz. The swing is taken from the same loop with an
output level set by a DC shift between OUT and INN, from VCM - 450 mV to
VCM + 450 mV in 10 mV steps, while the inputs stay at VCM. A side whose gain
stays above 60 dB to the end of the sweep is given the sweep's extent.

### 7.4 Noise

A .noise run with the loop closed at beta = 1 and the group's load gives
the input-referred density at INP from 0.1 Hz to 1 MHz, 20 points a decade.
The density is integrated over 0.1 to 125 Hz as a power law between
neighbouring points, which is exact for a white and for a 1/f density and
needs no point at 125 Hz. The figures below are each at the op-amp input.

| figure           | meaning                                                   |
|------------------|-----------------------------------------------------------|
| noise_in_uv      | total over 0.1 to 125 Hz                                  |
| noise_white_uv   | sqrt(S(100 kHz) × 124.9 Hz), the white floor over the band |
| noise_flicker_uv | sqrt(total² - white²)                                      |

The white floor is read at 100 kHz. At 10 kHz the density of group a still
carries 10 to 32 % more power than its floor. At 100 kHz it lies within
3 % of the least density of the sweep at every corner and bias end of
the hand case (tests/cases/sized_hand.json), which falls between 40 and
110 kHz, and above that the density
rises again as the loop runs out of gain. The hand-sized group b has its
least density between 280 and 710 kHz and reads up to 11 % high at 100 kHz at the nominal bias, which moves its noise_uv by
less than 0.1 %.

The row figure is the noise of the group's members at the filter input,
added in power,

    noise_uv = sqrt(sum over members of (gf × flicker)² + gw² × (white² + folded²))

with gw and gf the member's band-rms noise gains for white and flicker
noise from synthesis, and folded the sampled white noise that the sizer
predicts at the op-amp input, which a .noise run cannot see. The testbench
writes each member's three figures into its setup file, and the
post-processing refuses a setup with a member line missing, repeated or
garbled. folded_uv prints the largest gw × folded of the group, and a
comment line names the member with the largest share.

### 7.5 Supply current

idd_ua is the mean VDD current over the last half period before the reset
opens, with EN high and the IBIAS branch fed from outside. idd_off_na is the
mean over the second half of the first half period, with EN low and IBIAS
at zero. The testbench reads the bias back from its source into the setup
file and writes the measured current to ota_idd.txt, and idd_ratio is that
current over that bias, so the ratio always divides by the bias of the run.

### 7.6 Offset deck

The offset deck holds the group's cell with OUT tied to INN, INP at VCM, EN
high and IBIAS at 25 nA, and prints offset_mv = (v(out) - VCM) × 1000 from
one operating point. The ota_X_offset row takes its sigma over the 20
fixed-seed mismatch samples at tt. In the run of section 7.7 the offset of
group a ranged from -2.14 to 2.04 mV over the samples and that of group b
from -12.53 to 6.92 mV, so the mismatch models are applied.

### 7.7 Figures of the sized groups

The figures below are the worst corner of each row after RC extraction, each
at the bias end of its row, from `signoff run signoff/ecg_lpf.toml --only
drc,lvs,pex,spec` on the working tree of this change over commit 8ca4d51,
with the sizing record committed as cells/sized.json. The spec stage took
173 s of wall time.

| row              | group a                 | group b                 | target              |
|------------------|-------------------------|-------------------------|---------------------|
| gain_db          | 63.75 (ss_hot)          | 63.38 (ss_hot)          | ≥ 60                |
| gbw_khz          | 255.4 (ss_hot)          | **228.2** (ss_hot)      | ≥ 245.8             |
| pm_deg           | **58.93** (ff_hot)      | **56.80** (ff_hot)      | ≥ 60                |
| settle_us        | 6.69 (ss_hot)           | 6.18 (ss_hot)           | ≤ 10                |
| wake_us          | 14.14 (ss_cold)         | 13.01 (ss_cold)         | ≤ 20                |
| swing_mv         | 333.5 (ss_hot)          | 330.9 (ss_hot)          | ≥ 300               |
| idd_ua, high end | 1.406 (ff_hot)          | 1.250 (ff_hot)          | ≤ 1.7               |
| idd_ua, tt       | 1.002                   | 0.895                   | 0.954 to 1.077 (a), 0.850 to 0.959 (b) |
| idd_ratio        | 37.49 to 44.35          | 33.78 to 39.38          | 35.5 to 48.9 (a), 31.9 to 43.2 (b) |
| idd_off_na       | 6.74 (ff_hot)           | 6.17 (ff_hot)           | ≤ 14                |
| noise_uv ¹       | 109.4 (ss_hot)          | 50.76 (ss_hot)          | ≤ 117.7 (a), 52.6 (b) |
| offset_mv, sigma | 1.14                    | 2.88                    | ≤ 3                 |

¹ Computed with the formula's folded term of section 3.4, which counts the
input pair alone: a lower bound that does not show the share is met.

Three rows miss, in bold, and stand in signoff/pending with these figures.
The phase margin of group a misses by 1.1 deg at ff_hot and the high end,
where the model gives 64.0 deg and keeps half of its 8 deg allowance. Group b keeps no allowance (section
4), and misses GBW by 7 % at ss_hot and the low end and the phase margin by
3.2 deg at ff_hot and the high end. The current windows and the ratio
windows were set from the record after this run, and the figures above lie
inside them.

### 7.8 Setup records and refusals

The testbench writes its half period, transient stop time, largest
transient step, step count, EN and release times, AC stop frequency, noise
sweep end and point count, noise band, white point, member count and member
lines, the point counts of its AC and swing sweeps and the bias of the run
into ota_setup.txt. The post-processing refuses a record with any other row
count, a transient with two neighbouring rows further apart than the largest
step (1e-3 slack for the printed digits), a transient that ends before the
stop time, a step followed by less than a half period before the next step
or the end of the record, anything but one rising and one falling output
step, a loop-gain or noise sweep that ends short of its stop frequency, a
loop gain still above 0 dB there, and a swing sweep whose output level does
not rise at every point. It refuses an EN record that does not rise by at
least 0.5 V, an EN edge more than 1/1000 of a half period from the stated
time, fewer than ten points before the edge, in the wake window or in its
last 5 %, a noise density that is not positive, a sweep that does not cover
the band, and a band total below the white floor (1e-6 slack), which would
mean that the white point is not in the floor. The rendered testbench ends
six half periods after its start, one half period after the falling step,
and tests/test_netlist.py holds that. tests/test_post_ota.py checks every
figure on synthetic records, with a case just past each of these limits.

### 7.9 Figures of the first cells

The figures below are those of the single hand-sized op-amp of the first
cells, with an ideal 0.1 uA bias and the network assumed for the first
cells (beta_min 0.3, Cf = 0.6 pF and a 4 pF load).
They were made by
`signoff sim -j 2 CONFIG ota --schematic` from the project root, with a
scratch configuration that holds the four corners of the locked
specification and the rows of the first cells. They are on the schematic netlist.

| figure               | tt    | ss_cold | ss_hot | ff_hot | target      |
|----------------------|-------|---------|--------|--------|-------------|
| gain_db              | 70.8  | 71.4    | 67.4   | 68.8   | ≥ 60        |
| gbw_khz              | 545   | 640     | 427    | 502    | ≥ 366.7     |
| fc_transfer_khz      | 164   | 192     | 128    | 151    |             |
| pm_deg               | 65.4  | 66.6    | 66.8   | 63.9   | ≥ 60        |
| pm_transfer_deg      | 82.1  | 82.5    | 82.6   | 81.5   |             |
| settle_us            | 5.85  | 5.04    | 7.48   | 6.17   | ≤ 10        |
| swing_mv             | ≥ 450 | 396     | 342    | 443    | ≥ 300       |
| idd_ua               | 1.476 | 1.459   | 1.469  | 1.494  | 1.40 to 1.58 |
| idd_off_na           | 0.30  | 0.01    | 1.05   | 12.0   |             |
| offset_mv            | 0.01  | 0.03    | 0.08   | -0.01  |             |

The hand calculation of section 4 agrees with the tt column within 8 % for
gbw_khz (585 kHz), 2 deg for the phase margin, 0.1 dB for the gain, 0.5 us
for settling and about 1 % for the current. tests/test_ota_hand.py repeats the
GBW and current comparisons at tt on every run.

## 8. Planted faults

The mis_sized_tail fault (tests/faults/mis_sized_tail.patch) makes `erisc
size` write the tail M5 with a quarter of the fingers it sized, rounded
(6 to 2 for group a), while it keeps the predictions of the full tail. The
tail current falls to about a third, so GBW and settling fail, and the
fault's entry names ota_a_gbw. The tail_tied_low fault
(tests/faults/tail_tied_low.patch) replaces the tail tie MP3 with an NMOS on
ENB to VSS, the tie that DR-44 rules out, and moves MP3 to the NMOS rows of
the layout plan. The input pair then conducts in power-down, and the entry
names ota_a_idd_off. Both are built in a copy with `make build
views-commit`, and the fault stage of `signoff run` checks that each fails
its row. The figures of the fault runs for the sized cells are in that
stage's report and are not tabulated here. The tables of the hand-sized
cell (commits f821531 and the tail tie change) no longer apply.

## 9. Further runs

The crossings of the architecture, the bias scaled as a reference would
scale it and the corner crossings of the specification's ranges, were run
for the hand-sized cell at commit d931769 and are recorded in
doc/crossings.md. They have not been run for the sized groups. The cost of
the tables and the sizer is given in the simulation budget note, section 10.

## 10. Limitations

- The bias is an ideal source at the ends of the design file's range. The
  range is a hand estimate, and the bias_gen cell must keep IBIAS inside it.
- Every row runs at its bias end at every corner, so GBW is held at
  17.9 nA with the slow process, the hot pair and the slow capacitor, and
  the phase margin at 32.8 nA with the fast ones. A constant-gm reference
  would not combine these, and the current is higher than it would need to
  be (section 4).
- The model reads the phase margin 2.5 to 3.4 deg high at tt for the sized
  groups, more than its 1 deg allowance, and group b keeps only half of its
  allowances. The rows of section 7.7 that miss after extraction are listed
  in signoff/pending with their figures.
- beta_min and the loads come from synthesis, without the routing on the
  virtual grounds, which will lower the real feedback factor.
- The folded white noise in noise_uv is the sizer's prediction, carried into
  the testbench from the sizing record. It counts the input pair alone, so
  noise_uv is a lower bound and does not show that the op-amps stay within
  their share of the kT/C noise. The white floor is read at one frequency,
  100 kHz.
- The offset row takes its sigma from the offset deck under the kit's
  mismatch models at tt only. The swing figure at tt is the sweep's extent,
  a lower bound.
- The sizer takes about 7 minutes on one core, mostly its screen of group b,
  and a fault that patches it sizes again.
- The tables are swept at the 1 um finger that the sizer draws.
  A device drawn at another finger width would be off by the error that
  tests/test_lut.py states.
