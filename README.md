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
| `make`      | renders every netlist and testbench, lays out every cell, then runs `signoff run signoff/ecg_lpf.toml` once |
| `make test` | runs the test suite |

`make build` stops before sign-off, and `make views-commit` copies the fresh
render from `build/netlist/` to the committed `cells/` and `benches/`. The
erisc stages can also be called one by one, for example
`python3 -m erisc netlist design/ecg_lpf.toml` and
`python3 -m erisc layout design/ecg_lpf.toml --cell miller_ota` (the latter
runs `klayout -zz`).

## 2. Sign-off

The project's sign-off is the command `signoff`, which must be installed on
the machine together with ngspice, KLayout, Magic, Netgen and the IHP
SG13G2 kit under `$PDK_ROOT`. It runs the kit's DRC and LVS, extracts
parasitics, simulates the testbenches on the extracted netlists at every
corner of the specification and holds each figure against its limit. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

## 3. Requirements

erisc is a Python 3.11 package. It imports numpy, scipy, sympy, jinja2 and
klayout, which are all served from PyPI, and the tests use pytest.
`.ci/run` installs them into a fresh virtual environment. The layout stage
runs inside the KLayout application, because the kit's SG13_dev PCells load
only there.

## 4. Filter ports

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

## 5. Cells

The cells built so far are listed below. Their sizing notes give the hand
calculation and the simulated figures.

| cell       | function | note |
|------------|----------|------|
| miller_ota | two-stage Miller op-amp with power-down | `doc/miller_ota.md` |
| tgate      | transmission-gate switch with complementary gates | `doc/tgate.md` |

## 6. Repository

| path | contents |
|------|----------|
| `design/ecg_lpf.toml` | design input: filter parameters and cell sizes |
| `erisc/` | the package: design reader, templates, netlist rendering, layout generators, testbench post-processing |
| `cells/`, `benches/` | committed copies of the rendered netlists and testbenches |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `tests/` | tests, own test inputs (`tests/cases/`), inputs from elsewhere (`tests/fixtures/`), planted faults (`tests/faults/`) |
| `doc/` | sizing notes, layout note and the design review table |
