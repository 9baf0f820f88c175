# Synthesis of the Fleischer-Laker filter

`erisc synth` turns the order, edge and clock of the design file into
quantised capacitors of cascaded Fleischer-Laker biquads. It is written from
the biquad of Fleischer and Laker, *A family of active switched capacitor
biquad building blocks*, and follows the method that *IC Implementation of a
Bioelectric Acquisition System for Medical Application* names in its summary
and section 4.6 (capacitor assignment from an analysis of the transfer
function, then T-network integrators to cut the spread). The project's copy
of that thesis lacks the equations and Tables 4.2 to 4.4, so every formula
below is derived here and none is taken from it.

## 1. Biquad

Each section has two integrators. Op-amp 1 integrates on D and gives V1,
op-amp 2 integrates on B and gives V2, the section output. Every op-amp
output and every section input changes in p2 and holds through p1. The
branches are listed below with their Fleischer-Laker letters.

| letter | into     | from  | kind |
|--------|----------|-------|------|
| D      | op-amp 1 | V1    | integrating |
| C      | op-amp 1 | V2    | switched, inverting, delay-free (samples and dumps in p2) |
| E      | op-amp 1 | V2    | unswitched |
| G      | op-amp 1 | input | switched, non-inverting, delayed (samples in p1, dumps in p2) |
| H      | op-amp 1 | input | switched, inverting, delay-free |
| B      | op-amp 2 | V2    | integrating |
| A      | op-amp 2 | V1    | switched, non-inverting, delayed |
| F      | op-amp 2 | V2    | switched, inverting, delay-free |
| I      | op-amp 2 | input | unswitched |
| J      | op-amp 2 | input | switched, inverting, delay-free |

A switched branch has two switches on each plate, so it is insensitive to
bottom-plate parasitics. The two charge equations are solved with sympy in
w = z^-1, which gives

    N(w) = -D(I + J) + (2DI + DJ - AH) w + (AG - DI) w^2
    P(w) =  D(B + F) + (AC + AE - 2BD - DF) w + (BD - AE) w^2

for V2 over the input. The denominator is the one that Fleischer and Laker
give. A test holds the derived form against this expression.

## 2. Coefficient matching

The Butterworth prototype of even order is mapped to z-domain pole pairs by
the bilinear transform, pre-warped at the edge. The sections are cascaded in
rising Q (0.518, 0.707 and 1.932 for the sixth order). With D = B = 1 each
pole pair 1 + a1 w + a2 w^2 gives the coefficients below.

| damping | used below Q | coefficients |
|---------|--------------|--------------|
| F       | 1.0          | F = 1/a2 - 1, AC = (1 + a1 + a2)/a2 |
| E       | (above 1.0)  | AE = 1 - a2, AC = 1 + a1 + a2 |

F damping keeps the small Q of the first two sections without a large
capacitor, and E damping avoids the small F that a Q of 1.93 would need. The
numerator is matched in one of two forms. The z^-1 form takes only G and
gives AG w^2, so the section has no zeros. The bilinear form takes H and I,
gives zeros at z = -1, and inverts. It needs an input that holds through
p2, so the first section, which sees the continuous filter input, always
keeps the z^-1 form. Synthesis tries both and keeps the one with fewer units.
For ecg_lpf the bilinear form is refused, because I is a quarter of C and
unswitched, so it cannot be a T-network, and section 2 then holds no set of
capacitors within the spread limit.

The z^-1 form moves the response from the bilinear Butterworth by
1/cos^2(pi f / fclk) per section, which is 0.06 dB at 125 Hz and 0.37 dB at
300 Hz for three sections. That moves the edge by about 0.3 Hz and is inside
the target check of section 7.

## 3. Dynamic-range scaling

Scaling works on the peak of each op-amp output over 0 to fclk/2, taken from
the filter input. The gain of each section but the last is set so that its
output peaks at the filter output's peak, and the last section restores a DC
gain of 1. The coupling capacitor A then sets the level of V1, because V1
scales with 1/A when C, E, G and H follow from the match. A is chosen so that
V1 also peaks at the output's peak. After scaling every op-amp output of
ecg_lpf peaks at the output's level within 1e-6.

## 4. Capacitance minimisation

Each integrator group (the capacitors into one virtual ground) can be
scaled by its own factor without changing the response, so the groups are
realised separately. A switched branch whose coefficient r (its capacitance
over the integrating capacitor) is below 1/spread_limit becomes a T-network
of two series capacitors of the group's smallest value m and a shunt Cc to
ground, with

    C_eff = Ca Cb / (Ca + Cb + Cc + Cpar)

where Cpar is the estimated parasitic on the T-node (section 6). The shunt
of each T-network is Cc = m^2/(r D) - 2m - Cpar, so the group total is
D (1 + sum of r over plain branches) plus the sum of m^2/(r D) over the
T-networks, less constants. Its minimum lies at

    D = sqrt( sum(m^2 / r_T) / (1 + sum(r_plain)) )

which is clipped to the window that keeps every drawn capacitor of the
group, D, every plain capacitor and every shunt, between m and spread_limit
times m. The spread limit therefore holds with the T-network parts counted
as drawn. A T-network with Ca = Cb = m and a shunt of at most S m reaches at
best C_eff/D = 1/(S(S + 2)) for a spread limit S, and a group whose window
is empty has no realisation at that m. Unswitched branches are never
T-networks, because the T-node would have no DC path. The T-node is switched
to ground in p1, which changes no charge and gives it a defined level.

The conventional assignment is sized for comparison only. It has equal
integrating capacitors (D = B), equal coupling capacitors (A = C), no
T-networks and one scale for the whole section, and it is quantised to the
same section tolerances as the minimised one. It does not hold the spread
limit.

## 5. Quantisation

Every capacitor is rounded to whole units of a cap_cmim of 5.77 um x 5.77 um,
which is 50.86 fF from the model's area term (1.5 fF/um2) and perimeter term
(0.04 fF/um). The smallest capacitor of each group runs from one unit in
steps of a quarter unit up to the maximum, and every pair of steps is
realised and rounded. A set passes when its quantised pole frequency, Q and
DC gain hold the tolerances below and no group's drawn capacitors spread
further than the spread limit. The area-minimised assignment is the passing
set with the fewest units in each section. The noise-bounded assignment is
chosen from all passing sets (section 9). With no passing set, `erisc synth`
exits non-zero and names the section, the figure and the closest value it
reached.

| setting | value | design file key |
|---|---|---|
| spread limit | 20 | spread_limit |
| step of the smallest capacitor | 0.25 units | smallest_units_step |
| maximum of the smallest capacitor | 16 units | smallest_units_max |
| pole frequency of a section | ± 0.25 % | f0_tolerance_pct |
| Q of a section | ± 1 % | q_tolerance_pct |
| DC gain of a section | ± 1 % | gain_tolerance_pct |
| filter edge | 125 Hz ± 1 % | f3db_tolerance_pct |
| attenuation at 300 Hz | at least 44 dB | atten_300_db_min |
| load on VOUT | 2 pF | vout_load_pf |

The edge and attenuation limits are the target check. They leave part of the
specification's window (117.5 to 132.5 Hz, 40 dB) to the transistors, the
parasitics and mismatch.

## 6. T-node parasitic

Every capacitor is drawn with its top plate towards the virtual-ground side.
Cb therefore has its Metal5 bottom plate on the T-node, while Ca and Cc face
the T-node with their top plates and put their bottom plates on the driven
source node and on ground. The T-node carries three parasitics, which are
estimated as listed below until the extracted array replaces them.

| part | estimate | source |
|---|---|---|
| bottom plate of Cb | 1.114 fF a unit | Metal5 of 6.97 um square (the MIM plus the 0.6 um enclosure Mim.c) at 7.136 aF/um2 and 27.527 aF/um to substrate, the kit's magic extraction rules, nominal style |
| off reset switch | 0.52 fF | one tgate cell, design file key tnode_switch_ff |
| route | 30 um at 73.2 aF/um | 0.2 um Metal2 at 18.18 aF/um2 and 34.80 aF/um, design file key tnode_route_um |

This gives 4.95 fF for a T-network with Cb of two units and 7.17 fF with
four, against the 2 fF that synthesis assumed before. The parasitic of each
T-network follows its own Cb, and the netlist carries it as a plain
capacitor on the T-node.

## 7. Switched-capacitor noise

Each switch leaves kT/C on the capacitors it connects when it opens. Per
clock period a switched branch delivers into its virtual ground a noise
charge of variance 2 k T Cs, where Cs is the capacitance that the virtual
ground sees through the branch while the branch dumps.

| branch | Cs |
|---|---|
| plain, C | C |
| T-network | Cb (Ca + Cc + Cpar) / (Ca + Cb + Cc + Cpar) |

The T-network figure follows from the equilibrium charge of its three nodes
at the end of p1 (all driven) and of its two outer nodes at the end of p2
(the T-node floating). It is 2 k T C_eff (1 + Cc/Ca) for Ca = Cb, so a
T-network is noisier than a plain branch of the same C_eff by the factor
1 + Cc/Ca, which is 2 for T 2/2/2. Every plate is reset in p1, so the
charges of successive periods are independent and the noise is white at
the sampling rate. Unswitched branches add no kT/C noise.

The noise charge enters the charge equation of its group in p2. The
transfer from that charge to the section output, times the gain of the
sections that follow, gives the output density 2 sigma^2/fclk |T(f)|^2 over
0 to fclk/2. Referred to the input it is divided by |H(f)|^2 of the whole
filter, and it is integrated over the design file's noise band (0.1 to
125 Hz) on a logarithmic grid of 241 points. The temperature is 300.15 K
(noise_temperature_k).

For the input branch G of section 1 the transfer of its noise charge equals
that of its signal charge, so its noise referred to the input is white,
sqrt(2 k T / G x 2 x 124.9 Hz / fclk). With G = 5 units this is 31.90 uVrms,
which tests/test_synth_noise.py holds against synthesis.

## 8. Op-amp noise gains

A source e in series with an op-amp's non-inverting input moves its virtual
ground to e, so every capacitor on that node carries e as well. e enters the
charge equation of the group as K e with

    K = (integrating + unswitched)(1 - z^-1) + sum of Cs over the switched branches

and its gain to the input is found as for the noise charge. At DC the first
op-amp of a section has the gain sum(Cs)/G referred to the section input,
2 for C = G plain and 4.57 for the T 4/4/5 pair of a spread limit of 6. The
second op-amp sets only V1 at DC, so its gain there is zero, and its
band-rms figures are the ones to use. Synthesis reports the gain at DC, at
the top of the band, and as band-rms figures for white noise
(sqrt of the band mean of the squared gain) and for 1/f noise (the same,
weighted by 1/f).

## 9. Noise bound and the choice for ecg_lpf

Synthesis estimates the noise of every passing set of a section from the
charge transfers of the unquantised section, scaled by its integrating
capacitors. It keeps for each section the sets that no other set beats on
both units and noise, whose op-amps stay within the design file's load and
feedback limits (opamp_load_max_pf = 4 pF and opamp_beta_least = 0.3, the
network that the present op-amp was checked with). These fronts are combined
section by section, and the combination with the fewest units whose exact
noise holds noise_budget_uvrms is chosen. A budget that no combination meets
is refused with the least noise reached.

The three assignments of ecg_lpf are listed below.

| assignment | units | pF | area (um2) | noise (uVrms) | spread | largest load (pF) | least beta |
|---|---|---|---|---|---|---|---|
| noise-bounded, 130 uVrms | 418 | 21.26 | 48114 | 129.7 | 19.60 | 3.366 | 0.540 |
| area-minimised | 226 | 11.49 | 29565 | 173.7 | 19.50 | 3.366 | 0.540 |
| conventional | 1068 | 54.32 | 109107 | 79.3 | 10.30 | 5.668 | 0.585 |

The drawn area counts each section as one square array of unit places at a
pitch of 9 um (the 6.97 um bottom plate and a 2 um routing channel), its
empty places and a ring of dummies included, so 80.5 um2 a place and about
115 um2 a unit with the ring. Op-amps, switches and wiring between the
arrays are not in the figure.

The noise-bounded choice at other budgets is listed below.

| budget (uVrms) | units | pF | area (um2) | noise (uVrms) | largest load (pF) |
|---|---|---|---|---|---|
| 200 | 226 | 11.49 | 29565 | 173.7 | 3.366 |
| 150 | 299 | 15.21 | 37017 | 149.6 | 3.366 |
| 130 | 418 | 21.26 | 48114 | 129.7 | 3.366 |
| 120 | 552 | 28.08 | 61317 | 119.7 | 3.366 |
| 100 | 1043 | 53.05 | 108297 | 100.0 | 3.931 |

The spread limit decides how much the T-networks cost in noise. The table
below compares ecg_lpf at three limits, each run with the same design file
and only spread_limit (and, where 130 uVrms is out of reach, the budget)
changed.

| spread limit | area-minimised units | its noise (uVrms) | units for 200 uVrms | least noise within 16 units a step (uVrms) |
|---|---|---|---|---|
| 6 | 238 | 341.2 | 652 | 185.7 |
| 10 | 290 | 278.5 | 415 | 146.6 |
| 20 | 226 | 173.7 | 226 | 98.2 |

ecg_lpf takes a spread limit of 20 and a budget of 130 uVrms, for three
reasons.
1. At a limit of 6 the T-networks raise each first op-amp's noise gain to
   about 4.6 at DC and the kT/C noise to 341 uVrms, and no set within the
   16-unit maximum comes below 186 uVrms. At 20 every branch of ecg_lpf is
   plain, the largest ratio in a group is 19.6, and the area-minimised set
   is already the smallest of the three.
2. 130 uVrms lies at the knee of the budget table. From 174 to 130 uVrms
   each uVrms costs about 4 units, from 130 to 120 about 13, and from 120
   to 100 about 25.
3. The capacitor arrays then take about 48,000 um2, a third of the 0.15 mm2
   block, and every op-amp stays inside the 4 pF and beta 0.3 of the present
   op-amp. The load of s3_i2 (VOUT) is the one that binds, through E of
   section 3, so section 3 stays at its smallest set.

The op-amps add their own noise on top (section 8), so the filter's total
will lie above 130 uVrms. The noise row of the specification is a stretch
row without a limit.

## 10. Op-amp loads and feedback factors

For each op-amp and phase the load is the capacitance on its output (the
switched branches that sample it in that phase, the unswitched ones always)
plus the feedback capacitance in series with everything else on its virtual
ground. The feedback factor is the feedback capacitance over the total on
the virtual ground. The feedback capacitance is the integrating capacitor,
and in p2 also the damping branch F, which then lies across op-amp 2. An F
drawn as a T-network counts as its series value across the op-amp and its
two shunt parts to ground. A T-network counts as Ca in p1, because its
T-node is grounded then, and as Ca in series with Cb + Cc (source side) or
Cb in series with Ca + Cc (virtual-ground side) in p2. The op-amp that drives
VOUT carries the 2 pF of the port as well. The op-amp's own input
capacitance is not included, because the ota testbench adds it through the
real device.

The ota testbench takes the smallest feedback factor and the largest load
over the six op-amps, and the integrating capacitor of the op-amp with the
smallest feedback factor as its Cf.

## 11. Checks

The checks below run in `make test-synth` and in `make test`. The first three
evaluate the same capacitors, so only the coefficient and target checks can
see a wrongly sized capacitor.

| check | tolerance | test |
|-------|-----------|------|
| prediction against scipy.signal.sosfreqz of the same sections | 1e-9 | test_prediction_equals_freqz |
| erisc.scnet on the written netlists against the prediction | 0.01 dB | test_scnet_response_equals_prediction |
| ngspice with ideal switches against the prediction at 20, 100, 125, 150 and 300 Hz | 0.2 dB | test_verify.py |
| coefficients read by erisc.scnet, unquantised netlist, against the pole pairs | 1 % | test_coefficient_check_unquantised |
| the same on the quantised netlist | window of the unit counts ± 0.5 | test_coefficient_check_quantised |
| response of the quantised netlist read by erisc.scnet | f3db 125 ± 1.25 Hz, at least 44 dB | test_target_from_netlist |
| cap_cmim sum read by erisc.scnet against the report | 1e-9 | test_capacitance_sum_equals_report |
| kT/C noise of one plain branch against the hand figure of section 7 | 1e-3 | test_plain_branch_hand |
| kT/C charge of one T-network against a transient of that branch alone | see below | test_tnetwork_noise.py |
| noise gain of every op-amp at 125 Hz and DC against an ideal-switch ngspice run | 10 % | test_noise_gain.py, and for the earlier T-network assignment test_synth_noise.py |
| T-node parasitic against the sum of the kit figures of section 6 | 1e-5 fF | test_tnode_parasitic_hand |

The ideal-switch deck writes its clock, tones, amplitude, period counts,
sample phase and largest step into a setup file beside the record. The
check removes both files before it starts ngspice, so a run that writes
neither is refused rather than read from an earlier run. It refuses a
record that ends before the last period, starts after the first sample or
holds two neighbouring rows further apart than the largest step (1e-3
slack for the printed digits), and a comparison in which a tone is missing
on either side.

The rounding window of a quantised coefficient is bounded by the corners of
the box of its unit counts ± 0.5 unit. The coefficient rises with the series
capacitors and falls with the shunt and the integrating capacitor, so the
corners bound it.

ecg_lpf has no T-network at a spread limit of 20, so the T-network tests
synthesise a copy of the design file at a spread limit of 6 and a budget of
300 uVrms.

## 12. Results for ecg_lpf

The figures in this section come from commit 46fa26e, `python3 -m erisc synth
design/ecg_lpf.toml` and `python -m pytest -q tests/test_verify.py
tests/test_noise_gain.py`. The capacitors of each section are listed below in
units.

| section | Q | damping | D | C | E | G | B | A | F | units | spread |
|---------|--------|---|----|---|----|---|----|---|---|-----|-------|
| 1       | 0.5176 | F | 98 | 5 |    | 5 | 43 | 9 | 9 | 169 | 19.60 |
| 2       | 0.7071 | F | 86 | 6 |    | 6 | 47 | 7 | 7 | 159 | 14.33 |
| 3       | 1.9319 | E | 34 | 4 | 21 | 4 | 25 | 2 |   | 90  | 12.50 |

The quantised sections hold their figures as listed below, in percent of
the ideal section.

| section | f0 | Q | DC gain |
|---------|---------|---------|---------|
| 1       | +0.190  | +0.126  | -0.181  |
| 2       | +0.209  | +0.210  | 0.000   |
| 3       | +0.102  | +0.248  | +0.181  |

The filter figures are listed below.

| figure | value |
|--------|-------|
| f3db, quantised (unquantised) | 125.75 Hz (125.30 Hz) |
| attenuation at 300 Hz, quantised (unquantised) | 45.37 dB (45.46 dB) |
| largest deviation from the ideal Butterworth, 0 to 300 Hz | 0.460 dB (0.362 dB unquantised) |
| kT/C noise referred to the input, 0.1 to 125 Hz | 129.7 uVrms |

The ideal-switch ngspice run (640 periods of settling, a coherent record of
1600 periods, 0.1 V per tone, a 1e14 Ohm shunt from every node to ground)
gave the deviations below from the prediction.

| tone | ngspice | prediction | deviation |
|------|---------|------------|-----------|
| 20 Hz | +0.0040 dB | +0.0040 dB | -0.00004 dB |
| 100 Hz | -0.1940 dB | -0.1939 dB | -0.00008 dB |
| 125 Hz | -2.8536 dB | -2.8535 dB | -0.00013 dB |
| 150 Hz | -9.7783 dB | -9.7782 dB | -0.00014 dB |
| 300 Hz | -45.3660 dB | -45.3659 dB | -0.00009 dB |

The shunt gives the plates of a plain switched capacitor a DC path while
both phases are low. Without it the run of this design, which has no
T-network, stops on a singular matrix or runs past its 900 s limit.

The kT/C noise of each switched branch is listed below, referred to the
input over 0.1 to 125 Hz.

| section | C | G | A | F |
|---|---|---|---|---|
| 1 | 31.9 | 31.9 | 26.4 | 26.4 |
| 2 | 38.7 | 38.7 | 34.3 | 34.3 |
| 3 | 54.2 | 54.2 | 46.7 | |

The op-amp loads, feedback factors, quantised output levels and noise gains
are listed below. The noise gains at 125 Hz are set beside the ideal-switch
ngspice run of test_noise_gain.py.

| op-amp | output | load (pF) | beta_min | level | noise gain, DC | 125 Hz | 125 Hz, ngspice | white, band rms | 1/f, band rms |
|---|---|---|---|---|---|---|---|---|---|
| s1_i1 | s1_v1 | 0.462 | 0.907 | 0.995 | 2.000 | 2.842 | 2.775 | 2.316 | 2.070 |
| s1_i2 | s1_v2 | 0.645 | 0.852 | 0.995 | 0.000 | 3.994 | 4.019 | 2.274 | 1.039 |
| s2_i1 | s2_v1 | 0.536 | 0.878 | 0.995 | 2.000 | 4.805 | 4.698 | 2.986 | 2.228 |
| s2_i2 | s2_v2 | 0.620 | 0.885 | 0.995 | 0.000 | 5.773 | 5.818 | 2.663 | 1.147 |
| s3_i1 | s3_v1 | 0.796 | 0.540 | 0.988 | 2.000 | 6.658 | 6.511 | 3.433 | 2.330 |
| s3_i2 | VOUT  | 3.366 | 0.926 | 1.000 | 0.000 | 3.648 | 3.646 | 1.365 | 0.561 |

The ngspice run drives each op-amp's non-inverting input with 1 mV at
125 Hz on a 1 mV offset (640 periods of settling and 640 recorded) and
divides the output by the filter's own gain. The largest deviation is
-2.4 % (s1_i1), and the DC gains agree within 0.02 %. Synthesis holds the
source over a whole period, while the run drives a continuous sine. A
source held in ngspice from mid-period reproduced synthesis within 0.01 %
(a single run outside the tests), so the 2 % is that difference and not the
model.

The same model on the earlier T-network assignment (206 units, spread
limit 6, 2 fF on each T-node) gives 4.56, 4.00, 8.32, 11.08, 11.51 and 6.27
at 125 Hz and 4.04, 0, 4.02, 0, 4.02, 0 at DC, within 2 % of the
ideal-switch ngspice figures found for that assignment (4.48, 4.03, 8.19,
11.1, 11.4 and 6.26), and 360.1 uVrms of kT/C noise, 5 % above the
review's estimate of about 341 uVrms (DR-29). tests/test_synth_noise.py
holds both, with the 124.6 uVrms of the T 2/2/2 input branch against its
hand figure.

The T-network check (tests/test_tnetwork_noise.py) runs one branch of
Ca = 200 fF, Cb = 50 fF and Cc = 140 fF with 10 fF on the T-node, and one
plain branch of 100 fF, each switch a 10 MOhm resistor with its 4kTR noise
(a Gaussian source held for 25 ns), into an ideal integrator over 200
periods. The charge per period came out at 1.011 times sqrt(2 k T Cs) for
the T-network (Cs = 43.75 fF) and 0.950 times for the plain branch. With
Ca and Cb swapped, Cs would be 1.51 times larger in rms. The test holds
each within 20 %, which is four standard errors of an rms from 200
samples. The same file measures the off tgate at 0.518 fF (tt, 1 MHz),
against the 0.52 fF of tnode_switch_ff.

## 13. Halved integrating capacitors

Each integrating capacitor was halved in a copy of the quantised netlist and
read back by erisc.scnet (tests/test_synth_netlist.py). The coefficient
check catches all six. Two cases stay inside the specification's f3db and
atten_300 rows, and are listed in `signoff/pending` as known misses.

| capacitor | op-amp | f3db | attenuation at 300 Hz | inside the rows |
|-----------|--------|-----------|---------|-----|
| D of section 1 | s1_i1 | 146.95 Hz | 38.40 dB | no |
| B of section 1 | s1_i2 | 124.53 Hz | 43.03 dB | yes |
| D of section 2 | s2_i1 | 146.31 Hz | 38.08 dB | no |
| B of section 2 | s2_i2 | 123.20 Hz | 41.94 dB | yes |
| D of section 3 | s3_i1 | 93.56 Hz  | 38.32 dB | no |
| B of section 3 | s3_i2 | 92.15 Hz  | 37.93 dB | no |

## 14. Limitations

- The T-node parasitic and the drawn area are estimates from the kit's
  extraction figures and an assumed pitch. They must be replaced by the
  extracted values once the capacitor arrays have a layout.
- The noise model takes ideal op-amps and switches that settle fully in
  each phase. Op-amp noise folded from above fclk/2, and the noise of the
  op-amp during the transfer, are not in the kT/C figure.
- The noise search estimates each set from the unquantised section and
  checks only the chosen combination exactly, so a combination near the
  budget can be passed over for a larger one.
- Each group's smallest capacitor is the only variable of the search, so
  section 3 has few passing sets, and its first group cannot grow without
  taking s3_i2 past 4 pF through E.
- The feedback factors leave out the op-amp input capacitance and the
  routing on the virtual grounds, so the real factors are lower.
- Section tolerances are shares chosen for the target check. They are not
  derived from mismatch, which the Monte Carlo rows of the gain testbench
  will measure.
