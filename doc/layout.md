# Layout of tgate and miller_ota

## 1. Generators

Both cells are drawn with klayout.db under `klayout -zz` from the rendered
cell netlist, so a size changed in the design file changes the netlist and
the layout together. The command is

    erisc layout design/ecg_lpf.toml --cell NAME

which reads build/netlist/cells/NAME.spice and writes build/gds/NAME.gds
with one top cell named NAME. Every sg13_lv_nmos, sg13_lv_pmos and cap_cmim
line of the `.subckt` is drawn with its own w, l and ng. The placement plan
of each cell lists the devices of each type in order, and a device that the
netlist holds beyond the plan (MZ, for example) is placed after them.

`erisc layout` runs `klayout -zz -r erisc/layout/main.py` with KLAYOUT_PATH
set to the kit's klayout folder, and passes the variables listed below.

| variable | meaning                                      |
|----------|----------------------------------------------|
| root     | project root, put on the Python path         |
| cell     | cell to draw (tgate or miller_ota)           |
| netlist  | rendered netlist that holds `.subckt CELL`   |
| out      | GDS to write                                 |

A GDS already at `out` is removed before anything is read, so a failed run
leaves no layout behind. The generator exits non-zero with a message for an
unknown cell, a missing netlist, a line it cannot read, an element other
than those three models, an `m` other than 1, a device of the plan that the
netlist lacks, devices of one type whose bodies are not all on one net, and
a capacitor with a side under 3 um. tests/test_layout.py runs each of these
cases, with two kinds of unreadable line, and lays out the tgate of the
design file.

## 2. Common structure

### 2.1 Devices

Every MOS is the kit's SG13_dev PCell, flattened into a cell named
CELL_DEVICE, with a gate strap added on one side of the Activ. The strap
joins the fingers in GatPoly, carries one contact per finger and a Metal1
bar that ends in a Via1 0.4 um left of the Activ. Each S/D strip carries a
Via1 at mid-finger. Below 0.3 um of finger width the PCell draws a dog-bone
Activ and stops the gate short of the strap, so each such gate is extended
up to the strap. The S/D Metal1 pad reaches 0.07 um further away from the
gate than towards it, so a 0.3 um finger still meets the Metal1 minimum
area.

### 2.2 Rows and channels

Devices are placed in rows, NMOS rows below and PMOS rows above, all left
aligned. A row is filled in plan order to about the same length as the
others, and the number of rows of a type is its total length divided by the
row limit of the cell, rounded up. A multi-finger device that a fold falls
into is split at its fingers into parallel devices (M7_1, M7_2 and so on),
which LVS merges again. A group of the plan (a matched pair) is never split
or folded apart.

Rows are stacked in pairs that face a shared routing channel. The lower row
of a pair is placed as drawn with its gate strap up, and the upper row is
mirrored with its gate strap down. An odd NMOS row is the last NMOS pair
with no upper row, and an odd PMOS row is the first PMOS pair with no lower
row, so a single NMOS row and a single PMOS row share one channel. Every
device terminal is brought into its channel on its own vertical Metal2
stub and ends on the Metal3 track of its net. Each row has its own band of
tracks in the channel, so stubs from two rows never cross. Where two pairs
of one type meet back to back, a tie bar of that type is placed between
them.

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

## 4. miller_ota

The NMOS plan is M8, MN1, M5, the pair M1/M2, M7, MN2 and MIN, and the PMOS
plan is MP1, the pair M3/M4, MP2, M6 and MIP. The matched pairs are placed
side by side in one row and the same orientation. The row limit is 40 um.
At the present sizes this gives the rows listed below, from the bottom up.

| row | facing | devices (fingers)                       | band, bottom track first         |
|-----|--------|-----------------------------------------|----------------------------------|
| N1  | up     | M8 (1), MN1 (1), M5 (1), M1 (2), M2 (2) | VSS IBIAS ENB tail INN d1 INP x1 |
| N2  | down   | M7_1 (4)                                | VSS IBIAS OUT                    |
| N3  | up     | M7_2 (4)                                | VSS IBIAS OUT                    |
| N4  | down   | M7_3 (4), MN2 (1), MIN (1)              | VSS IBIAS OUT ENB EN             |
| P1  | down   | MP1, M3, M4, MP2, M6 (17), MIP          | VDD EN d1 x1 OUT ENB             |

A ptap bar lies between N2 and N3. The PMOS rows are enclosed by a closed,
contacted ntap ring tied to VDD, and the n-well covers the ring and
everything inside it. The Miller capacitor XCC stands to the right of the
n-well, with 1 um of substrate between the n-well and its bottom plate. A
closed, contacted ptap ring tied to VSS encloses every device of the cell:
the rows, channels and spines, the n-well and the capacitor. It keeps 1 um
of substrate from the n-well on the left and at the top, and 1 um from the
capacitor plate on the right. The ptap bars between NMOS pairs run into the
ring on both sides and pass under the capacitor. The spines, from left to
right, are VSS, IBIAS, ENB, d1, EN, VDD, OUT and x1. The VSS spine lands on
the bottom edge of the ptap ring and the VDD spine on the bottom edge of
the ntap ring. The ports are labelled as listed below.

| port  | label layer | labelled on |
|-------|-------------|-------------|
| INP   | Metal3      | N1 track    |
| INN   | Metal3      | N1 track    |
| OUT   | Metal4      | spine       |
| IBIAS | Metal4      | spine       |
| EN    | Metal4      | spine       |
| VDD   | Metal4      | spine       |
| VSS   | Metal4      | spine       |

XCC is one cmim PCell, centred in height inside the ptap ring. Its top
plate (the first node of the cap_cmim line, x1) is reached from the x1
spine through Via4, TopVia1 and a TopMetal1 strap into the top plate. Its
bottom plate (OUT) is reached from the OUT spine by a Metal5 strap into the
plate edge, 1.6 um below the top-plate pad. The capacitor nets always take
the rightmost spines, bottom plate before top plate. Several capacitors are
stacked in one column in netlist order, each with its own pair of straps.
A column taller than the rows raises the top edge of the ptap ring, and
the column is then centred on the taller ring.

The rows, bands and spine order follow from the sizes and the plan, so they
change when a size changes or a device is added.

## 5. Sign-off

Both cells were rendered and drawn into a scratch folder from the project
root by

    erisc netlist design/ecg_lpf.toml --out build/scratch/layout2/dev/netlist
    erisc layout design/ecg_lpf.toml --cell NAME \
        --netlist build/scratch/layout2/dev/netlist/cells/NAME.spice \
        --out build/scratch/layout2/dev/NAME.gds

and checked with a scratch configuration (build/scratch/layout_dev.toml,
cells tgate and miller_ota, layouts and schematics from that folder) by

    signoff run build/scratch/layout_dev.toml --only drc,lvs,pex -v

on the sizes of design/ecg_lpf.toml (MN and MP 0.3/0.5 um, XCC 20 by 20 um,
M7 7.68/8 um in 12 fingers). The results are given below.

| cell       | drc          | lvs                          | area       | wiring   |
|------------|--------------|------------------------------|------------|----------|
| tgate      | no violation | 2 devices and 6 ports match  | 42.3 um2   | 3.42 fF  |
| miller_ota | no violation | 15 devices and 7 ports match | 2314.0 um2 | 180.4 fF |

The tgate measures 5.19 um by 8.15 um and the op-amp 74.8 um by 30.9 um, of
which the capacitor with its plate margin takes 21.2 um by 21.2 um. The
wiring figure is the total extracted capacitance between nets. Summed over the pairs that hold each
net, the op-amp carries 96.3 fF on VSS, 79.2 fF on IBIAS (the gate tracks
of the split M7), 49.9 fF on OUT, 28.8 fF on x1 and 19.7 fF on d1. The
kit's antenna deck, run as `python3
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
--path=build/scratch/layout2/dev/NAME.gds --topcell=NAME --antenna_only`,
found no violation on either cell.

The generators were also run on the scratch netlists listed below, written
by build/scratch/layout2/stress/make_variants.py (random sizes with seed 7)
and, for m5q, rendered from a copy of the design file. Each was checked
with build/scratch/layout_stress.toml by

    signoff run build/scratch/layout_stress.toml -D variant=NAME --only drc,lvs,pex -v

and every one passed drc and lvs on both cells, with 7 op-amp ports
matching. The op-amp figures are given below.

| variant  | what it changes                                        | lvs devices | area       | wiring   |
|----------|--------------------------------------------------------|-------------|------------|----------|
| m5q      | M5 at w = 0.24 um, one finger                          | 15          | 2315.9 um2 | 180.0 fF |
| v_mzn    | first-round sizes, NMOS MZ between x1 and the plate    | 16          | 1490.0 um2 | 94.0 fF  |
| v_mzp    | as v_mzn with a PMOS MZ of 3 fingers, XCC 30 by 10 um  | 16          | 1646.9 um2 | 98.7 fF  |
| v_rand0  | random sizes, random XCC of 5 to 40 um a side          | 15          | 1773.3 um2 | 101.7 fF |
| v_rand1  | as v_rand0                                             | 15          | 2833.7 um2 | 139.4 fF |
| v_rand2  | as v_rand0                                             | 15          | 2473.4 um2 | 142.4 fF |
| v_rand3  | as v_rand0                                             | 15          | 3582.2 um2 | 112.0 fF |
| v_rand4  | as v_rand0                                             | 15          | 1878.2 um2 | 136.7 fF |
| v_rand5  | as v_rand0                                             | 15          | 2591.7 um2 | 130.6 fF |
| w_new_mz | present sizes and an NMOS MZ                           | 16          | 2502.0 um2 | 188.6 fF |
| w_bigp   | M6 in 50 fingers (two PMOS rows) and a PMOS MZ         | 16          | 2902.7 um2 | 234.7 fF |
| w_3p     | M6 in 90 fingers (three PMOS rows), XCC 8 by 30 um     | 15          | 2691.2 um2 | 271.5 fF |
| w_longl  | M8 at l = 60 um, M3 and M4 at 45 um, XCC 40 by 40 um   | 15          | 6564.6 um2 | 457.3 fF |
| c_tall   | XCC 12 by 60 um, taller than the rows                  | 15          | 4273.2 um2 | 189.6 fF |
| c_wide   | XCC 60 by 4 um                                         | 15          | 3551.6 um2 | 183.7 fF |
| c_two    | a second capacitor of 15 by 10 um from OUT to VSS      | 16          | 2810.4 um2 | 185.4 fF |

The tgate of each variant was drawn from its own sizes (up to 60 fingers a
device) and passed drc and lvs with 2 devices and 6 ports matching.

## 6. Kit-rule script

Two rules of the kit are measured again by the project's own script, which
reads every built GDS with klayout.db, flattens it from its single top cell
and prints one line per cell, rule and layer. It is run in CI after the
build by

    make kit-rules        (erisc kit-rules build/gds/miller_ota.gds build/gds/tgate.gds)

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
unreadable inputs, among them a cell drawn only on layer 99/0. The fault no_substrate_tie removes the pSD of every substrate tie,
and the script must then fail both cells.

The results on the cells of this commit are given below
(`make build kit-rules`).

| cell       | LU.b worst distance     | wide parts                              | least space beside a wide part |
|------------|-------------------------|-----------------------------------------|--------------------------------|
| miller_ota | 8.260 um (10 N+, 1 tie) | 2 on Metal2, 2 on Metal3, 2 on Metal5 (Mn.e), 1 on Metal5 (Mn.f) | no run above the limit within four times the space |
| tgate      | 1.080 um (1 N+, 1 tie)  | none                                    | nothing to judge               |

The wide parts on Metal2 and Metal3 are 0.4 um via landings, and the
nearest metal beside the capacitor's Metal5 plate is a 0.8 um pad 0.9 um
away, whose run is below the limit. The present cells hold no wide Metal1,
so M1.e and M1.f have nothing to judge on them yet.

## 7. Limitations

- The capacitor column stands right of the spines, so the op-amp is 2.4
  times as wide as it is tall. A lower row limit gives a squarer outline
  only at a cost in area. With ROW_LIMIT of erisc/layout/miller_ota.py set
  to 28 um, the generator draws 64.1 um by 40.1 um (2568 um2, 11 % more),
  and from 30 to 36 um it draws 2956 um2.
- Under the capacitor lies substrate, crossed by the ptap bars between NMOS
  pairs. No shield is drawn under the bottom plate.
- The capacitor is never turned or split, so a wide, low plate (c_wide)
  widens the cell and a tall one (c_tall) raises the whole ring.
- Every spine lies to the right of the rows, so tracks run the length of
  the row, and a net that appears in every band (VSS, IBIAS) has a track in
  each.
- The matched pairs are side by side, not interdigitated or common-centroid,
  and carry no dummies. Their drains run on different tracks (d1 and x1),
  so their drain wiring differs.
- The segments of a split device face alternately up and down, and sit in
  different rows.
- The n-well of the op-amp spans the spine region, because the VDD spine
  lands on the ntap ring there.
- One body net is drawn per device type (the ptap and the ntap net). A
  device with its body on another net is refused.
- Antenna rules are not part of sign-off. The kit's antenna deck was run
  on the two cells of section 5 only, not on the variants.
