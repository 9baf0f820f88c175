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
keeps the z^-1 form. Synthesis builds the filter in both forms, holds each
to the filter target of section 5, and keeps the form with fewer units among
those that pass. The form is chosen after the target check because the z^-1
numerator bends the response at low clock ratios. For ecg_lpf the bilinear
form is refused, because I of section 2 needs 0.0026 of its integrating
capacitor and an unswitched branch cannot be a T-network, so it stays below
the 1/20 that the spread limit allows.

The z^-1 form moves the response from the bilinear Butterworth by
1/cos^2(pi f / fclk) per section, which is 0.06 dB at 125 Hz and 0.37 dB at
300 Hz for three sections. That moves the edge by about 0.3 Hz and is inside
the target check of section 5.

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

Before the search a section is refused when one of its ratios cannot be
drawn at all. The three cases are listed below, each refused with the ratio
and the bound.

| ratio to the integrating capacitor | refused when |
|---|---|
| any branch | above S |
| unswitched branch (E, I) | below 1/S |
| switched branch | below 1/(S(S + 2)), 1/440 for S = 20 |

The T-node parasitic would reach a little below 1/(S(S + 2)), but no design
is allowed to lean on an estimate.

The conventional assignment is sized for comparison only. It has equal
integrating capacitors (D = B), equal coupling capacitors (A = C), no
T-networks and one scale for the whole section, and it is quantised to the
same section tolerances as the minimised one. It does not hold the spread
limit.

## 5. Quantisation

Every capacitor is rounded to whole units of a cap_cmim of 5.77 um x 5.77 um,
which is 50.86 fF from the model's area term (1.5 fF/um2) and perimeter term
(0.04 fF/um). The transfer function depends on each integrator group only
through its ratios to the group's integrating capacitor, so each group is
searched on its own and the two groups of a section are paired afterwards.

The search of one group runs in three steps.
1. The smallest capacitor m runs from one unit in steps of a quarter unit
   up to the maximum, and each step gives the analytic set of section 4.
2. Around each analytic set, every capacitor and every T-network part is
   rounded down and up. The integrating capacitor then also takes every
   whole value within integrating_window_units of its rounded analytic
   value, and the other capacitors are rounded down and up from their
   ratios to that value. The shunt of a T-network is found again from its
   rounded series parts.
3. Sets seen before and sets whose drawn capacitors, T-network parts
   included, spread further than the spread limit are dropped.

Every group-1 set is then paired with every group-2 set of the section, and
the pole frequency, Q and DC gain of all pairs are computed as arrays. A
pair passes when all three hold the section tolerances. The number of pairs
is bounded by search_candidates_max. The steps of m are taken in rising
order, and the search stops at the last step whose pair count stays within
the bound, so a bound that binds leaves the larger steps unsearched and never
cuts a step in half. A section whose first step alone exceeds the bound is
refused. The bound is a count, so the result does not depend on the speed
of the machine.

A section with no passing pair is refused with the figure that came
closest, the number of candidates and the largest step searched. The
area-minimised assignment is the passing pair with the fewest units in each
section, and the noise-bounded assignment is chosen from all passing pairs
(section 9). The chosen sections must then meet the filter target together.
When they miss it, the section tolerances are cut to a half and then to a
quarter and the choice is made again. The settings of ecg_lpf are listed
below.

| setting | value | design file key |
|---|---|---|
| spread limit | 20 | spread_limit |
| step of the smallest capacitor | 0.25 units | smallest_units_step |
| maximum of the smallest capacitor | 16 units | smallest_units_max |
| window of the integrating capacitor | ± 1 unit | integrating_window_units |
| pairs searched per section | at most 4,000,000 | search_candidates_max |
| pole frequency of a section | ± 0.25 % | f0_tolerance_pct |
| Q of a section | ± 1 % | q_tolerance_pct |
| DC gain of a section | ± 1 % | gain_tolerance_pct |
| filter edge | 125 Hz ± 1 % | f3db_tolerance_pct |
| stop band | at least 44 dB below the DC gain at 300 Hz | stopband_hz, stopband_db_min |
| load on VOUT | 2 pF | vout_load_pf |

The edge and stop-band limits are the filter target. They leave part of the
specification's window (117.5 to 132.5 Hz, 40 dB) to the transistors, the
parasitics and mismatch. The stop band is a pair of the design file, so a
filter with another edge is held to its own. Orders above 8 are refused,
because the grid of section 14 stops there.

The search counts of ecg_lpf are listed below (`python3 -m erisc synth
design/ecg_lpf.toml`, commit 491068a, the search entry of synth.json). The
bound does not bind, so every step up to 16 units is searched.

| section | group-1 sets | group-2 sets | pairs | passing pairs |
|---|---|---|---|---|
| 1 | 298  | 293 | 87,314  | 327 |
| 2 | 696  | 409 | 284,664 | 490 |
| 3 | 1181 | 360 | 425,160 | 687 |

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

Synthesis estimates the noise of every passing pair of a section from the
charge transfers of the unquantised section, scaled by its integrating
capacitors. The estimate lies a few per cent either side of the quantised
figure, so every pair within 10 % of the front on that estimate is worked
out again on its own quantised transfer, and the front is taken on that
figure. Only pairs whose op-amps stay within the design file's load and
feedback limits take part (opamp_load_max_pf = 4 pF and opamp_beta_least =
0.3, the network that the present op-amp was checked with). When no pair
of a section does, the section is refused with the op-amp that came
closest. The fronts are combined section by section, and the combination
with the fewest units whose exact noise holds noise_budget_uvrms and whose
response meets the filter target is chosen. A combination whose estimate
lies above the budget but within the 10 % margin is still worked out, and
is chosen when its exact figure holds the budget. A budget that no
combination meets is refused with the least exact noise reached. When no
estimate comes within the margin of the budget, the combinations within the
margin of the least estimate are worked out for that figure (68 for
ecg_lpf at a budget of 90 uVrms).

The three assignments of ecg_lpf are listed below.

| assignment | units | pF | area (um2) | noise (uVrms) | spread | largest load (pF) | least beta |
|---|---|---|---|---|---|---|---|
| noise-bounded, 130 uVrms | 393 | 19.99 | 47790 | 129.0 | 17.25 | 3.414 | 0.525 |
| area-minimised | 226 | 11.49 | 29565 | 173.7 | 19.50 | 3.366 | 0.540 |
| conventional | 1068 | 54.32 | 109107 | 79.3 | 10.30 | 5.668 | 0.585 |

The drawn area counts each section as one square array of unit places at a
pitch of 9 um (the 6.97 um bottom plate and a 2 um routing channel), its
empty places and a ring of dummies included, so 81 um2 a place and about
122 um2 a unit with the ring. Op-amps, switches and wiring between the
arrays are not in the figure.

The noise-bounded choice at other budgets is listed below.

| budget (uVrms) | units | pF | area (um2) | noise (uVrms) | largest load (pF) |
|---|---|---|---|---|---|
| 200 | 226 | 11.49 | 29565  | 173.7 | 3.366 |
| 150 | 299 | 15.21 | 37179  | 148.4 | 3.414 |
| 130 | 393 | 19.99 | 47790  | 129.0 | 3.414 |
| 120 | 483 | 24.57 | 52650  | 119.7 | 3.461 |
| 100 | 988 | 50.25 | 104652 | 99.9  | 3.838 |

The spread limit decides how much the T-networks cost in noise. The table
below compares ecg_lpf at three limits. Each run used a copy of the design
file with only spread_limit, noise_budget_uvrms (300 uVrms, and 1 uVrms for
the least noise that the refusal names) and noise_budgets_uvrms
(300 and 200 uVrms) changed, with `python3 -m erisc synth`. The last two
columns are the exact figure of the refusal, from the repair of the refusal
(issue 23). They were run on its working tree before it was committed, and
the other columns are from commit 491068a.

| spread limit | area-minimised units | its noise (uVrms) | units for 200 uVrms | least noise reached (uVrms) | its units |
|---|---|---|---|---|---|
| 6  | 137 | 567.6 | not met | 209.1 | 577  |
| 10 | 182 | 354.3 | 302     | 140.9 | 765  |
| 20 | 226 | 173.7 | 226     | 98.9  | 1129 |

ecg_lpf takes a spread limit of 20 and a budget of 130 uVrms, for three
reasons.
1. At a limit of 6 the T-networks raise each first op-amp's noise gain to
   about 4.6 at DC, the area-minimised set gives 568 uVrms, and no set
   within the 16-unit maximum comes below 209 uVrms. At 20 every branch of
   ecg_lpf is plain, and the area-minimised set has the least noise of the
   three limits.
2. 130 uVrms lies at the knee of the budget table. From 174 to 130 uVrms
   each uVrms costs about 4 units, from 130 to 120 about 10, and from 120
   to 100 about 25.
3. The capacitor arrays then take about 48,000 um2, a third of the 0.15 mm2
   block, and every op-amp stays inside the 4 pF and beta 0.3 of the present
   op-amp. The largest load is 3.414 pF on s3_i2 (VOUT), and the least
   feedback factor 0.525 of s3_i1.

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
| op-amp loads and feedback factors of a section with unequal T-network parts against hand figures | 1e-6 | test_opamp_loads_unequal_tnetwork_parts_hand |
| drawn area of one section and of its conventional set against hand figures | exact to 1 um2 | test_synth_area.py |
| every case of the grid of section 14 against its committed outcome and its own limits | exact outcome, target, spread, tolerances | test_synth_grid.py |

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

The figures in this section come from commit 491068a, `python3 -m erisc synth
design/ecg_lpf.toml` and `python -m pytest -q -s tests/test_verify.py
tests/test_noise_gain.py tests/test_tnetwork_noise.py`. The capacitors of
each section are listed below in units, with those of the earlier quantiser
(commit 46fa26e), which rounded one analytic set a step, beside them.

| section | Q | damping | D | C | E | G | B | A | F | units | spread | units at 46fa26e |
|---------|--------|---|----|---|----|---|----|---|---|-----|-------|-----|
| 1       | 0.5176 | F | 69 | 4 |    | 4 | 38 | 7 | 8 | 130 | 17.25 | 169 |
| 2       | 0.7071 | F | 86 | 6 |    | 6 | 47 | 7 | 7 | 159 | 14.33 | 159 |
| 3       | 1.9319 | E | 32 | 4 | 21 | 4 | 40 | 3 |   | 104 | 13.33 | 90  |

The whole filter falls from 418 to 393 units at about the same noise
(129.7 to 129.0 uVrms). The earlier quantiser rounded one analytic set a
step, so A and F of section 1, both 7.75 units there, always rounded
together. The present search also reaches pairs such as 7 and 8 units, and
section 1 drops to 130 units, while the budget is then met with a larger
section 3. The largest load rises from
3.366 to 3.414 pF and the least feedback factor falls from 0.540 to 0.525,
both inside the op-amp limits.

The quantised sections hold their figures as listed below, in percent of
the ideal section.

| section | f0 | Q | DC gain |
|---------|---------|---------|---------|
| 1       | +0.163  | -0.428  | -0.181  |
| 2       | +0.209  | +0.210  | 0.000   |
| 3       | -0.099  | +0.450  | +0.181  |

The filter figures are listed below.

| figure | value |
|--------|-------|
| f3db, quantised (unquantised) | 125.50 Hz (125.30 Hz) |
| attenuation at 300 Hz, quantised (unquantised) | 45.43 dB (45.46 dB) |
| largest deviation from the ideal Butterworth, 0 to 300 Hz | 0.393 dB (0.362 dB unquantised) |
| kT/C noise referred to the input, 0.1 to 125 Hz | 129.0 uVrms |

The ideal-switch ngspice run (640 periods of settling, a coherent record of
1600 periods, 0.1 V per tone, a 1e14 Ohm shunt from every node to ground)
gave the deviations below from the prediction.

| tone | ngspice | prediction | deviation |
|------|---------|------------|-----------|
| 20 Hz  | +0.0004 dB  | +0.0004 dB  | -0.00004 dB |
| 100 Hz | -0.2146 dB  | -0.2145 dB  | -0.00008 dB |
| 125 Hz | -2.9041 dB  | -2.9040 dB  | -0.00013 dB |
| 150 Hz | -9.8660 dB  | -9.8659 dB  | -0.00014 dB |
| 300 Hz | -45.4330 dB | -45.4329 dB | -0.00009 dB |

The shunt gives the plates of a plain switched capacitor a DC path while
both phases are low. Without it the run of this design, which has no
T-network, stops on a singular matrix or runs past its 900 s limit.

The kT/C noise of each switched branch is listed below, referred to the
input over 0.1 to 125 Hz.

| section | C | G | A | F |
|---|---|---|---|---|
| 1 | 35.7 | 35.7 | 26.4 | 28.2 |
| 2 | 38.9 | 38.9 | 34.5 | 34.5 |
| 3 | 54.4 | 54.4 | 36.0 | |

The op-amp loads, feedback factors, quantised output levels and noise gains
are listed below. The noise gains at 125 Hz are set beside the ideal-switch
ngspice run of test_noise_gain.py.

| op-amp | output | load (pF) | beta_min | level | noise gain, DC | 125 Hz | 125 Hz, ngspice | white, band rms | 1/f, band rms |
|---|---|---|---|---|---|---|---|---|---|
| s1_i1 | s1_v1 | 0.365 | 0.896 | 1.140 | 2.000 | 2.683 | 2.620 | 2.251 | 2.055 |
| s1_i2 | s1_v2 | 0.512 | 0.868 | 0.998 | 0.000 | 3.781 | 3.807 | 2.150 | 0.981 |
| s2_i1 | s2_v1 | 0.536 | 0.878 | 0.998 | 2.000 | 4.833 | 4.725 | 2.998 | 2.231 |
| s2_i2 | s2_v2 | 0.620 | 0.885 | 0.998 | 0.000 | 5.806 | 5.852 | 2.677 | 1.153 |
| s3_i1 | s3_v1 | 0.797 | 0.525 | 1.053 | 2.000 | 6.620 | 6.476 | 3.424 | 2.328 |
| s3_i2 | VOUT  | 3.414 | 0.930 | 1.000 | 0.000 | 3.592 | 3.590 | 1.337 | 0.549 |

The ngspice run drives each op-amp's non-inverting input with 1 mV at
125 Hz on a 1 mV offset (640 periods of settling and 640 recorded) and
divides the output by the filter's own gain. The largest deviation is
-2.3 % (s1_i1), and the DC gains agree within 0.02 %. Synthesis holds the
source over a whole period, while the run drives a continuous sine. A
source held in ngspice from mid-period reproduced synthesis within 0.01 %
(a single run outside the tests at commit 46fa26e), so the 2 % is that
difference and not the model.

The quantised level of s1_v1 is 1.140 of the output, because the search
holds f0, Q and gain but not the levels. At the thd testbench's 300 mV
peak-to-peak input s1_v1 then swings about 171 mV around VCM, inside the
op-amp's swing target of 300 mV.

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
Section 3 has no F, so its denominator is symmetric in D and B, and halving
either gives the same response.

| capacitor | op-amp | f3db | attenuation at 300 Hz | inside the rows |
|-----------|--------|-----------|---------|-----|
| D of section 1 | s1_i1 | 147.01 Hz | 38.32 dB | no |
| B of section 1 | s1_i2 | 124.34 Hz | 43.16 dB | yes |
| D of section 2 | s2_i1 | 145.97 Hz | 38.15 dB | no |
| B of section 2 | s2_i2 | 122.92 Hz | 42.01 dB | yes |
| D of section 3 | s3_i1 | 93.08 Hz  | 38.39 dB | no |
| B of section 3 | s3_i2 | 93.08 Hz  | 38.39 dB | no |

## 14. Grid of orders and clock ratios

Synthesis is tested away from ecg_lpf on a grid of every even order from 2
to 8 against clock ratios fclk/f3db of 32, 48, 64, 96, 128, 192 and 256,
with the edge at 125 Hz. Each case is the ecg_lpf design file with its
order, clock and stop band changed and a noise budget of 1000 uVrms. Its
stop band lies at 2.4 times the edge (300 Hz), 1.5 dB inside the ideal
Butterworth attenuation there, so every case has a stop band of its own.
tests/cases/synth_grid.py writes the cases and their outcomes to
tests/cases/synth_grid.toml, and tests/test_synth_grid.py holds every
outcome (units or the exact refusal), and every synthesised case to its
edge, stop band, spread limit and section tolerances and to a minimised
total below the conventional one. Its target poles are held to
scipy.signal.butter's within 1e-9.

The outcomes are listed below in units of the noise-bounded assignment
(commit 491068a).

| order | 32 | 48 | 64 | 96 | 128 | 192 | 256 |
|---|---|---|---|---|---|---|---|
| 2 | 57      | 77      | 59  | 50      | 77  | 39  | 37  |
| 4 | 198     | 230     | 178 | refused | 136 | 105 | 111 |
| 6 | 268     | refused | 226 | 238     | 133 | 172 | 125 |
| 8 | refused | 222     | 208 | 258     | 183 | 219 | 185 |

The three refusals, each in the z^-1 form, are listed below. In the
bilinear form every case of the grid is refused, because the unswitched I of
section 2 falls below 1/20 of its integrating capacitor.

| order | ratio | refused on |
|---|---|---|
| 4 | 96 | no set of section 2 keeps s2_i2 within 4 pF (closest 4.0004 pF) |
| 6 | 48 | no set of section 3 keeps s3_i2 within 4 pF (closest 4.8844 pF) |
| 8 | 32 | gain of section 1 misses 1 % in all 113,022 candidates (closest -1.731 %) |

The candidate bound binds in 14 of the 25 synthesised cases, at every ratio
of 128 and above and at ratio 96 for orders 2 and 6. There a group's ratios
spread further, each step yields more sets, and the search stops at a
smallest capacitor of 4.25 to 15 units. The processor time of each case is
given in the simulation budget note (doc/budget.md), section 8.

## 15. Limitations

- The T-node parasitic and the drawn area are estimates from the kit's
  extraction figures and an assumed pitch. They must be replaced by the
  extracted values once the capacitor arrays have a layout.
- The noise model takes ideal op-amps and switches that settle fully in
  each phase. Op-amp noise folded from above fclk/2, and the noise of the
  op-amp during the transfer, are not in the kT/C figure.
- The search ranks by an estimate weighted by the unquantised section,
  which reads the chosen ecg_lpf set 7.9 % above its exact figure. Pairs
  within 10 % of the front are worked out again on their quantised
  transfer, so a pair whose estimate errs by more than that can still be
  passed over. The case is kept in tests/test_synth_noise.py as a listed
  miss.
- The search varies the smallest capacitor, the rounding and the
  integrating capacitor of each group, but not the free coefficients in
  which the conventional set differs (equal integrating capacitors). Where
  that set would be smaller at the same noise, the search does not find it
  (DR-42).
- No search limit holds the op-amp output levels, so a quantised level can
  rise above the output's (1.140 for s1_v1).
- Where the candidate bound binds, the larger steps of the smallest
  capacitor are not searched, so a cheaper or quieter set there is not
  seen. ecg_lpf with only its clock raised to 32 kHz is refused on its
  130 uVrms budget for that reason (the least noise reached is 259.7 uVrms
  with 488 units), while 12 kHz and 4 kHz meet it with 846 and 439 units.
- The feedback factors leave out the op-amp input capacitance and the
  routing on the virtual grounds, so the real factors are lower.
- Section tolerances are shares chosen for the target check. They are not
  derived from mismatch, which the Monte Carlo rows of the gain testbench
  will measure.
