# Pole section layouts

The three pole sections (ip/pole1.spice, pole2, pole3) are drawn by a short gdstk
script: layout/section.py draws a pole section from its description, and
layout/pole1.py, pole2.py and pole3.py each hold one section's description
(`layout/poleN.py GDS PNG`). `make layout` writes build/gds/poleN.gds, their light
netlists (below), doc/img/pole1_layout.png and the three side by side,
doc/img/sections_layout.png (layout/view.py):

![pole sections](img/sections_layout.png)

The rest of this page describes pole1 first; pole2 and pole3 differ from it only in
their descriptions. The drawing follows the
netlist exactly: 56 gm units (the I and Q copies of the source-termination cell,
6 units each, of the cell from node 2, 6 units each, and of the imaginary-resistor
cell, 16 units each), the two node capacitors of two halves
each, and the two common-mode feedback amplifiers with their sense resistors, lead
capacitors, bypass capacitors and zero resistors. Every device is drawn at the
netlist's w and l, and the units that the netlist multiplies with m are wired in
parallel, so LVS merges them into one device each.

The values are set once, in nm: those of the gm unit, which every section shares, at
the top of layout/section.py, and those of the section in its description:

| value | drawn now | where | netlist |
|---|---|---|---|
| LOAD_W, LOAD_L | 16000, 1000 | layout/section.py | w and l of XM7 and XM8 in ip/gm.spice |
| LOAD_STRIP | 3020 | layout/section.py | each of the three strips of XRL7 and XRL8 in ip/gm.spice, and of XRD in ip/cmfb.spice (w = 0.35) |
| SENSE_STRIP | 49250 | layout/pole1.py | each of the forty strips of XRS1 and XRS2 (w = 0.35) |
| ZERO_STRIP | 9000 | layout/pole1.py | XRZ, one strip (w = 0.35) |
| units of the pairs | 16, 6, 6 | layout/pole1.py | units of XGIX and XGQX, XGI2 and XGQ2, XGI1 and XGQ1 in ip/pole1.spice |

The drawing takes a load of w from 8 um up and l up to 2.19 um; the script stops
with a message outside that range. When you change a value, change the netlist to
match and run the sign-off of signoff/pole1.toml again. The source resistor of each
CMFB amplifier's output replica (XRD) is drawn from LOAD_STRIP like a load resistor,
but the replica itself (XPD, two fingers of w = 8, l = 1) is drawn apart from LOAD_W
and LOAD_L.

## A section's description

What sets one pole section apart from the next is its description, a `Section` of
layout/section.py; everything else (the gm unit, the rows, the CMFB amplifier, the
capacitor groups, the trunks, the guard ring) is drawn by the same functions. A
description holds:

| field | pole1 | what it sets |
|---|---|---|
| name | pole1 | the GDS cell, named as the subcircuit |
| pairs | xgix/xgqx 16, xgi2/xgq2 6, xgi1/xgq1 6 | the cell pairs from the top: I and Q instance, units, and the I and Q nets of inp, inn, outp, outn |
| node | n1ip n1in, n1qp n1qn | the section's own node: the node and lead capacitors and the CMFB sense sit on it |
| trunks | vss vdd vbt vbc cmg1i n1ip n1in n2ip n2in, and the Q nets | the met3 trunks out from the axis, I side and Q side; the guard ring follows their count |
| cmg, cmo | cmg1i cmg1q, cmo1i cmo1q | the CMFB gate lines of the cells, and the CMFB outputs |
| node_c | 35350 | side of each node-capacitor half |
| lead_c | 67080 | side of each lead capacitor |
| sense, zero | SENSE_STRIP, ZERO_STRIP | the strip of the sense resistors (forty each) and of the zero resistor |

pole2 and pole3 are drawn from their own descriptions, layout/pole2.py and
layout/pole3.py, by the same functions; neither script holds a function. The CMFB
amplifier is ip/cmfb.spice in every section, so both take the sense and zero strips
from layout/pole1.py rather than setting them again.

| field | pole2 | pole3 |
|---|---|---|
| pairs | xgix/xgqx 16 from n2qn n2qp and n2ip n2in, xgi2/xgq2 3 from n3in n3ip and n3qn n3qp, xgi1/xgq1 3 from n1ip n1in and n1qp n1qn, all onto node 2 | xgix/xgqx 16 from n3qn n3qp and n3ip n3in, xgi2/xgq2 6 from n3in n3ip and n3qn n3qp (the load termination), xgi1/xgq1 6 from n2ip n2in and n2qp n2qn, all onto node 3 |
| node | n2ip n2in, n2qp n2qn | n3ip n3in, n3qp n3qn |
| trunks | vss vdd vbt vbc cmg2i n2ip n2in n1ip n1in n3ip n3in, and the Q nets (eleven a side) | vss vdd vbt vbc cmg3i n3ip n3in n2ip n2in, and the Q nets (nine a side) |
| cmg, cmo | cmg2i cmg2q, cmo2i cmo2q | cmg3i cmg3q, cmo3i cmo3q |
| node_c, lead_c | 38710, 59160 | 38800, 59160 |
| sense, zero | pole1's | pole1's |

A cell of three units fills its two rows as 1 + 2 and 2 + 1 units (Q I Q over I Q I),
so the I and Q centroids coincide in each row and over the pair. A pair's units may
also be given as two counts, I and Q; the cell with fewer then leaves its last places
in the rows to dummies. No section uses that; the planted fault pole2_from1_q_short
does (tests/faults/pole2_from1_q_short.patch: xgq1 of two units against xgi1's three,
in the schematic and the drawing alike, so that the section still extracts and the
reset bench catches it). Drawing pole2 and pole3, and that option, left pole1's GDS
unchanged (KLayout's XOR of build/gds/poleN.gds before and after each change, `strmxor`,
"No differences found").

| section | size with its guard ring | area | MOS units | resistor strips | MIM |
|---|---|---|---|---|---|
| pole1 | 184.7 x 653.6 um | 120 700 um2 | 722 | 576 | 12 |
| pole2 | 188.7 x 644.5 um | 121 600 um2 | 602 | 504 | 12 |
| pole3 | 184.7 x 644.6 um | 119 000 um2 | 722 | 576 | 12 |

pole2 is 4 um wider than pole1, for its two more trunks a side.

The split from the single script of the first drawing left the GDS unchanged:
KLayout's XOR, `strmxor build/layout_desc/pole1_before.gds build/layout_desc/pole1_step1.gds`
(the single script's GDS against that of layout/section.py with the first drawing's
strips, 3.67 and 50.2 um), reads "No differences found", and the planted fault
tests/faults/pole1_gmx_q_crossed.patch, applied to either, draws the same GDS too.

![pole1 layout](img/pole1_layout.png)

## Floorplan

The section measures 184.7 um by 653.6 um with its p+ guard ring (120 700 um2): 4.9 um
less high than with the first drawing's strips of 3.67 and 50.2 um (659.0 um), and
0.6 um less again since its node halves were sized for pole2's trunks (below). It is
built about a vertical axis: the capacitor groups sit on it, every gm row is centred
on it, and the Q amplifier mirrors the I amplifier across it. From top to bottom it holds:

| band | height | content |
|---|---|---|
| lead capacitors | 138 um | the four lead capacitors (67.08 um) in a 2 x 2 common-centroid group on the axis, with the two zero resistors (l = 9 um) beside it |
| node capacitors | 77 um | the four node-capacitor halves (35.35 um) in a 2 x 2 common-centroid group on the axis |
| gm rows | 333 um | six rows of gm units, two a cell pair: imaginary-resistor cells (16 + 16 units, rows 144 um long), cells from node 2 (6 + 6, 64 um), termination cells (6 + 6, 64 um) |
| CMFB | 85 um | the I amplifier left of the axis and the Q amplifier right of it, each over its two 2 MOhm sense resistors and beside its two 7 um bypass capacitors |

Each amplifier holds its n-channel devices in one row and its p-channel devices in
one n-well above it, all of w = 8 um: XPA2 with the four fingers of XPA on one
diffusion, XPB2 with XPB on the next (l = 0.5), then the two fingers of XPD (l = 1)
with XPC (l = 0.5), and beside them XRD, three strips of 3.02 um like a load
resistor's. A short gate beside a vdd stripe has its contact moved over the stripe
before it, since the met1 of both does not fit between the stripes.

Every gm unit is one column, 8 um wide, drawn by one function, so a changed unit is a
local edit. A row is 55.50 um from its vss rail to its vdd rail, and grows with the
load's w and the resistor's strip. A column holds, from top to bottom:

| part | devices | well |
|---|---|---|
| load resistors | XRL8 on the left, XRL7 on the right (res_high_po w=0.35), each three strips of 3.02 um at a pitch of 1.33 um, joined head to head in li | n-well band of the row, tied to vdd |
| loads | XM8 and XM7 (pfet w=16, l=1), one diffusion each, the sources sn and sp on the inner stripes, an n+ tap between them | n-well band |
| load cascodes | XM10 and XM9 (pfet w=8, l=0.5), one diffusion each, ln and lp on the outer stripes | n-well band, one polygon with the deep n-well's ring |
| input-driven cascodes | XM11 and XM12 (lvt w=10, l=0.35), each in its own p-well island with its own tap, body tied to its source | deep n-well band of the row; the islands are separated by n-well strips tied to vdd |
| pair and tails | XM1, XM2 (lvt w=1, l=4, gate across the column, joined in poly to the cascode's gate) and XM5, XM6 (w=2, l=2, sharing their drain) | substrate, tied to vss |

## Matching

Image rejection depends on how well each I cell matches its Q twin and the I node
capacitance matches the Q node capacitance. The gm units of a cell pair therefore
fill two rows, cross-coupled (I Q I Q ... in the upper row, Q I Q I ... in the
lower), with a dummy unit at each end of every row. A dummy is drawn like a unit and
has every terminal on its rail. For every cell (6 or 16 units) the I and Q centroids
of one row lie one unit pitch apart and the other row reverses that offset, so over
the pair of rows they coincide.

Each unit's two load resistors sit in its own column, so the resistors follow the
same cross-coupling as the units. The strips of a row form one array at an even
pitch, six to a column, and the dummy columns at the row ends hold six dummy strips
each, every strip shorted by the dummy's vdd plate.

The two halves of each node capacitor are anti-parallel, so the bottom-plate
parasitic of the MIM loads both sides of the node alike. The halves of the I and Q
capacitors sit on the diagonals of a 2 x 2 group, and the lead capacitors of the two
amplifiers likewise.

All units of a cell are wired in parallel, so each cell's inner nets (tail node,
pair drains, load drains, load sources) run as met2 buses along its rows, and the
buses of the two rows of a pair are strapped at the row ends (the I cell's on the
left, the Q cell's on the right).

## Routing and parasitics

Each row carries 26 met2 buses, one for each terminal of the unit that the cell
wires out. A unit taps its own cell's buses with a via, so the I and Q units differ
only in their via positions. The two sides of a node never run on neighbouring tracks:
coupling between them adds to the node capacitance in full, while coupling to a
common-mode line such as the CMFB gate line counts a quarter.

The buses end on met3 trunks that run the height of the section, 1 um apart: the I
nets on the left and the Q nets on the right, in this order from the axis:

| trunk | left | right |
|---|---|---|
| 80 um | vss | vss |
| 81 um | vdd | vdd |
| 82 um | vbt | vbt |
| 83 um | vbc | vbc |
| 84 um | cmg1i | cmg1q |
| 85 um | n1ip | n1qp |
| 86 um | n1in | n1qn |
| 87 um | n2ip | n2qp |
| 88 um | n2in | n2qn |

The ports are labelled on these trunks, cmo1i and cmo1q on the amplifiers' output
jumpers, and vcm and vbf on the amplifiers' shared tracks at the axis.

The MIM top plates are met4 stripes, 0.6 um wide and about 20 um apart, that carry
the via3 contacts. A solid met4 plate would be no better electrically, and Magic
counts met4 over the capm as wiring to the bottom plate besides the capacitor itself:
solid plates put 0.70 pF across each node pair in the extracted netlist, against
0.34 pF with stripes.

On the first drawing (load strips of 3.67 um, rows 0.65 um higher), the extraction
added 0.35 pF across each node pair, counting coupling to common-mode
nets a quarter, and the I and Q pairs differed by 3 fF. Counting the coupling to the
other node's two sides a quarter as well, as the wanted sideband sees it, the wiring
comes to 392 fF on node 1I and 395 fF on node 1Q, 11 to 12 fF more than the 31 um
rows drew (381 and 384 fF): the longer n1p and n1n trunks couple 12 fF more, and the
rest nets out. The node-capacitor halves were therefore 35.66 um, 6 fF less each
than 35.7 um, so that MIM and wiring on node 1 added up to what they did before,
within 1 fF; with pole2 drawn they are 35.35 um (the next section).

The extraction lowers the section's pole frequency against the schematic by 2.8 to
5.5 points of 2 MHz:

| corner | schematic | extracted |
|---|---|---|
| tt | -3.1 % | -6.9 % |
| ss | -24.9 % | -27.7 % |
| ff | +25.1 % | +19.6 % |

These are f0_err_pct of bench pole1, with the strips of 3.02 and 49.25 um in the
netlist and the drawing: the schematic column from
`signoff sim signoff/pole1.toml pole1 --corner tt,ss,ff --schematic --out build/layout_desc/sch`,
the extracted column from `signoff run signoff/pole1.toml`. The first drawing read
-6.8, -27.6 and +19.7 % on its own netlist (single resistors of l = 11 and 2008 um),
whose schematic read -3.1, -24.9 and +25.0 %, so the new strips move the pole by
about 0.1 point.

## Guard rings and wells

Each row has a p+ tap rail to vss along its tail side and an n+ tap rail to vdd
along its load side, and the rows are mirrored in pairs so that neighbours share a
rail. The whole section sits in a p+ guard ring to vss. The deep n-well band under
the input-driven cascodes is enclosed by its n-well ring, tied to vdd, so the
islands are reverse-biased against it at every corner. The load n-well of a row and
the deep n-well's ring are drawn as one n-well, because Magic's rules keep any other
n-well 4.5 um from a deep n-well (nwell.7), a rule that the KLayout deck does not
check. The load cascodes' diffusion starts above the deep n-well, because a p+ diffusion
may not cross its edge. Each p-well island has its own tap, within 15 um of every
n-diffusion in it. The rail lies too far from the cascodes for Magic's latch-up rule
(LU.3, 15 um), so every unit also taps the n-well between its two loads and ties
the tap to the rail in met1. The load resistors lie over the n-well, so their body
terminal is vdd.

## Resistors

Every resistor is res_high_po of w = 0.35 um, drawn as straight strips side by side
and joined head to head in li. Magic extracts each strip's length as its
poly-resistor marker, so no strip is bent. LVS does not compare the resistance, and
each strip carries a head resistance of about 963 Ohm besides its body, so a
resistor drawn as n strips reads n - 1 heads more than one strip of the same total
length. The strips are therefore set to what the sizing needs, and the netlists
(ip/gm.spice, ip/cmfb.spice) hold the same strips:

| resistor | sizing (one strip) | drawn | reads | strips of l / n would read |
|---|---|---|---|---|
| XRL7, XRL8, XRD | l = 11: 11.91 kOhm | 3 strips of 3.02 um (LOAD_STRIP) | 11.90 kOhm | 3 of 3.67 um: 13.84 kOhm |
| XRS1, XRS2 | l = 2008: 1.999 MOhm | 40 strips of 49.25 um (SENSE_STRIP) | 1.999 MOhm | 40 of 50.2 um: 2.036 MOhm |
| XRZ | l = 9: about 10 kOhm | 1 strip of 9 um (ZERO_STRIP) | 9.92 kOhm | |

The readings are at tt, 27 C, on the kit's model. All three strip lengths lie on the
5 nm grid. The sense strips stand at a pitch of 0.83 um, forty to a block beside the
amplifier with both ends at its foot; the CMFB band follows their length. Each load
resistor's three strips stand at a pitch of 1.33 um, so its two ends lie on opposite
sides of the band: the lower end joins the load's source, the upper end the vdd rail.
The row follows the strip's length, so the 3.02 um strips make each row 0.65 um lower
than strips of 3.67 um.

## Wiring of the drawn sections on the nodes

Counted as for node 1 (the extracted coupling between the two sides of a node in full,
everything else on either side a quarter), from the light netlists of `make layout`
with the node halves at the schematic's 40.32 um:

| node pair | own section | across the pair | of it, p to n |
|---|---|---|---|
| n2ip/n2in | pole2 | 361 fF | 125 fF |
| n2qp/n2qn | pole2 | 363 fF | 121 fF |
| n3ip/n3in | pole3 | 404 fF | 130 fF |
| n3qp/n3qn | pole3 | 407 fF | 126 fF |

Simulated, with the section alone at 2 MHz and code 6, tt, every other node held at
v(vcm), node 2 reads 10.774 pF extracted against 10.441 pF on the schematic (+0.333 pF,
I and Q alike), node 3 10.894 pF against 10.497 pF (+0.397 pF). A section also carries
its neighbours' node trunks the full height, and these load those nodes in the filter:
pole2 puts 95 fF on node 1 and 89 fF on node 3, pole1 and pole3 95 fF each on node 2
(the same count). Adjacent trunks of different nodes couple about 48 to 50 fF each (n1in
to n2ip in pole1, n2in to n1ip and n1in to n3ip in pole2, n2in to n3ip in pole3).

So that the node capacitance with the drawn wiring stays the schematic's, the node halves
are sized again, as node 1's were: node 1 to 35.35 um (the 0.09 pF of pole2's trunks, as
simulated, taken off), node 2 to 38.71 um (0.51 pF: its own 0.33 pF and the 0.18 pF of
the trunks in pole1 and pole3), node 3 to 38.80 um (0.48 pF). The lead capacitors are
unchanged. With all three sections extracted the filter's centre before trim at tt reads
-6.28 % at the reset code 6, against -6.34 % with pole1 alone drawn (`signoff sim
signoff/cbpf.toml ac --corner tt --samples 0`, run int/ac_tt, and the clean-clone
CI run of eda4a90), so the reset code still sits where it did between the crossings.

Each section alone, before trim (f0_err_pct of its bench, `signoff run signoff/poleN.toml`
after the resizing):

| corner | pole1 | pole2 | pole3 |
|---|---|---|---|
| tt | -6.21 % | -5.05 % | -5.05 % |
| ss | -27.16 % | -26.43 % | -26.37 % |
| ff | +20.48 % | +22.15 % | +22.12 % |

(pole1's from `signoff run signoff/pole1.toml --only spec`.) The benches search no code,
so these are the reset code's centres; the fine sweep's step is 0.025 % of 2 MHz.

## Light netlist

The filter's benches simulate each drawn section from its own netlist,
build/light/poleN.spice, which signoff takes through the cell's `extracted` key
(signoff/poleN.toml and signoff/filter.parts.toml); signoff checks on every run that it matches the schematic
and holds at least half of Magic's capacitance. `make layout` (and the file rule that
`make demo` and `make whatif` use) writes it after drawing: `signoff extract` on a copy
of signoff/pole1.toml without the `extracted` key gives Magic's netlist in
build/light/magic/pole1.spice (with the key, `signoff extract` hands back the light
netlist itself), and tools/lightnet.py turns that into the light one. A layout that
does not match its schematic is still drawn, for signoff's lvs to judge, and gets no
light netlist; a filter bench then fails on the missing file.

Magic keeps every drawn MOS unit apart, and ngspice pays for each kit MOS instance in
subcircuit expansion (`rusage all` on the ac bench's deck at tt with Magic's netlist:
7.9 s of expansion and 3.2 s of parsing against 4.8 s of analysis; a test deck of 500
kit MOS instances took 3.8 s to expand, one of 500 resistor strips 0.1 s). The writer
changes only that:

- MOS units of one device (same model, w, l, gate and body, and the same pair of drain
  and source nets in either order) become one instance with m and mult equal to their
  count, as the schematic has them, so the mismatch draw is the schematic's. ad, as,
  pd and ps are per-unit values oriented to the merged instance's drain and source, so
  each net's total junction area and perimeter is Magic's.
- Shorted dummies (every terminal on one net) are dropped, and so is a resistor with
  every terminal on one net: they carry nothing.
- Resistor strips stay as drawn, each its own instance, and so do the MIM capacitors.
- Every wiring capacitor stays; parallel ones on one node pair would be summed.
- The subckt line, port order and net names are Magic's. A line, device or parameter
  that it does not know stops it with an error (tests/test_lightnet.py).

| | Magic's netlist | light netlist |
|---|---|---|
| MOS | 722 units (120 shorted dummies) | 80 instances carrying the 602 working units |
| res_high_po_0p35 | 576 strips (72 shorted) | 504 strips |
| MIM capacitors | 12 | 12 |
| wiring capacitors | 2654 on 2654 node pairs | 2654, each pair's value unchanged |
| circuit equations, the code-7 search deck of the ac bench at tt with pole1 alone drawn (build/speed/cbpf_pole1.toml; Magic's netlist put in for the light one) | 7247 | 3965 (schematic 3495) |

**Speed.** The target is the ac bench at tt (`signoff sim signoff/cbpf.toml ac --corner tt
--samples 0`) with pole1 drawn in at most 1.5 times its time with --schematic, and it is
missed. `make speed` (tools/speed.py) runs the bench with and without --schematic, one after
the other, three times, on the filter with pole1 alone drawn (a copy of the configuration
in build/speed/) and on the filter as it stands; its run of this tree, on 8 cores with
nothing else running:

| configuration | drawn (s) | schematic (s) | ratio of medians |
|---|---|---|---|
| pole1 alone drawn | 23.9 24.7 24.1 | 10.0 11.2 10.4 | 2.32 |
| every section drawn | 54.0 53.5 57.1 | 10.5 9.8 14.4 | 5.16 |

Two parts make the difference. Every `signoff sim` extracts and matches each drawn cell
before its decks (`signoff run` does it once for all its benches), and Magic takes 9.3 s of
that for pole1: Magic's GDS input reads each cut of a single column, which every
source/drain stripe and tap has, as a contact of its own, and pole1 has 94,000 of them
(doc/notes.md). The decks after it take about 1.3 times the schematic's: the drawing's
resistor strips are one instance a strip with their joints, where the schematic merges
the units' strips with m (the internal node of each strip's model and the joints: 3965
circuit equations against 3495 in one ac search deck at tt), and the wiring capacitors
(fill-in 5514 non-zeros against 3676; without them a test deck of an earlier pole1 ran
0.9 s faster). Saving only the outputs (`.save`) changed nothing (7.2 s against 7.3 s
a deck). Magic's own netlist took 54 s for the same bench before the light netlist (5
times), and a deck of it 13 s against 3.9 s light.

Three attempts are recorded in doc/notes.md: the light netlist (2.0 times, 29.8 s
against 14.9 s, by hand); one operating point a deck, kept (the table above; every ac and
model figure at tt unchanged); and cuts at three times the minimum pitch, tried in a
scratch copy and not kept (1.68 times, Magic 3.4 s). Meeting 1.5 times would need Magic
near its time on a layout with no cuts at all. The miss is listed in signoff/pending.

**Fidelity.** The ac, im3, stab and noise benches at --samples 0 at tt, ss and ff on the
light netlist, against the same on Magic's (a copy of the configuration whose pole1 cell
has no `extracted` key), on the layout with 3.02 um load strips and the schematic of that
moment (output buffer without its level shift): runs fid_light and fid_magic, `signoff
sim ... ac im3 stab noise --corner tt,ss,ff --samples 0 -j 2`, 9.0 and 31.6 minutes. All
189 figures that the four benches print agree in every printed digit, at every corner and
temperature point. Merging is exact: m units in one instance are the same equations as m
units apart, and junction areas add. ss is -40 C and 1.7 V, ff 85 C and 1.9 V; the noise
bench runs at 85 C.

| figure | bound | tt, light / Magic's | ss, light / Magic's | ff, light / Magic's |
|---|---|---|---|---|
| ac f0_pre_pct (%) | 0.1 points | -6.357 / -6.357 | -27.425 / -27.425 | 20.726 / 20.726 |
| ac irr_db (dB) | 0.1 dB | 43.517 / 43.517 | 43.665 / 43.665 | 43.934 / 43.934 |
| ac ripple_db (dB) | 0.1 dB | 0.6012 / 0.6012 | 0.5385 / 0.5385 | 0.6015 / 0.6015 |
| im3 im3_dbc (dBc) | 0.5 dB | -26.258 / -26.258 | -21.611 / -21.611 | -26.598 / -26.598 |
| stab cmfb_pm_deg (deg) | 1 deg | 65.46 / 65.46 | 62.96 / 62.96 | 66.71 / 66.71 |
| stab fvf_pm_deg (deg) | 1 deg | 67.48 / 67.48 | 67.5 / 67.5 | 67.09 / 67.09 |
| noise vn_in_uvrms at 85 C (uVrms) | 1 % | 112.71 / 112.71 | 111.87 / 111.87 | 116.94 / 116.94 |

The same comparison on the layout with 3.67 um load strips, before the strips were
shortened, gave the same result: all 69 figures then printed were identical.
