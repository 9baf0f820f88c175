# Layout of tgate and the op-amp groups

## 1. Generators

The tgate and the op-amp groups are drawn with klayout.db under
`klayout -zz` from their rendered cell netlists, so a size changed in the
design file or in the sizing record changes the netlist and the layout
together. The op-amp is rendered once for each group of the sizing record,
as miller_ota_a and miller_ota_b, and the op-amp generator draws every cell
named miller_ota or miller_ota_GROUP. The command is

    erisc layout design/ecg_lpf.toml --cell NAME

which reads build/netlist/cells/NAME.spice and writes build/gds/NAME.gds
with one top cell named NAME. Every sg13_lv_nmos, sg13_lv_pmos and cap_cmim
line of the `.subckt` is drawn with its own w, l and ng. A device that the
netlist holds beyond the plan of its cell (an MZ, for example) is placed
after the planned ones.

`erisc layout` runs `klayout -zz -r erisc/layout/main.py` with KLAYOUT_PATH
set to the kit's klayout folder, and passes the variables listed below.

| variable | meaning                                         |
|----------|-------------------------------------------------|
| root     | project root, put on the Python path            |
| cell     | cell to draw (tgate, miller_ota_a, miller_ota_b) |
| netlist  | rendered netlist that holds `.subckt CELL`      |
| out      | GDS to write                                    |

A GDS already at `out` is removed before anything is read, so a failed run
leaves no layout behind. The generator exits non-zero with a message for
each input listed below. tests/test_layout.py runs every case, with two
kinds of unreadable line, and draws the tgate and both op-amp groups of the
hand-sized case tests/cases/sized_hand.json.

| refused input                                                        | message names               |
|----------------------------------------------------------------------|-----------------------------|
| a cell name that no generator draws (tgate, miller_ota, or either with a group suffix) | the cell and the known names |
| a netlist path with no file                                          | the path                    |
| a group name whose `.subckt` the netlist lacks (miller_ota_c)        | the subcircuit              |
| a line that cannot be read, or a length with an unknown unit         | the line                    |
| an element other than the three models                               | the model                   |
| an `m` other than 1                                                  | the instance                |
| a device of the plan that the netlist lacks                          | the device                  |
| devices of one type whose bodies are not all on one net              | the body nets               |
| a capacitor with a side under 3 um (2.99 um is refused, 3 um drawn)  | the capacitor               |
| an input pair or a load pair whose two devices differ in w, l or ng  | both devices                |

The sizer writes every device in 1 um fingers, because the gm/ID tables
are swept at that finger width, so a device with ng = 12 is twelve 1 um
fingers. The op-amp generator draws any finger count that the sizer
may write, and section 5 gives the runs at both ends of that range.

## 2. Common structure

### 2.1 Devices

Every MOS is the kit's SG13_dev PCell, flattened into a cell named
CELL_DEVICE, with a gate strap added on one side of the Activ. The strap
joins the fingers in GatPoly and carries one contact per finger. A device
of several fingers, or a single finger shorter than 0.44 um, takes a Metal1
bar that ends in a Via1 0.4 um left of the Activ (the foot). A finger of a
matched structure (section 2.2) that is 0.44 um or longer takes its Via1
above the middle of the gate, clear of the S/D stubs, so it needs no foot
and can stand 0.3 um from its left neighbour. Each S/D strip carries a
Via1 at mid-finger. Below 0.3 um of finger width the PCell draws a
dog-bone Activ and stops the gate short of the strap, so each such gate is
extended up to the strap. The S/D Metal1 pad reaches 0.07 um further away
from the gate than towards it, so a 0.3 um finger still meets the Metal1
minimum area.

### 2.2 Single fingers and dummies

A matched device is drawn as ng cells of one finger each, w/ng wide, so
that its fingers can be interleaved with those of its partner. A finger
may be drawn with source and drain exchanged (flipped), which mirrors it
as far as the wiring goes, because the PCell is symmetric. Every matched
row starts and ends with a dummy, a single finger equal to the finger
beside it with gate, drain, source and body on the rail of its type (VSS
for NMOS, VDD for PMOS). LVS drops shorted devices, so the rendered netlist
holds no dummy. A check of group a with two shorted dummies added to the
schematic passed LVS as well, so a schematic may show them in that form.

### 2.3 Rows and channels

Devices are placed in rows, NMOS rows below and PMOS rows above, each row
with one orientation. A cell's plan gives the rows of each type from the
bottom up, and a row limit caps their length. Where rows are filled by
length (the tgate's rows and the op-amp's loose devices), a multi-finger
device that a fold falls into is split at its fingers into parallel devices
(M6_1, M6_2 and so on), which LVS merges again. The tgate aligns its rows
on the left, and the op-amp aligns them on the right, against the spines,
so that the tracks of a short row stay short.

Rows are stacked in pairs that face a shared routing channel. The lower row
of a pair is placed as drawn with its gate strap up, and the upper row is
mirrored with its gate strap down. An odd NMOS row is the last NMOS pair
with no upper row, and an odd PMOS row is the first PMOS pair with no lower
row, so a single NMOS row and a single PMOS row share one channel. Every
device terminal is brought into its channel on its own vertical Metal2
stub and ends on the Metal3 track of its net. Each row has its own band of
tracks in the channel, so stubs from two rows never cross. The tracks of a
band follow the order in which the row's devices first meet each net. A
net named as spaced by the cell keeps one empty track pitch to each of its
neighbours in the band. Where two pairs of one type meet back to back, a
tie bar of that type is placed between them.

A net that meets more than one band, more than one tie landing or a
capacitor plate gets a vertical Metal4 spine to the right of the rows, with
a Via3 on each of its tracks and a stacked via down to each tie landing.
The layers are used as listed below.

| layer     | use                                                        |
|-----------|------------------------------------------------------------|
| Metal1    | S/D strips, gate bars, tie rings and bars                  |
| Metal2    | one vertical stub per device terminal                      |
| Metal3    | one horizontal track per net in each band                  |
| Metal4    | one vertical spine per net that joins two or more places   |
| Metal5    | capacitor bottom plate and its strap                       |
| TopMetal1 | capacitor top plate and its strap                          |

The drawn dimensions are given below.

| item                                   | value            |
|----------------------------------------|------------------|
| Metal2 stub width                      | 0.20 um          |
| Metal3 track width, pitch              | 0.26 um, 0.60 um |
| Metal4 spine width, pitch              | 0.26 um, 0.80 um |
| Activ gap between devices of a row     | 1.0 um           |
| Activ gap left of a centre-gate finger | 0.3 um           |
| empty pitch beside a spaced net's track | 0.60 um         |
| tie Activ width, Metal1 width          | 0.36 um, 0.28 um |
| contact pitch along a tie              | about 0.5 um     |
| NWell beyond the ntap Activ            | 0.24 um          |
| n-well to capacitor plate              | 1.0 um           |
| capacitor plate to ptap ring Activ     | 1.0 um           |
| plate gap between stacked capacitors   | 2.0 um           |
| TopMetal1 strap width                  | 1.64 um          |

## 3. tgate

The tgate is drawn with a row limit of 20 um, so at the present sizes MN
forms the NMOS row and MP the PMOS row, facing one channel. A ptap bar along
the bottom ties the substrate to VSS, and an ntap bar along the top ties the
n-well to VDD. The n-well covers the PMOS row and the ntap bar over the full
width of the cell. A and B meet both bands and have spines. When folding
adds bars, the tie net gets a spine that lands on every bar of its kind.
The ports are labelled as listed below.

| port | label layer | labelled on      |
|------|-------------|------------------|
| A    | Metal4      | spine            |
| B    | Metal4      | spine            |
| C    | Metal3      | NMOS band track  |
| CB   | Metal3      | PMOS band track  |
| VDD  | Metal1      | ntap bar         |
| VSS  | Metal1      | ptap bar         |

## 4. Op-amp groups

### 4.1 Structures

Each group cell holds three matched structures, drawn in single fingers
between dummies.

- The input pair M1/M2 and the load M3/M4 are each drawn in common
  centroid, in rows of whole ABBA units between two dummies. The second
  half of each unit is flipped, so each device has as many fingers with
  its drain on the left as on the right. An odd finger count leaves one
  AB, which is placed in the middle of the row with the fewest units (the
  middle row first), so the centroids of the two devices differ by one
  pitch over the finger count. A pair of one finger each is drawn as
  dummy, A, B, dummy. The units are shared out evenly over as many rows as
  the row limit asks.
- The bias mirror is one sequence of fingers with the diode M8 in the
  middle, M7 split evenly on either side of it and M5 split evenly on the
  outside (M5, M7, M8, M7, M5). The sequence is cut into rows of about
  equal length, each between two dummies, and a cut that would leave M8
  at a row end moves one finger outwards, so M8 stands beside M7.
  Neighbouring fingers face drain to drain and source to source.
- The other devices (M6, the power-down switches MN1, MN2, MIN, MP1, MP2,
  MP3, MIP and any device beyond the plan) keep their multi-finger form.
  Each goes into the shortest row of its type that holds it within the
  row limit, after the dummy at the row end, or else into rows of its own.

The NMOS rows are, from the bottom up, any rows of loose devices, the
mirror rows and the input pair rows, and the PMOS rows are the load rows
and then any rows of loose devices, so both pairs lie near the middle of
the cell with short wiring between them. The mirror node d1 and the
first-stage output x1 are spaced nets (section 2.3), because their wiring
capacitance lowers the non-dominant poles.

### 4.2 Guard rings and capacitor

The PMOS rows are enclosed by a closed, contacted ntap ring tied to VDD,
and the n-well covers the ring and everything inside it. The Miller
capacitor XCC stands to the right of the n-well, with 1 um of substrate
between the n-well and its bottom plate. A closed, contacted ptap ring tied
to VSS encloses every device of the cell, dummies included: the rows,
channels and spines, the n-well and the capacitor. It keeps 1 um of
substrate from the n-well on the left and at the top, and 1 um from the
capacitor plate on the right. The ptap bars between NMOS pairs run into the
ring on both sides and pass under the capacitor. The VSS spine lands on
the bottom edge of the ptap ring and the VDD spine on the bottom edge of
the ntap ring.

XCC is one cmim PCell, centred in height inside the ptap ring. Its top
plate (the first node of the cap_cmim line, x1) is reached from the x1
spine through Via4, TopVia1 and a TopMetal1 strap into the top plate. Its
bottom plate (OUT) is reached from the OUT spine by a Metal5 strap into the
plate edge, 1.6 um below the top-plate pad. The capacitor nets always take
the rightmost spines, bottom plate before top plate. Several capacitors are
stacked in one column in netlist order, each with its own pair of straps.
A column taller than the rows raises the top edge of the ptap ring, and
the column is then centred on the taller ring.

### 4.3 Row limit and rows

The generator draws the cell at every row limit from 40 um to 160 um in
steps of 10 um and keeps the one of least area (the shorter limit where
two are equal). The line that `erisc layout` prints gives the slots drawn
(devices, fingers and dummies), rows, tracks, spines, width, height and
area of the cell, the number of dummies and the row limit kept.

The rows of the hand-sized groups (section 5) are listed below, from the
bottom up, with the fingers of each run in brackets.

| group | row | facing | devices (fingers)                                                  | band, bottom track first                   |
|-------|-----|--------|--------------------------------------------------------------------|--------------------------------------------|
| a     | N1  | up     | dummy, M5 (4), M7 (7), dummy                                       | VSS IBIAS tail OUT                         |
| a     | N2  | down   | dummy, M7 (4), M8 (1), M7 (5), dummy, MN1, MN2, MIN                | VSS IBIAS OUT ENB EN                       |
| a     | N3  | up     | dummy, M7 (6), M5 (5), dummy                                       | VSS IBIAS OUT tail                         |
| a     | N4  | down   | dummy, M1 M2 M2 M1 repeated six times, dummy                       | VSS tail INN d1 INP x1                     |
| a     | P1  | down   | dummy, M3 M4 M4 M3 repeated four times, dummy, M6 (9), MP3, MP1, MP2, MIP | VDD d1 x1 OUT EN tail ENB           |
| b     | N1  | up     | dummy, M5 (1), M7 (4), dummy                                       | VSS IBIAS tail OUT                         |
| b     | N2 to N6 | alternate | dummy, M7 (5), dummy, except N4: dummy, M7, M8, M7 (2), dummy | VSS IBIAS OUT                              |
| b     | N7  | up     | dummy, M7 (4), M5 (1), dummy                                       | VSS IBIAS OUT tail                         |
| b     | N8  | down   | dummy, M1 M2 M2 M1, dummy, MN1, MN2, MIN                           | VSS tail INN d1 INP x1 ENB IBIAS OUT EN    |
| b     | P1  | down   | dummy, M3, M4, dummy, M6 (4), MP3, MP1, MP2, MIP                   | VDD d1 x1 OUT EN tail ENB                  |

### 4.4 Ports and tests

A port is labelled on its spine (Metal4) where it has one and otherwise on
its track (Metal3). In both hand-sized groups INP and INN are labelled on
their Metal3 tracks and OUT, IBIAS, EN, VDD and VSS on their spines.

The tests draw each hand-sized group and three tables written for the
purpose (tests/cases/layout_ota_small.spice, layout_ota_large.spice and
layout_ota_odd.spice), read each GDS and check that every finger of M1 to
M5, M7 and M8 is drawn once, that every run of M1/M2 and of M3/M4 lies
between two dummies in ABBA units with at most one AB and centroids within
one pitch, that each mirror run reads M5, M7, M8, M7, M5 between dummies
with M8 beside M7, that every device lies inside the ptap ring and every
PMOS device inside the n-well, and that the printed width, height and area
match the drawn outline. The order of fingers, the cut of the mirror rows
and the track spacing are also tested on their own, with rows that are
filled exactly and one finger past.

## 5. Sign-off

### 5.1 Hand-sized groups

The cells of the hand-sized case were rendered, drawn and checked on the
working tree of commit 8ca4d51 in a scratch folder (SCRATCH below) by

    python3 -m erisc synth design/ecg_lpf.toml --out SCRATCH/synth
    python3 -m erisc netlist design/ecg_lpf.toml --out SCRATCH/netlist --synth SCRATCH/synth/synth.json --sized tests/cases/sized_hand.json
    python3 -m erisc layout design/ecg_lpf.toml --cell NAME --netlist SCRATCH/netlist/cells/NAME.spice --out SCRATCH/gds/NAME.gds
    signoff run SCRATCH/layout_check.toml --only drc,lvs,pex -v

with a scratch configuration that names the three cells, their layouts and
schematics in SCRATCH, kind analog, kit ihp-sg13g2 and parasitics rc. The
results are given below.

| cell         | drc          | lvs                          | width    | height   | area       | wiring   |
|--------------|--------------|------------------------------|----------|----------|------------|----------|
| miller_ota_a | no violation | 16 devices and 7 ports match | 149.75 um | 35.12 um | 5259.2 um2 | 361.6 fF |
| miller_ota_b | no violation | 16 devices and 7 ports match | 91.86 um | 54.76 um | 5030.3 um2 | 298.1 fF |
| tgate        | no violation | 2 devices and 6 ports match  | 5.19 um  | 8.15 um  | 42.3 um2   | 3.42 fF  |

These figures are of the hand case tests/cases/sized_hand.json, before
MN3 and MP4 were added. The cells of the committed sizing record
(cells/sized.json), MN3 and MP4 included, pass drc, lvs and pex in
`signoff run signoff/ecg_lpf.toml --only drc,lvs,pex,spec` on the working
tree over commit 8ca4d51, at 137.22 um by 42.32 um (5807 um2, 85 slots of
which 10 are dummies, row limit 100 um) for group a and 93.56 um by
39.92 um (3735 um2, 57 slots, row limit 60 um) for group b.

In the hand case, group a holds 90 slots (10 of them dummies) in 5 rows at a row limit of
110 um, beside its 30 um by 30 um Miller capacitor. Group b holds 66 slots
(18 dummies) in 9 rows at 70 um, 7 of them for the mirror of 34 fingers at
8 um. The wiring figure is the total extracted capacitance between nets.
Summed over the pairs that hold each net, group a carries 70.4 fF on d1,
36.4 fF on x1, 74.6 fF on OUT, 79.9 fF on tail and 122.2 fF on IBIAS, and
group b 15.9 fF on d1, 17.5 fF on x1, 94.8 fF on OUT, 38.4 fF on tail and
178.4 fF on IBIAS.

### 5.2 Ends of the sizing range

The three test tables were drawn the same way, each as its own cell, and
checked with one scratch configuration each. The tables and their results
are listed below.

| table           | cell         | what it holds                                                                                    | width     | height    | area        | wiring    |
|-----------------|--------------|--------------------------------------------------------------------------------------------------|-----------|-----------|-------------|-----------|
| layout_ota_small | miller_ota_b | pair 2, load 1, M5, M7, M8 and M6 1 finger each, every length 0.13 um, XCC 8 by 8 um             | 37.79 um  | 26.80 um  | 1012.8 um2  | 66.2 fF   |
| layout_ota_large | miller_ota_a | pair 16, load 8, M5 24, M7 160 and M8 1 finger, all 8 um long, M6 60 fingers 0.5 um long, XCC 34 by 34 um | 203.26 um | 104.30 um | 21200 um2   | 1529 fF   |
| layout_ota_odd   | miller_ota_b | pair 3 at 0.44 um, load 3 at 0.43 um, M5 5, M7 7 and M8 2 at 2 um, M6 5 at 0.35 um, XCC 8 by 34 um | 52.80 um  | 37.98 um  | 2005.3 um2  | 124.5 fF  |

Each passed drc and lvs with 16 devices and 7 ports matching. The large
table keeps the longest row limit tried, 160 um. Eighteen more cells, the
two groups of nine scratch sizing records (three with fixed sizes at the
ends of the ranges, six with sizes drawn at random with seed 7 over the
same ranges, every length from 0.13 to 8 um and XCC from 8 to 34 um a
side), were rendered through `erisc netlist` and passed drc, lvs and pex
in the same way. A copy of tests/cases/layout_small_cap.spice with a 3 um
plate side passed drc and lvs as well.

### 5.3 Figures after extraction

The ota testbench of each group was run on the extracted netlist of
section 5.1 and on the schematic, with the same scratch configuration
extended by the four corners of the locked file and the two testbenches
rendered from the hand-sized case, by

    signoff sim SCRATCH/sim_check.toml ota_a -j 4 --out SCRATCH/run_a --corner tt,ss_cold,ss_hot,ff_hot --at ibias=17n,25n,35n
    signoff sim SCRATCH/sim_check.toml ota_a -j 4 --out SCRATCH/run_a_sch --corner tt,ss_cold,ss_hot,ff_hot --at ibias=17n,25n,35n --schematic

and the same for ota_b. The figures that the layout moves are listed below
as schematic / extracted, each at the bias end of its row. The testbench
and its post script were those of the working tree at the time, which was
being revised.

| group | row    | bias  | tt            | ss_cold       | ss_hot        | ff_hot        | target     |
|-------|--------|-------|---------------|---------------|---------------|---------------|------------|
| a     | gbw    | 17 nA | 297.1 / 287.0 | 310.6 / 301.2 | 228.6 / 221.3 | 313.8 / 302.7 | ≥ 245.8 kHz |
| a     | pm     | 35 nA | 63.97 / 61.54 | 66.06 / 63.70 | 66.11 / 63.86 | 61.75 / 59.15 | ≥ 60 deg   |
| a     | settle | 17 nA | 4.60 / 6.96   | 5.02 / 6.29   | 6.30 / 8.60   | 7.43 / 7.77   | ≤ 10 us    |
| a     | wake   | 17 nA | 11.54 / 13.49 | 15.61 / 18.25 | 11.98 / 13.82 | 7.67 / 8.88   | ≤ 20 us    |
| b     | gbw    | 17 nA | 283.1 / 266.8 | 301.9 / 284.8 | 218.8 / 206.7 | 280.2 / 264.0 | ≥ 245.8 kHz |
| b     | pm     | 35 nA | 63.96 / 62.40 | 65.85 / 64.42 | 66.47 / 65.00 | 62.19 / 60.33 | ≥ 60 deg   |
| b     | settle | 17 nA | 4.17 / 7.57   | 4.17 / 6.81   | 5.30 / 9.11   | 4.39 / 7.79   | ≤ 10 us    |
| b     | wake   | 17 nA | 13.06 / 15.76 | 17.33 / 20.93 | 13.71 / 16.02 | 9.21 / 10.86  | ≤ 20 us    |

Gain, swing, supply current and noise moved by less than 0.1 dB, 0.2 mV,
1 nA and 0.01 uV. The layout costs 1.4 to 2.6 deg of phase margin, 3 to 6 %
of GBW, up to 3.6 us of wake and up to 3.8 us of settling. After
extraction, group a misses the phase margin at ff_hot (59.15 deg) and
group b the wake at ss_cold (20.93 us), and both miss the GBW at ss_hot,
which the hand-sized schematic misses too. On the schematic the hand-sized
case keeps only 1.75 deg (a) and 2.19 deg (b) of phase margin over its
target and group b only 2.67 us of wake, so the sizer's allowance for
layout must cover the losses above.

Spacing d1 and x1 (section 2.3) and aligning the rows on the right were
chosen by these runs. At ff_hot and 35 nA, the phase margin after
extraction was 58.01 deg (a) and 56.07 deg (b) with the rows on the left
and no spacing, 58.11 and 59.54 deg with the rows on the right, and 59.15
and 60.33 deg with d1 and x1 spaced as well. Spacing OUT too added 0.1 deg
to group a, lost 0.6 deg in group b, where the search kept another row
limit, and cost 12 % (a) and 14 % (b) of area, so OUT is not spaced.

### 5.4 Area against multi-finger devices

The area grows from the single fingers and their dummies. The op-amp
generator of commit 8ca4d51, which places each device whole (M7 split at
its fingers only to fold a row) with the pairs side by side and no
dummies, was run on the same netlists from a scratch copy (the top cells
renamed to the group names) and checked in the same way. The figures are
given below.

| group | generator                                  | width     | height   | area       | wiring   | pm at ff_hot, 35 nA |
|-------|--------------------------------------------|-----------|----------|------------|----------|---------------------|
| a     | 8ca4d51, row limit 40 um                   | 123.94 um | 52.00 um | 6444.9 um2 | 486.7 fF | 59.17 deg           |
| a     | 8ca4d51, least area over 40 to 160 um      | 123.94 um | 34.58 um | 4285.9 um2 | not run  | not run             |
| a     | single fingers, no spacing                 | 149.75 um | 33.98 um | 5088.5 um2 | 415.5 fF | 58.01 deg           |
| a     | single fingers, d1 and x1 spaced           | 149.75 um | 35.12 um | 5259.2 um2 | 361.6 fF | 59.15 deg           |
| b     | 8ca4d51, row limit 40 um (least area)      | 71.50 um  | 49.96 um | 3572.1 um2 | 309.0 fF | 58.44 deg           |
| b     | single fingers, no spacing                 | 109.82 um | 41.64 um | 4572.9 um2 | 388.0 fF | 56.07 deg           |
| b     | single fingers, d1 and x1 spaced           | 91.86 um  | 54.76 um | 5030.3 um2 | 298.1 fF | 60.33 deg           |

The rows without spacing in the table were still aligned on the left.
Against the earlier generator at its own least area, the single fingers
take 18.7 % (a) and 28.0 % (b) more area, and the spacing 3.4 % and
10.0 % more again (in group b with another row limit), 22.7 % and 40.8 %
in all. The earlier cells at the 40 um limit passed drc and lvs, and kept
59.17 deg (a) and 58.44 deg (b) of phase margin after extraction.

## 6. Kit-rule script

Two rules of the kit are measured again by the project's own script, which
reads every built GDS with klayout.db, flattens it from its single top cell
and prints one line per cell, rule and layer. It is run in CI after the
build by

    make kit-rules        (erisc kit-rules build/gds/miller_ota_a.gds build/gds/miller_ota_b.gds build/gds/tgate.gds)

and exits 0 only when every item passes, 1 when a rule is missed and 2 for
an input it cannot read (a missing file, bytes that are not a GDS stream, no
top cell or more than one, a cell without shapes, or a cell whose polygons,
boxes and paths all lie off the judged layers). Its last line is
`kit-rules: PASS` or `kit-rules: FAIL (N misses)`.

The judged layers are Activ, pSD, NWell, Cont and Metal1 to TopMetal2, each
read on datatype 0 only. A shape of a judged layer on another datatype that
reaches outside the datatype-0 shapes would go unseen, so the items that
read the layer fail as not judged and name the datatypes found (for example
`Activ on 1/20 outside 1/0`). Texts are left alone, and so are shapes that
lie inside the drawing, such as the pins of the kit's PCells.

LU.b is measured on the N+ area outside a well (Activ without pSD, outside
NWell) against the substrate ties (Activ under pSD, outside NWell, holding a
Cont). The figure is the largest distance from any point of N+ to the
nearest tie, found by growing the ties with a 512-sided circle inscribed in
the true one and bisecting the radius in 5 nm steps, so it never reads low.
Every point counts, so a long N+ strip with a tie at each end fails in its
middle. An N+ area with no tie at all fails.

The wide-line rules are listed below. A line is wide where an opening with
a square of side W leaves it, so a line exactly W wide is not wide. The
space is taken from each edge of a wide part to the nearest facing metal of
the same layer, a notch of the same polygon included, and counts only where
the facing length exceeds the run.

| rule   | layers            | wider than | run above | space at least |
|--------|-------------------|------------|-----------|----------------|
| M1.e   | Metal1            | 0.30 um    | 1.0 um    | 0.22 um        |
| M1.f   | Metal1            | 10.0 um    | 10.0 um   | 0.60 um        |
| Mn.e   | Metal2 to Metal5  | 0.39 um    | 1.0 um    | 0.24 um        |
| Mn.f   | Metal2 to Metal5  | 10.0 um    | 10.0 um   | 0.60 um        |
| TM2.bR | TopMetal2         | 5.0 um     | 50.0 um   | 5.0 um         |

The spacing measurement handles Manhattan edges only. A layer with any
other edge is failed as not judged. tests/test_kitrules.py draws its cases
into a temporary folder: each rule 5 nm either side of its space, width and
run, notches, unequal pairs in both orders, N+ 5 nm either side of 20 um,
the long strip, an uncontacted pSD area, N+ inside NWell, contacted P+
inside NWell (no tie), a 45-degree edge beside a 0.1 um gap, each judged
layer moved to another datatype, N+ on 1/20 beside a tie on 1/0, and the
unreadable inputs, among them a cell drawn only on layer 99/0. The fault
no_substrate_tie removes the pSD of every substrate tie, and the script
must then fail every cell.

The results on the cells of section 5.1 are given below (`python3 -m erisc
kit-rules SCRATCH/gds/miller_ota_a.gds SCRATCH/gds/miller_ota_b.gds
SCRATCH/gds/tgate.gds`, all items passed).

| cell         | LU.b worst distance      | wide parts                                                       | least space beside a wide part |
|--------------|--------------------------|------------------------------------------------------------------|--------------------------------|
| miller_ota_a | 11.810 um (67 N+, 1 tie) | 2 on Metal2, 2 on Metal3, 2 on Metal5 (Mn.e), 1 on Metal5 (Mn.f) | no run above the limit within four times the space |
| miller_ota_b | 12.640 um (57 N+, 1 tie) | 2 on Metal2, 2 on Metal3, 2 on Metal5 (Mn.e), 1 on Metal5 (Mn.f) | no run above the limit within four times the space |
| tgate        | 1.080 um (1 N+, 1 tie)   | none                                                             | nothing to judge               |

The wide parts on Metal2 and Metal3 are 0.4 um via landings, and those on
Metal5 are the capacitor's bottom plate with its strap and the 0.8 um pad
under the top-plate via. The present cells hold no wide Metal1, so M1.e and
M1.f have nothing to judge on them yet.

## 7. Limitations

- Every matched track spans its whole row, because the fingers of both
  devices are spread over it. The wiring of d1, x1, OUT and IBIAS costs
  the phase margin, wake and settling of section 5.3. In group a the
  mirror node d1 still carries 70 fF, of which about 18 fF lies on the
  gates of the 16 load fingers (poly and stubs over the n-well), as a
  Magic extraction of the cell with its Metal3 and upper layers removed
  showed.
- The capacitor column stands right of the spines, and the loose devices
  fill the ends of matched rows, so short rows leave empty area to their
  left. Group b is 1.7 times as wide as it is tall and group a 4.3 times.
- The row limit is one figure for the whole cell, tried from 40 to 160 um.
  The large test table keeps 160 um, so a longer limit might give it less
  area.
- The mirror is cut into rows of about equal length. With an even number
  of mirror rows, M8 lies half a row pitch off the centre of M5 and M7 in
  height. An M8 of three or more fingers in rows of two fingers could
  leave a row of M8 alone. The generator does not refuse it, and both
  hand-sized groups have an M8 of one finger.
- Under the capacitor lies substrate, crossed by the ptap bars between
  NMOS pairs. No shield is drawn under the bottom plate.
- The capacitor is never turned or split, so a wide, low plate widens the
  cell and a tall one raises the whole ring.
- The n-well of the op-amp spans the spine region, because the VDD spine
  lands on the ntap ring there.
- One body net is drawn per device type (the ptap and the ntap net). A
  device with its body on another net is refused.
- Antenna rules are not part of sign-off and were not run on these cells.
