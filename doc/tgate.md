# tgate transmission-gate switch

## 1. Design

tgate is the switch of every switched capacitor in the filter. It is an
sg13_lv_nmos and an sg13_lv_pmos in parallel between A and B. The NMOS gate
is driven by C with its body on VSS, and the PMOS gate by CB with its body
on VDD. The switch is on when C is high and CB is low. The complementary
phases (p1 and p1b, p2 and p2b) come from the non-overlapping clock
generator, so the cell holds no inverter.

The ports are listed below.

| port | direction | function                                      |
|------|-----------|-----------------------------------------------|
| A    | inout     | switch terminal (drain side of both devices)  |
| B    | inout     | switch terminal (source side of both devices) |
| C    | in        | NMOS gate, high for on                        |
| CB   | in        | PMOS gate, low for on                         |
| VDD  | supply    | PMOS body                                     |
| VSS  | supply    | NMOS body                                     |

The device sizes in the design file are given below.

| device | W      | L      | fingers |
|--------|--------|--------|---------|
| MN     | 0.3 um | 0.5 um | 1       |
| MP     | 0.3 um | 0.5 um | 1       |

## 2. Targets

The switch has two design targets, each held by a project row of the tgate
testbench. They are listed below with their reasons.

| row        | figure         | target     | corners  | reason                           |
|------------|----------------|------------|----------|----------------------------------|
| tgate_ron  | tgate.ron_kohm | ≤ 175 kOhm | all four | settling of 2 pF to 0.01 %       |
| tgate_leak | tgate.leak_pa  | ≤ 2 pA     | all four | 1 mV of offset on a summing node |

**On-resistance.** Every capacitor must settle to 0.01 % in each phase at
ss_cold. That takes 9.2 time constants, and with tau ≤ 0.7 us it uses about
6.5 us of the 62.5 us half period, which leaves the rest to the op-amp.
Until synthesis gives the capacitor values, the largest switched capacitor
is taken as 2 pF, so the series resistance must stay below 350 kOhm. A
switched capacitor is charged through two gates in series, one at each
plate, so the target for one gate is half of that. The figure is the largest
small-signal resistance over VCM ± 150 mV (VCM = 0.6 V), which is the signal
range of every op-amp node.

**Leakage.** An off switch on a summing node leaks a DC current that the
integrator turns into an offset. Referred to a 1 pF input capacitor, a
current I adds I × 125 us / 1 pF per clock period, which is 1 mV at 8 pA.
The leakage offset is budgeted at 1 mV per summing node at ff_hot, because
that is below 1 % of the 150 mV signal peak at each op-amp output. A summing
node is taken to carry four switch terminals (three switched capacitors and
the reset switch), which gives 2 pA per gate. The figure is taken with 0.3 V
across the off switch, in both polarities and with either terminal on the
summing node.

**Charge injection.** No row is set yet. It is held low by the smallest
width whose drawn diffusion matches the model, and by equal NMOS and PMOS
widths, whose overlap charges cancel on complementary clock edges.

## 3. Hand estimate

The leakage fixes the width. At ff_hot the off current scales with W and
hardly with L (section 5), so it is junction leakage of the diffusions and
not channel current. The PMOS diffusion in its well dominates it, and the
NMOS diffusion leaks in the other direction. The placeholder sizes (NMOS
1 um, PMOS 2 um) leak 11.3 pA, so by width alone 0.3 um devices should leak
about 11.3 pA × 0.3 / 2 = 1.7 pA. Below 0.3 um the kit's MOS PCell widens
the diffusion under the contact to 0.3 um, so a narrower device leaks more
than its model predicts. The width is therefore 0.3 um for both devices.

The on-resistance fixes the length. At ss_cold and VCM both devices run
close to threshold. The overdrives below use the model's threshold voltages
at the operating point (VSB = 0.6 V for the NMOS), and KP from the tt
operating point (287 uA/V2 NMOS, 97 uA/V2 PMOS).

| quantity               | NMOS    | PMOS    |
|------------------------|---------|---------|
| threshold, ss_cold     | 0.448 V | 0.521 V |
| overdrive at VCM       | 32 mV   | 79 mV   |
| conductance, W/L = 0.6 | 5.5 uS  | 4.6 uS  |

The sum of 10.1 uS gives 99 kOhm at VCM, against 85.5 kOhm simulated there.
Near threshold the square law misses the weak-inversion current, which is
why the estimate is high. The threshold rises at short length (reverse
short-channel effect), and the resistance rises steeply below L = 0.3 um
(1.12 MOhm at 0.13 um). The least resistance lies near L = 0.45 um, and
0.5 um was chosen there (section 5). With 92.7 kOhm, tau is 0.19 us for one
gate on 2 pF, or 0.37 us for two gates in series.

The injected charge at turn-off is estimated at tt and VCM from the model's
gate capacitance less its overlap part, times the overdrive. That is 0.28 fC
of channel charge in the NMOS and about 0.14 fC in the PMOS. Half of each
goes to B with opposite signs, which leaves about -0.07 fC on B. The
simulated value is -0.12 fC.

## 4. Simulated figures

Every figure below comes from the tgate testbench on the schematic netlist,
run as `signoff sim build/scratch/tgate_dev.toml tgate --schematic --corner
NAME` from the project root. The scratch configuration holds the four
corners of the specification and the two rows of section 2. The figures at
the four corners are given below.

| corner  | MOS | VDD    | temperature | ron_kohm | leak_pa | qinj_fc |
|---------|-----|--------|-------------|----------|---------|---------|
| tt      | tt  | 1.20 V | 27 C        | 30.3     | 0.039   | 0.33    |
| ss_cold | ss  | 1.08 V | -40 C       | 92.7     | 0.0041  | 0.16    |
| ss_hot  | ss  | 1.08 V | 85 C        | 63.6     | 0.69    | 0.20    |
| ff_hot  | ff  | 1.32 V | 85 C        | 15.3     | 1.43    | 0.49    |

The worst cases are 92.7 kOhm at ss_cold, which is 1.9 times below the row,
and 1.43 pA at ff_hot, which is 1.4 times below it. At ss_cold the peak lies
at 0.63 V. An exploratory sweep of the same kind from 0.3 to 0.9 V found no
larger value at ss_cold, so the output switches of an op-amp at full swing
are covered. At tt and ff_hot the resistance still rises at VCM + 150 mV.

The crossings were run from a second scratch configuration
(`build/scratch/tgate_cross.toml`, corners ss_cold_bcs and ff_hot_lowv) with
the same command. They are given below.

| crossing                 | ron_kohm | leak_pa | qinj_fc |
|--------------------------|----------|---------|---------|
| ss, bcs, 1.08 V, -40 C   | 92.7     | 0.0041  | 0.16    |
| ff, bcs, 1.08 V, 85 C    | 30.0     | 1.47    | 0.27    |

The cell holds no passive device, so the R and C corner changes nothing. At
ff with 1.08 V the leakage is higher than at ff_hot, because the PMOS gate
is only 0.18 V above the terminal at VCM + 0.3 V and some channel current
flows.

Twenty mismatch samples were run with `--samples 20` at the two worst
corners. At ss_cold ron_kohm spans 78.5 to 108.0 (sigma 6.95), and at ff_hot
leak_pa spans 1.38 to 1.47 (sigma 0.022). With `--at temp=-40,0,27,85` at
ss_cold the resistance falls from 92.7 to 63.6 kOhm as the temperature
rises, so -40 C is the worst temperature.

## 5. Sizes compared

The sizes below were compared with the same testbench deck, rendered by
signoff for each corner, with the cell netlist replaced by each candidate
and ngspice run directly.

| NMOS W/L   | PMOS W/L   | ron_kohm ss_cold | leak_pa ff_hot | leak_pa ff 1.08 V | qinj_fc ff_hot |
|------------|------------|------------------|----------------|-------------------|----------------|
| 1.0/0.5    | 2.0/0.5    | 17.0             | 11.3           |                   | 1.67           |
| 0.3/0.5    | 0.6/0.5    | 57.6             | 3.25           |                   | 0.47           |
| 0.15/0.5   | 0.15/0.5   | 181              | 0.61           |                   | 0.28           |
| 0.3/0.13   | 0.3/0.13   | 1123             | 1.46           |                   | 0.10           |
| 0.3/0.3    | 0.3/0.3    | 110              | 1.43           |                   | 0.28           |
| 0.3/0.4    | 0.3/0.4    | 94.1             | 1.43           | 1.71              | 0.38           |
| 0.3/0.5    | 0.3/0.5    | 92.7             | 1.43           | 1.47              | 0.49           |
| 0.3/0.6    | 0.3/0.6    | 95.7             | 1.43           | 1.33              | 0.60           |
| 0.3/1.0    | 0.3/1.0    | 120              | 1.42           |                   | 1.03           |

L = 0.4 um would inject 22 % less charge, but it leaks 1.71 pA at ff with
1.08 V, within 15 % of the row, and its resistance spreads more under
mismatch (sigma 9.0 kOhm at ss_cold). L = 0.5 um keeps the least resistance
and more leakage margin at that crossing.

## 6. Testbench

The testbench deck is rendered from erisc/templates/benches/tgate.sp.j2 to
build/netlist/benches/tgate.sp. It instantiates `Xdut A B C CB VDD VSS
tgate`, and signoff supplies the models, temperature, VDD and the cell
netlist. It starts with the switch off (C at VSS, CB at VDD) and runs three
steps in its control block.
1. Off leakage. B is held at VCM and A is set to VCM - 0.3 V and VCM + 0.3 V,
   and then the terminals are exchanged. The current into the terminal at
   VCM is taken each time.
2. On-resistance. C and CB are set to the on state. Both terminals are swept
   together from VCM - 150 mV to VCM + 150 mV in 5 mV steps, with 1 mV
   between them, and the resistance is 1 mV over the current.
3. Charge injection. A is held at VCM - 150 mV, VCM and VCM + 150 mV in turn,
   and B carries a 1 pF capacitor that is otherwise open. The switch is
   turned on for 2 us and off with 0.1 ns edges, and the charge left on B is
   taken 0.5 us after turn-off.

The printed figures are listed below.

| figure   | unit | value printed                                                   |
|----------|------|-----------------------------------------------------------------|
| leak_pa  | pA   | largest magnitude of the four off currents                      |
| ron_kohm | kOhm | largest resistance over the sweep                               |
| qinj_fc  | fC   | largest magnitude of (V(B) - V(A)) × 1 pF over the three levels |

The deck sets abstol to 1e-16 A. At the default of 1 pA a DC sweep step can
keep the previous point's leakage, and 0.6 pA of 1.7 pA were lost that way
in an exploratory run. The drive resistor of B is 1 Ohm, because at 1 mOhm
the pA current through it is lost to rounding. The leakage figures were
checked at every corner against separate operating points with abstol of
1e-18 A, and agree within 0.3 %.

## 7. Charge injection

qinj_fc is largest at ff_hot, 0.49 fC or 0.49 mV on 1 pF. A separate run of
the same transient printed the signed charge at each level. At every corner
it is negative at VCM - 150 mV, where its magnitude is largest, and positive
or near zero at VCM + 150 mV, so it depends on the signal. At VCM it is
-0.12 fC at tt and -0.25 fC at ff_hot. At tt and VCM the result changed by
less than 0.2 % for edges from 0.02 to 1 ns. With bottom-plate sampling the
switch at VCM opens first, so only the charge at VCM matters and it appears
as offset. A switch that opens at a signal node adds the signal-dependent
part as distortion.

## 8. Limitations

- Every figure is on the schematic netlist. The drawn diffusion areas and
  the wiring capacitance of the layout can raise the leakage and the
  injected charge.
- The 2 pF capacitor, the 1 pF input capacitor and four switches per summing
  node are assumptions until synthesis reports them.
- VCM is held at 0.6 V at all corners. The ss_cold peak lies at 0.63 V and
  the wider exploratory sweep found nothing larger, so a VCM that follows
  VDD / 2 does not change ron_kohm at ss_cold.
- C and CB switch at the same instant in the testbench. A p1b that lags p1
  changes the injected charge, and that is not measured.
- The mismatch runs used 20 samples at two corners and are not a row.
