# miller_ota two-stage Miller op-amp

## 1. Design

miller_ota is the op-amp of every integrator in the filter. The first stage
is an NMOS differential pair (M1 on INN, M2 on INP) with tail M5 and a PMOS
mirror load (M3 diode, M4 output on x1). The second stage is the PMOS
common-source device M6 with the NMOS sink M7, compensated by the Miller
capacitor XCC (cap_cmim, top plate on x1). M8 is the diode that takes the
bias current flowing into IBIAS, and M5 and M7 mirror it. No nulling
resistor is used (section 4.3).

When EN is low, the inverter MIN/MIP drives ENB high. MP1 and MP2 then pull
d1 and x1 to VDD, so M3, M4 and M6 are off, MN1 pulls IBIAS to VSS, so M5,
M7 and M8 are off, and MN2 parks OUT at VSS. MP3 pulls the tail to VDD, so
the input pair is held off with its gates at VCM and the tail node is not
left to the leakage of M1, M2 and M5. No static path remains, and the
power-down current is leakage only (section 6).

The ports are listed below.

| port  | direction | function                                            |
|-------|-----------|-----------------------------------------------------|
| INP   | in        | non-inverting input (gate of M2)                    |
| INN   | in        | inverting input (gate of M1)                        |
| OUT   | out       | output, parked at VSS in power-down                 |
| IBIAS | in        | bias current into the diode M8, 0.1 uA              |
| EN    | in        | high for active operation, low for power-down       |
| VDD   | supply    | 1.2 V nominal                                       |
| VSS   | supply    | ground and substrate                                |

The bias current is the design file's `ibias_ua`. The bias_gen cell will
supply it, so six op-amps take 0.6 uA of the 1.5 uA bias budget (erisc
architecture, section 6).

## 2. Targets and assumptions

The targets are design targets of the erisc architecture, section 2.1. Each
is held at all four corners by a project row of the ota testbench, except
the 1.7 uA budget, which is stated at tt and is held there.

| row            | figure       | target              | reason                                   |
|----------------|--------------|---------------------|------------------------------------------|
| ota_gain       | ota.gain_db  | ≥ 60 dB             | integrator gain error below 0.1 %        |
| ota_gbw        | ota.gbw_khz  | ≥ 245.8 kHz         | 110 kHz / beta_min, tau ≤ 1.45 us        |
| ota_pm         | ota.pm_deg   | ≥ 60 deg            | stable in reset, beta = 1                |
| ota_settle     | ota.settle_us| ≤ 10 us             | a small part of the 62.5 us half period  |
| ota_swing      | ota.swing_mv | ≥ 300 mV            | signal levels, VCM ± 300 mV              |
| ota_idd        | ota.idd_ua   | ≤ 1.7 uA at tt      | current budget of six op-amps            |
| ota_idd_window | ota.idd_ua   | 1.40 to 1.58 uA     | predicted current ± 6 % (DR-10)          |
| ota_idd_off    | ota.idd_off_na | ≤ 14 nA           | share of one op-amp in idd_off (DR-44)   |

The feedback network of the testbench comes from `erisc synth` (see
`doc/synthesis.md`, section 10). It takes the smallest feedback factor over
the six op-amps of the noise-bounded assignment, beta_min = 0.5246 of s3_i1,
with that op-amp's 1.6276 pF integrating capacitor as Cf, and the largest
load, 3.414 pF on s3_i2, which includes the 2 pF that the VOUT port must
drive. Every op-amp is held to both. The ota_gbw row keeps 245.8 kHz, the
110 kHz / beta_min of the earlier T-network assignment (beta_min 0.4476),
because no row is eased. Sections 4 to 9 were worked out and simulated
earlier with an assumed beta_min of 0.3, Cf = 0.6 pF and a 4 pF load, which
are harder than the synthesised values, and synthesis keeps every op-amp
inside that load and feedback factor (`opamp_load_max_pf`,
`opamp_beta_least`). The sign-off figures with the synthesised network are
given in section 2.1.

The op-amp noise seen at the filter input is the op-amp's own input noise
times its noise gain, which synthesis reports for each op-amp at DC, at
125 Hz and as band-rms figures over 0.1 to 125 Hz. For the noise-bounded
assignment the band-rms gain for 1/f noise is 2.06 to 2.33 for the first
op-amps and 0.55 to 1.15 for the second ones, and for white noise 1.34 to
3.42 (`doc/synthesis.md`, section 12). The noise row of the op-amp sizer
divides its share of the budget by these figures.

### 2.1 Sign-off figures with the synthesised network

The figures below are the worst corner of each row after RC extraction, from
`.ci/run` on a clean clone of commit f4327d6 (`signoff run
signoff/ecg_lpf.toml`), with the network of the noise-bounded assignment
(beta_min 0.5246, Cf 1.6276 pF, load 3.414 pF) and the tail tie MP3 of
section 6. The columns on the right are commit 725340e (the same network
without MP3), the network of the earlier quantiser (beta_min 0.5397, Cf
1.7293 pF, load 3.366 pF, commit 46fa26e) and the T-network assignment
before it (beta_min 0.4476, Cf 0.5086 pF, load 2.617 pF, commit 6e1c4b4).

| row            | worst figure | corner  | 725340e   | 46fa26e   | 6e1c4b4   |
|----------------|--------------|---------|-----------|-----------|-----------|
| ota_gain       | 67.39 dB     | ss_hot  | 67.39 dB  | 67.39 dB  | 67.39 dB  |
| ota_gbw        | 408.7 kHz    | ss_hot  | 408.7 kHz | 407.9 kHz | 416.5 kHz |
| ota_pm         | 64.59 deg    | ff_hot  | 64.68 deg | 64.89 deg | 68.35 deg |
| ota_settle     | 3.46 us      | ss_hot  | 3.48 us   | 3.32 us   | 4.94 us   |
| ota_swing      | 341.7 mV     | ss_hot  | 341.7 mV  | 341.7 mV  | 341.5 mV  |
| ota_idd        | 1.476 uA     | tt      | 1.476 uA  | 1.476 uA  | 1.476 uA  |
| ota_idd_window | 1.459 uA     | ss_cold | 1.459 uA  | 1.459 uA  | 1.459 uA  |
| ota_idd_off    | 12.46 nA     | ff_hot  |           |           |           |

The larger loads take 3.7 deg of margin at ff_hot against the T-network
assignment. The settling is faster than there, because the larger feedback
factor raises the loop crossover. At tt the
single-pole estimate ln(1000) / (2 pi fc) now reads 1.4 times slower than
the testbench (3.95 us against 2.87 us), because the second pole at a margin
of 78 deg puts the slower closed-loop pole near 1.5 fc. tests/test_ota_hand.py
keeps that case as a listed miss and holds the testbench to the two-pole
estimate instead.

VCM is 0.6 V at every corner, including the 1.08 V corners.

## 3. Device sizes

The sizes are those of the design file. The currents and gm/ID are read from
the tt operating point of the testbench (beta = 1, OUT at VCM).

| device | function          | W (um) | L (um) | fingers | ID (nA) | gm/ID (1/V) |
|--------|-------------------|--------|--------|---------|---------|-------------|
| M1, M2 | input pair        | 3.0    | 4.0    | 2       | 77      | 29          |
| M3, M4 | mirror load       | 1.6    | 0.5    | 1       | 77      | 28          |
| M5     | tail              | 0.96   | 8.0    | 1       | 154     | 17          |
| M6     | second stage      | 27.2   | 0.5    | 17      | 1322    | 29          |
| M7     | second-stage sink | 7.68   | 8.0    | 12      | 1322    | 17          |
| M8     | bias diode        | 0.64   | 8.0    | 1       | 100     | 17          |
| MP1, MP2, MP3, MN1, MN2, MIN | power-down | 0.5 | 0.13 | 1 | off |          |
| MIP    | power-down        | 1.0    | 0.13   | 1       | off     |             |
| XCC    | Miller capacitor  | 20     | 20     |         |         |             |

XCC is 0.603 pF at cap_typ (1.5 fF/um2 and 40 aF/um of edge), and 10 %
more or less at cap_wcs and cap_bcs.

The NMOS mirror devices share one finger width (0.64 um at L = 8 um for M7
and M8, 0.96 um for M5), so the ratios are 1.5 for the tail and 12 for the
sink. A quarter of M5 with the same finger count is still a legal device
(0.24 um, on the 10 nm grid), which the planted fault of section 8 needs.
M6 is 17 times M4 in width at the same length, and it carries 17.2 times the
current of M4, so x1 sits at the level of d1 and the systematic offset is
0.01 mV at tt.

## 4. Hand calculation

### 4.1 Choice of gm/ID

The supply budget and the 4 pF load set the design. The input pair, the
load and M6 run in weak inversion (gm/ID of 28 to 29) to get the most
transconductance per ampere. The mirror devices run at gm/ID = 17, at
150 nA/um and L = 8 um, where their Vdsat is small enough for the tail at
1.08 V and their mirror error is predictable.

The lengths follow from an ngspice sweep of both devices at Vds = 0.4 V and
tt. The NMOS of this kit has a low Early voltage (1.3 V at L = 2 um, 2 to
5 V at L = 8 um), and its intrinsic gain gm/gds is only 35 to 55. The PMOS
reaches 100 to 800. Both gain stages are therefore loaded mainly by an NMOS
(M2 in the first, M7 in the second), so M1, M2 are 4 um long and M5, M7, M8
are 8 um long. M3, M4 and M6 are 0.5 um long to keep the x1 node small.

### 4.2 Gain

The small-signal values at tt are taken from the operating point. The
figures below give 70.9 dB, against 70.8 dB simulated.

| stage  | gm (uS)   | output conductance (nS)     | gain         |
|--------|-----------|-----------------------------|--------------|
| first  | gm2 = 2.25 | gds2 + gds4 = 51 + 9 = 60  | 37.6, 31.5 dB |
| second | gm6 = 37.9 | gds6 + gds7 = 89 + 317 = 406 | 93.5, 39.4 dB |

### 4.3 Bandwidth, poles and phase margin

The unity-gain frequency is gm2 / (2 pi Cc) = 2.25 uS / (2 pi × 0.603 pF) =
593 kHz. In the charge-transfer feedback of the testbench the feedback
factor is Cf / (Cf + Cs + Cin) = 0.6 / (2.0 + 0.025) = 0.296, so the loop
crosses over near 0.296 × 593 kHz = 176 kHz, and the testbench figure
gbw_khz (crossover / beta_min) is expected near 585 kHz.

The second pole is p2 = gm6 Cc / (2 pi (C1 CL + Cc (C1 + CL))) = 1.39 MHz,
with C1 = 45 fF on x1 (37 fF of it is the gate of M6) and CL = 4 pF. The
right-half-plane zero is at gm6 / (2 pi Cc) = 10.0 MHz. At beta = 1 the phase
margin is then 90 - atan(0.593 / 1.39) - atan(0.593 / 10.0) = 63.5 deg. In
the charge-transfer loop the crossover is lower and the load is 4.42 pF, so
the margin is about 81 deg.

A nulling resistor (MZ) was not added. The zero costs only 3.4 deg, and the
margin is set by p2. A triode MZ would sit at the level of x1, which is
VDD - 0.21 V at ff_hot and VDD - 0.41 V at ss_cold. An NMOS with its gate at
EN would then have 0.21 to 0.41 V of gate voltage, near or below its
threshold, and its resistance would move by several times across the
corners.

### 4.4 Swing, slew and settling

The output swing is limited by M6 at the top and by M7 at the bottom. In
weak inversion each keeps its gain down to about 5 UT across it, 0.155 V at
85 C, which gives 0.925 V and 0.155 V at ss_hot, or +325 mV and -445 mV
around VCM. The testbench figure is the excursion over which the open-loop
gain stays at or above the 60 dB gain target (section 7).

The internal slew rate is I5 / Cc = 0.154 uA / 0.603 pF = 0.26 V/us, and M7
pulls the 4.42 pF output down at 0.30 V/us. The 150 mV step of the
testbench moves INN by 45 mV at first, which steers most of the tail
current, so the first few tenths of a microsecond are slew-limited and the
rest is linear settling. The loop time constant is 1 / (2 pi × 176 kHz) =
0.91 us, so settling to 0.1 % takes ln(1000) × 0.91 us = 6.3 us at tt.

### 4.5 Input pair type

The input pair is NMOS because of the headroom at 1.08 V. With both inputs
at VCM = 0.6 V, the pair's source sits at VCM - VGS and the tail device
needs about 4 UT (80 mV at -40 C) across it. A one-transistor ngspice deck
at ss_cold and 1.08 V, with each pair device at 75 nA and the sizes of M1,
gave the headroom below.

| pair                     | voltage left for the tail |
|--------------------------|---------------------------|
| NMOS (as built)          | 299 mV                    |
| PMOS, body at VDD        | 42 mV                     |
| PMOS, body at its source | 50 mV                     |

A PMOS pair would leave its tail in triode at ss_cold. In the op-amp itself
the tail node sits at 297 mV at ss_cold (385 mV at tt, 390 mV at ss_hot and
469 mV at ff_hot), read from an operating point of the testbench at each
corner.

## 5. Supply current and its window

The supply current at the VDD pin is the tail current plus the second-stage
current, because the IBIAS branch is fed from outside. The NMOS mirrors
copy IBIAS with an error set by their drain voltages. With VA = 3.0 V (L =
8 um, tt), VGS of M8 = 0.26 V, 0.38 V on the tail and 0.6 V on OUT, the
prediction is
I = 0.1 uA × (1.5 × (1 + 0.12 / 3.0) + 12 × (1 + 0.34 / 3.0)) = 1.49 uA.

The window is held to this prediction ± 6 %, 1.40 to 1.58 uA, at every
corner. The simulated current stays within -2.2 % and +0.2 % of the
prediction over the four corners, because the testbench bias is an ideal
0.1 uA source at every corner. The real bias_gen will scale with its rppd
resistor and temperature (0.71 times at ss_cold and 1.31 times at ff_hot,
as estimated in the design review of the erisc plan, DR-14), and the window
must then follow it.

## 6. Power-down

The stretch row idd_off allows 100 nA for the whole filter in power-down.
Each op-amp is given 14 nA of it, 84 nA for the six, and the remaining
16 nA is left to the bias reference, the switches and the clock and enable
logic. The ota_idd_off row holds the op-amp to its share at every corner.

The tail is tied to VDD by MP3, a PMOS on EN. Without a tie the tail sits at
0.54 to 0.66 V, held by the subthreshold current of the pair against the
leakage of M5. An NMOS on ENB to VSS, like MN1 and MN2, would be the wrong
tie, because it turns the pair on from VCM through MP1 and MP2 (16.9 uA at
tt and 18.5 uA at ff_hot on the schematic, the planted fault tail_tied_low
of section 8). With the tail at VDD both pair devices have a negative
gate-source voltage, and the tie carries only the leakage of M5.

The power-down current at ff_hot is 12.6 nA on the schematic netlist. M6
leaks 7.8 nA (gate and source at VDD, OUT at VSS), M5 3.0 nA through MP3,
and MIP 1.2 nA, which carries the 0.9 nA leakage of MIN and the gate
current of the devices on ENB. These figures come from an operating point of
the testbench at ff_hot with EN low and IBIAS at zero. Minimum-length
power-down devices leak least in this kit, and a variant with MIN at
L = 0.5 um leaked 7.3 nA in MIN alone. The tie adds about 0.5 nA at ff_hot
to the 12.0 nA of the M2 and M5 path without it.

The sign-off figures after extraction are given in the table below, from
the same run as section 2.1 (commit f4327d6).

| corner  | idd_off_na |
|---------|------------|
| tt      | 0.311      |
| ss_cold | 0.0097     |
| ss_hot  | 1.109      |
| ff_hot  | 12.46      |

tests/test_ota_hand.py compares the testbench figure at tt with a separate
operating point in power-down (5 %), checks that the channel leakage of the
devices on VDD makes up at least 85 % of that current (93 % at tt, the rest
being gate tunnelling and junction leakage), and checks that the tail sits
within 10 mV of VDD.

## 7. Simulation results

The testbench is erisc/templates/benches/ota.sp.j2, rendered to
build/netlist/benches/ota.sp, with the post-processing in erisc.post.ota.
The op-amp starts in power-down with OUT parked, EN and the bias current
step at one half clock period, and the op-amp sits in unity feedback (reset)
until the third. A 150 mV step up at the fourth and back at the fifth is
applied through Cs = 1.4 pF onto Cf = 0.6 pF (beta = 0.3) with the 4 pF
load. This is the assumed network of section 2, with which every figure of
this section was made at commit d931769, the first cells commit. Settling is
the last exit from a band of 0.1 % of each step around its final value,
which is the mean over the last 5 % of the half period. A step that is not
inside the band over that time, or that reaches less than half of its
150 mV, prints the half period as a failing figure and settled = 0.

The AC figures come from a voltage injected between OUT and the feedback
network. gbw_khz is the first downward 0 dB crossing of the
charge-transfer loop gain divided by beta_min, and pm_deg is the least
margin over the downward crossings of the beta = 1 loop, in which Cs is
disconnected so that the load is 4 pF. gain_db is the beta = 1 loop gain at
0.1 Hz. The swing is taken from the same loop with an output level set by a
DC shift between OUT and INN, from VCM - 450 mV to VCM + 450 mV in 10 mV
steps, while the inputs stay at VCM. A side whose gain stays above 60 dB to
the end of the sweep is given the sweep's extent.

The testbench writes its half period, transient stop time, largest
transient step, step count, AC stop frequency and the point counts of its AC
and swing sweeps into ota_setup.txt. The post-processing refuses a record
with any other row count, a transient with two neighbouring rows further
apart than the largest step (1e-3 slack for the printed digits), a
transient that ends before the stop time, a step followed by less than a
half period before the next step or the end of the record, anything but one
rising and one falling output step, a loop-gain sweep that ends short
of its stop frequency or still above 0 dB, and a swing sweep whose output
level does not rise at every point. The rendered testbench ends six
half periods after its start, one half period after the falling step, and
tests/test_netlist.py holds that. At tt, tests/test_ota_hand.py holds
gain_db to the hand gain of section 4.2 (1 dB), pm_deg to the estimate of
section 4.3 with the testbench's load (2 deg), settle_us to
ln(1000) / (2 pi fc) of the charge-transfer crossover (ratio 0.8 to 1.4),
and each swing edge to 60 dB in a separate open-loop deck.

The figures below were made by
`signoff sim -j 2 CONFIG ota --schematic` from the project root, with a
scratch configuration that holds the four corners of the locked
specification and the rows of section 2. They are on the schematic netlist.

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

The mis_sized_tail fault (tests/faults/mis_sized_tail.patch) puts M5 at a
quarter of its width with the same finger count (w = 0.24 um). Its figures
below were made at commit f821531 with the synthesised network of section 2,
on the extracted netlist. A clone was patched and rebuilt with
`make build views-commit`, and `signoff sim signoff/ecg_lpf.toml ota -j 1`
was run from its root. The design column is the worst corner of the passing
design, from the same commands on an unpatched clone.

| figure    | tt    | ss_cold | ss_hot | ff_hot | design | row                                           |
|-----------|-------|---------|--------|--------|--------|-----------------------------------------------|
| gbw_khz   | 182.2 | 144.7   | 112.7  | 216.8  | 416.5  | ota_gbw fails at all four                     |
| settle_us | 12.97 | 16.94   | 21.11  | 11.41  | 4.94   | ota_settle fails at all four                  |
| idd_ua    | 1.369 | 1.332   | 1.346  | 1.404  | 1.459  | ota_idd_window fails at three, ota_idd passes |
| pm_deg    | 81.4  | 84.0    | 83.3   | 78.6   | 68.4   | ota_pm passes                                 |
| gain_db   | 70.95 | 71.77   | 67.32  | 68.49  | 67.39  | ota_gain passes                               |

On the schematic netlist (the same command with `--schematic`) the worst
GBW, settling and current figures are 114.5 kHz, 21.04 us and 1.332 uA,
and every row fails or passes at the same corners.

As the design review expected (DR-10), the fault raises the phase margin and
keeps the gain. It is caught by the same rows at the same corners as with the
assumed network of commit d931769: GBW and settling at all four, and the
current window at all but ff_hot, where 1.404 uA is 0.3 % inside. The
synthesised network has a larger feedback factor and a smaller load, so the
faulty op-amp settles faster than it did with the assumed one (21.1 us worst,
against 30.9 us). At ff_hot it misses ota_gbw by 12 % and ota_settle by 14 %.

The tail_tied_low fault (tests/faults/tail_tied_low.patch) replaces the tail
tie MP3 with an NMOS on ENB to VSS, the tie that DR-44 rules out. The input
pair then conducts in power-down, and the ota_idd_off row fails at every
corner on the extracted netlist, as the table below gives. The figures were
printed by the fault run of `signoff run signoff/ecg_lpf.toml` on the
working tree of this change, before it was committed. The rows with EN
high do not see the fault. On the schematic netlist (`signoff sim -j 4
signoff/ecg_lpf.toml ota --schematic` on a patched copy) every other ota row
passed at all four corners, and the supply current with EN high stayed at
1.476 uA at tt.

| corner  | idd_off_na |
|---------|------------|
| tt      | 16,725     |
| ss_cold | 14,100     |
| ss_hot  | 11,721     |
| ff_hot  | 18,369     |

## 9. Further runs

Every run of this section was made at commit d931769, the first cells
commit, with the assumed network of section 2. The bias of the testbench is
fixed, so the same testbench was also run at three corners with the bias
current scaled as a rppd-based reference would scale it (0.714 at ss_cold,
1.074 at ss_hot, 1.313 at ff_hot). These runs used a scratch copy of the
design file and ngspice directly.

| corner  | IBIAS (uA) | idd_ua | gbw_khz | pm_deg | settle_us |
|---------|------------|--------|---------|--------|-----------|
| ss_cold | 0.0714     | 1.056  | 480     | 66.7   | 6.73      |
| ss_hot  | 0.1074     | 1.572  | 453     | 66.8   | 7.05      |
| ff_hot  | 0.1313     | 1.935  | 635     | 63.9   | 4.75      |

The crossings that the specification's ranges allow were run in the same
way with the nominal bias. Every target was met.

| crossing             | idd_ua | gain_db | pm_deg | gbw_khz | settle_us | swing_mv |
|----------------------|--------|---------|--------|---------|-----------|----------|
| ff, bcs, 1.08 V, 85 C | 1.494 | 67.0    | 64.1   | 495     | 6.61      | 338      |
| ss, bcs, 1.08 V, -40 C | 1.459 | 71.4   | 63.0   | 773     | 4.01      | 396      |
| ss, bcs, 1.08 V, 85 C | 1.469 | 67.4    | 63.3   | 515     | 5.94      | 342      |
| ff, wcs, 1.32 V, 85 C | 1.494 | 68.8    | 67.4   | 416     | 7.83      | 443      |

## 10. Limitations

- beta_min and the load come from synthesis, without the routing on the
  virtual grounds, which will lower the real feedback factor.
- The figures of sections 3 to 7 and 9 are on the schematic netlist with
  the assumed network. Sections 2.1 and 8 are after RC extraction with the
  synthesised network, where the phase margin keeps 8.4 deg in hand at
  ff_hot (68.4 deg, commit f821531, section 8).
- The testbench bias is ideal and fixed. The current window holds the
  op-amp's own mirror ratios, not the bias_gen's spread.
- At ff_hot the quarter-width tail leaves the current 0.3 % inside the
  window, so the window alone does not catch that fault there.
- The swing figure at tt and the high side at ff_hot are the sweep's extent,
  a lower bound.
- No mismatch (Monte Carlo) run was made, so the offset figure is
  systematic only.
- The power-down current of six op-amps at ff_hot is about 75 nA, inside
  their 84 nA share but most of the 100 nA stretch target for the whole
  block. M6 is the largest part.
- The operating points of the testbench converge directly only with the
  hints of its .nodeset line (VCM on INN and FB, 0.3 V on IBIAS). Without
  them every point needed gmin stepping, and at commit 725340e one point of
  the swing sweep at ss_hot (+350 mV, EN high) also failed source stepping.
  ngspice's transient fallback then solved it with the sources at t = 0, so
  with EN low. The same happened in the mis_sized_tail fault run of a
  clean-clone CI at commit e9670b6. tests/test_ota_hand.py fails when any
  point of the tt run needs stepping, and the post-processing refuses a
  swing record whose output level does not rise at every point. A point
  that falls back at another corner but lands near the swept level would
  not be seen.
