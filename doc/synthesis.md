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
keeps the z^-1 form. synthesis tries both and keeps the one with fewer units.
For ecg_lpf the z^-1 form needs 206 units and the bilinear one 1119, because
I is a quarter of C and is unswitched, so it cannot be a T-network.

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

where Cpar is the estimated parasitic on the T-node. The shunt of each
T-network is Cc = m^2/(r D) - 2m - Cpar, so the group total is
D (1 + sum of r over plain branches) plus the sum of m^2/(r D) over the
T-networks, less constants. Its minimum lies at

    D = sqrt( sum(m^2 / r_T) / (1 + sum(r_plain)) )

which is clipped to the range that keeps every plain capacitor and every
shunt at or above m. Unswitched branches are never T-networks, because the
T-node would have no DC path. The T-node is switched to ground in p1, which
changes no charge and gives it a defined level.

The conventional assignment is sized for comparison only. It has equal
integrating capacitors (D = B), equal coupling capacitors (A = C), no
T-networks and one scale for the whole section, and it is quantised to the
same section tolerances as the minimised one.

## 5. Quantisation

Every capacitor is rounded to whole units of a cap_cmim of 5.77 um x 5.77 um,
which is 50.86 fF from the model's area term (1.5 fF/um2) and perimeter term
(0.04 fF/um). The smallest capacitor of each group starts at one unit and is
raised in steps of a quarter unit, and every pair of steps up to the maximum
count is tried. The passing pair with the fewest units is kept. A section
passes when its quantised pole frequency, Q and DC gain hold the tolerances
below. With no passing pair, `erisc synth` exits non-zero and names the
section, the figure and the closest value it reached.

| setting | value | design file key |
|---------|-------|-----------------|
| spread limit | 6 | spread_limit |
| T-node parasitic | 2 fF, an estimate until extraction | tnode_parasitic_ff |
| step of the smallest capacitor | 0.25 units | smallest_units_step |
| maximum of the smallest capacitor | 8 units | smallest_units_max |
| pole frequency of a section | ± 0.25 % | f0_tolerance_pct |
| Q of a section | ± 1 % | q_tolerance_pct |
| DC gain of a section | ± 1 % | gain_tolerance_pct |
| filter edge | 125 Hz ± 1 % | f3db_tolerance_pct |
| attenuation at 300 Hz | at least 44 dB | atten_300_db_min |
| load on VOUT | 2 pF | vout_load_pf |

The edge and attenuation limits are the target check. They leave part of the
specification's window (117.5 to 132.5 Hz, 40 dB) to the transistors, the
parasitics and mismatch.

## 6. Op-amp loads and feedback factors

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

## 7. Checks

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

## 8. Results for ecg_lpf

The figures in this section come from commit 6e1c4b4, `python3 -m erisc synth
design/ecg_lpf.toml` and `python -m pytest -q tests/test_verify.py`. The
capacitors of each section are listed below in units. T a/b/c is a
T-network with its two series capacitors and its shunt.

| section | Q | damping | D | C | E | G | B | A | F | units |
|---------|--------|---|----|---------|---|---------|----|---------|---------|----|
| 1       | 0.5176 | F | 13 | T 2/2/2 | | T 2/2/2 | 24 | 5       | 5       | 59 |
| 2       | 0.7071 | F | 19 | T 4/4/4 | | T 4/4/4 | 9  | T 4/4/4 | T 4/4/4 | 76 |
| 3       | 1.9319 | E | 10 | T 4/4/4 | 7 | T 4/4/4 | 15 | T 4/4/7 | | 71 |

The quantised sections hold their figures as listed below, in percent of
the ideal section.

| section | f0 | Q | DC gain |
|---------|---------|---------|---------|
| 1       | -0.092  | +0.266  | -0.181  |
| 2       | -0.063  | +0.741  | 0.000   |
| 3       | +0.183  | -0.160  | +0.181  |

The totals and filter figures are listed below.

| figure | minimised | conventional |
|--------|-----------|--------------|
| units | 206 | 1068 |
| capacitance | 10.48 pF | 54.32 pF |
| largest spread within a group | 6.50 | 10.30 |
| f3db, quantised (unquantised) | 125.66 Hz (125.30 Hz) | |
| attenuation at 300 Hz, quantised (unquantised) | 45.42 dB (45.46 dB) | |
| largest deviation from the ideal Butterworth, 0 to 300 Hz | 0.407 dB (0.362 dB unquantised) | |

The ideal-switch ngspice run (640 periods of settling, a coherent record of
1600 periods, 0.1 V per tone) gave the deviations below from the prediction.
The residue comes from the op-amp gain of 1e6 in the verification netlist.

| tone | ngspice | prediction | deviation |
|------|---------|------------|-----------|
| 20 Hz | +0.0057 dB | +0.0058 dB | -0.00008 dB |
| 100 Hz | -0.2001 dB | -0.1999 dB | -0.00016 dB |
| 125 Hz | -2.8723 dB | -2.8721 dB | -0.00022 dB |
| 150 Hz | -9.7885 dB | -9.7883 dB | -0.00018 dB |
| 300 Hz | -45.4190 dB | -45.4189 dB | -0.00005 dB |

The op-amp loads and smallest feedback factors are listed below. The rows of
s1_i2 and s2_i2 come from commit 2166061, which counts F as feedback in p2,
and the command above.

| op-amp | output | load | beta_min |
|--------|--------|----------|-------|
| s1_i1  | s1_v1  | 0.254 pF | 0.829 |
| s1_i2  | s1_v2  | 0.285 pF | 0.853 |
| s2_i1  | s2_v1  | 0.212 pF | 0.781 |
| s2_i2  | s2_v2  | 0.351 pF | 0.720 |
| s3_i1  | s3_v1  | 0.413 pF | 0.448 |
| s3_i2  | VOUT   | 2.617 pF | 0.836 |

## 9. Halved integrating capacitors

Each integrating capacitor was halved in a copy of the quantised netlist and
read back by erisc.scnet (tests/test_synth_netlist.py). The coefficient
check catches all six. Two cases stay inside the specification's f3db and
atten_300 rows, and are listed in `signoff/pending` as known misses.

| capacitor | op-amp | f3db | attenuation at 300 Hz | inside the rows |
|-----------|--------|-----------|---------|-----|
| D of section 1 | s1_i1 | 148.85 Hz | 37.61 dB | no |
| B of section 1 | s1_i2 | 124.50 Hz | 43.11 dB | yes |
| D of section 2 | s2_i1 | 147.42 Hz | 37.52 dB | no |
| B of section 2 | s2_i2 | 122.59 Hz | 41.70 dB | yes |
| D of section 3 | s3_i1 | 93.71 Hz  | 38.38 dB | no |
| B of section 3 | s3_i2 | 91.41 Hz  | 37.73 dB | no |

## 10. Limitations

- The T-node parasitic of 2 fF is an estimate. It must be replaced by the
  extracted value once the capacitor arrays have a layout.
- The feedback factors leave out the op-amp input capacitance and the
  routing on the virtual grounds, so the real factors are lower.
- The smallest switched capacitors are two units (about 100 fF). Their kT/C
  noise is not yet held against the noise row.
- Section tolerances are shares chosen for the target check. They are not
  derived from mismatch, which the Monte Carlo rows of the gain testbench
  will measure.
