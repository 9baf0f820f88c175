# erisc

erisc sizes switched-capacitor filters from a specification and builds them,
from netlist to signed-off layout, on IHP SG13G2. Its first design is
`ecg_lpf`, a sixth-order 125 Hz Butterworth low-pass filter made of three
cascaded Fleischer-Laker biquads, running from 1.2 V with an 8 kHz clock, for
wearable ECG front ends that wake the analog chain for short bursts.

The specification is `signoff/ecg_lpf.limits.toml`, an equal copy of the
locked file. What is not met or not built yet is listed in `signoff/pending`.

## 1. Commands

Two commands are used on a fresh machine, from the checkout.

| command     | what it does |
|-------------|--------------|
| `make`      | renders every netlist and testbench, lays out every cell, measures the kit rules LU.b and wide-line spacing on every layout, then runs `signoff run signoff/ecg_lpf.toml` once |
| `make test` | runs the test suite |

`make build` stops before sign-off, and `make views-commit` copies the fresh
render from `build/netlist/` to the committed `cells/` and `benches/`.
`make kit-rules` measures the kit rules again on the built layouts
(`doc/layout.md`, section 6), and CI runs it after the build. Two targets run
outside CI: `make crossings` runs the testbenches of the built cells at the
corner crossings (`doc/crossings.md`), and `make probe` measures the cost of a
simulated clock period (`doc/budget.md`).
`make test-synth` runs the synthesis tests alone. The erisc stages can also be
called one by one, in the order of the build:

| command | writes |
|---------|--------|
| `python3 -m erisc synth design/ecg_lpf.toml` | `build/ecg_lpf/synth.json` and the ideal-switch decks |
| `python3 -m erisc lut` | gm/ID tables of both low-voltage MOSFETs at every corner, `build/lut/` |
| `python3 -m erisc size design/ecg_lpf.toml` | the op-amp groups, `build/ecg_lpf/sized.json` |
| `python3 -m erisc netlist design/ecg_lpf.toml` | cells and testbenches, `build/netlist/` |
| `python3 -m erisc layout design/ecg_lpf.toml --cell miller_ota_a` | `build/gds/miller_ota_a.gds` (runs `klayout -zz`) |

`erisc size` sizes the two-stage Miller op-amp of the integrators from the
tables, in at most two groups, each at the least supply current that meets
every target of the design file's `[size]` table over the corners and the
IBIAS range. It names the target that binds, and it exits non-zero, naming
the target and the devices, when no size meets them. The method and the
predicted against simulated figures are in `doc/miller_ota.md`.

## 2. Synthesis

`erisc synth DESIGN` goes from the order, edge and clock of the design file to
quantised Fleischer-Laker capacitors. It maps the Butterworth prototype to
z-domain pole pairs by the bilinear transform, pre-warped at the edge, and
realises each pair as a biquad with F damping below the design file's Q
threshold and E damping above it. The general transfer function of the
biquad is derived with sympy from its charge equations, and the capacitors
are matched to it coefficient by coefficient. Every op-amp output is then
scaled to the peak of the filter output. Coupling capacitors below the
spread limit become T-networks, and the integrating capacitors take the
values that minimise each integrator group while every drawn capacitor stays
within the spread limit of the group's smallest. Each group is quantised on
its own: its smallest capacitor runs through steps up to the design file's
maximum, every capacitor is rounded down and up, and the integrating
capacitor moves within a small window. The groups of a section are then
paired, up to a candidate count of the design file, and every pair that
holds its pole frequency, Q and gain tolerances is kept. Synthesis predicts
the kT/C noise of each pair, referred to the input over the noise band, and
picks the fewest units whose noise holds the design file's budget, with
every op-amp inside its load and feedback limits and the response inside
the filter target (the edge and a stop band given in the design file). Both
numerator forms are held to that target, and the cheaper one that passes is
kept. When nothing passes, the command exits non-zero and names the section
and the figure. The method is described in `doc/synthesis.md`.

It writes four files into `build/NAME/`, NAME being the filter's name in the
design file (or into `--out`), which are listed below.

| file | contents |
|------|----------|
| `synth.json` | sections, capacitors in units, charge coefficients, op-amp loads, feedback factors and noise gains, kT/C noise per branch, the three assignments and the budget table, figures |
| `synth.md` | a short report of the same |
| `fl_filter.spice` | ideal-switch verification netlist of the quantised capacitors, as cap_cmim units |
| `fl_filter_exact.spice` | the same netlist with the unquantised values, for the coefficient check |

The verification netlists hold ideal switches and op-amps, so they are
views for checking synthesis and are never signed off. `erisc.scnet` reads
them independently of synthesis and gives the response, the charge
coefficients of each integrator and the capacitance sum. An excerpt of
`synth.md` for `ecg_lpf` is shown below (`python3 -m erisc synth
design/ecg_lpf.toml`).

```
| section | Q | damping | numerator | D | C | E | G | H | B | A | F | I | units | spread |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.5176 | F | z^-1 | 69 | 4 |  | 4 |  | 38 | 7 | 8 |  | 130 | 17.25 |
| 2 | 0.7071 | F | z^-1 | 86 | 6 |  | 6 |  | 47 | 7 | 7 |  | 159 | 14.33 |
| 3 | 1.9319 | E | z^-1 | 32 | 4 | 21 | 4 |  | 40 | 3 |  |  | 104 | 13.33 |

| assignment | units | pF | area (um2) | noise (uVrms) | spread | largest load (pF) | least beta |
|---|---|---|---|---|---|---|---|
| noise-bounded | 393 | 19.99 | 47790 | 129.0 | 17.25 | 3.414 | 0.525 |
| area-minimised | 226 | 11.49 | 29565 | 173.7 | 19.50 | 3.366 | 0.540 |
| conventional | 1068 | 54.32 | 109107 | 79.3 | 10.30 | 5.668 | 0.585 |
```

## 3. Sign-off

The project's sign-off is the command `signoff`, which must be installed on
the machine together with ngspice, KLayout, Magic, Netgen and the IHP
SG13G2 kit under `$PDK_ROOT`. It runs the kit's DRC and LVS, extracts
parasitics, simulates the testbenches on the extracted netlists at every
corner of the specification and holds each figure against its limit. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

## 4. Requirements

erisc is a Python 3.11 package. It imports numpy, scipy, sympy, jinja2 and
klayout, which are all served from PyPI, and the tests use pytest.
`.ci/run` installs them into a fresh virtual environment. The layout stage
runs inside the KLayout application, because the kit's SG13_dev PCells load
only there.

## 5. Filter ports

The ports of `ecg_lpf` are listed below. VOUT is specified for a load of at
most 2 pF. A larger load, such as the sampling array of an ADC, needs a
buffer, because every op-amp is sized for its integrator load plus this 2 pF.

| port | direction | function |
|------|-----------|----------|
| VIN  | in     | signal input, referred to VCM |
| VOUT | out    | filtered output, referred to VCM, at most 2 pF of load |
| VCM  | in     | mid-rail reference, 0.6 V at 1.2 V, driven from outside |
| CLK  | in     | 8 kHz clock, 50 % duty, rail to rail |
| EN   | in     | high for active operation, low for power-down |
| VDD  | supply | 1.2 V nominal |
| VSS  | supply | ground and substrate |

## 6. Cells

The cells built so far are listed below. Their sizing notes give the method
and the simulated figures.

| cell       | function | note |
|------------|----------|------|
| miller_ota_a, miller_ota_b | two-stage Miller op-amp with power-down, one cell for each group of `erisc size` | `doc/miller_ota.md` |
| tgate      | transmission-gate switch with complementary gates | `doc/tgate.md` |

## 7. Repository

| path | contents |
|------|----------|
| `design/ecg_lpf.toml` | design input: filter parameters, op-amp targets and bias range, switch sizes |
| `erisc/` | the package: design reader, synthesis, SC network analyser, templates, netlist rendering, layout generators, testbench post-processing |
| `cells/`, `benches/` | committed copies of the rendered netlists and testbenches, and of the sizing record (`cells/sized.json`) |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `tests/` | tests, own test inputs (`tests/cases/`), inputs from elsewhere (`tests/fixtures/`), planted faults (`tests/faults/`) |
| `doc/` | synthesis note, sizing notes, layout note, corner crossings, simulation budget and the design review table |
