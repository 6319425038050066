# pole1 layout

The first pole section (ip/pole1.spice) is drawn by layout/pole1.py, a short gdstk
script, and `make layout` writes build/gds/pole1.gds and doc/img/pole1_layout.png.
The drawing follows the netlist exactly: 56 gm units (the I and Q copies of the
source-termination cell, 6 units each, of the cell from node 2, 6 units each, and of
the imaginary-resistor cell, 16 units each), the two node capacitors of two halves
each, and the two common-mode feedback amplifiers with their sense resistors, lead
capacitors, bypass capacitors and zero resistors. Every device is drawn at the
netlist's w and l, and the units that the netlist multiplies with m are wired in
parallel, so LVS merges them into one device each.

The load's w and l, the length of its degeneration resistor and the unit counts of
the three cells are set once, at the top of the script, in nm:

| value | drawn now | netlist |
|---|---|---|
| LOAD_W, LOAD_L | 16000, 1000 | w and l of XM7 and XM8 in ip/gm.spice |
| LOAD_R | 11000 | l of XRL7 and XRL8 (w = 0.35) |
| UNITS_TERM, UNITS_NODE2, UNITS_IMAG | 6, 6, 16 | units of XGI1 and XGQ1, XGI2 and XGQ2, XGIX and XGQX in ip/pole1.spice |

The drawing takes a load of w from 8 um up and l up to 2.19 um; the script stops
with a message outside that range. When you change a value, change the netlist to
match and run the sign-off of signoff/pole1.toml again. The source resistor of each
CMFB amplifier's output replica (XRD) takes its segments from LOAD_R, but the replica
itself (XPD, two fingers of w = 8, l = 1) is drawn apart from LOAD_W and LOAD_L.

![pole1 layout](img/pole1_layout.png)

## Floorplan

The section measures 184.7 um by 659.0 um inside its p+ guard ring. It is built about
a vertical axis: the capacitor groups sit on it, every gm row is centred on it, and
the Q amplifier mirrors the I amplifier across it. From top to bottom it holds:

| band | height | content |
|---|---|---|
| lead capacitors | 138 um | the four lead capacitors (67.08 um) in a 2 x 2 common-centroid group on the axis, with the two zero resistors (l = 9 um) beside it |
| node capacitors | 78 um | the four node-capacitor halves (35.66 um) in a 2 x 2 common-centroid group on the axis |
| gm rows | 337 um | six rows of gm units, two a cell pair: imaginary-resistor cells (16 + 16 units, rows 144 um long), cells from node 2 (6 + 6, 64 um), termination cells (6 + 6, 64 um) |
| CMFB | 86 um | the I amplifier left of the axis and the Q amplifier right of it, each over its two 2 MOhm sense resistors and beside its two 7 um bypass capacitors |

Each amplifier holds its n-channel devices in one row and its p-channel devices in
one n-well above it, all of w = 8 um: XPA2 with the four fingers of XPA on one
diffusion, XPB2 with XPB on the next (l = 0.5), then the two fingers of XPD (l = 1)
with XPC (l = 0.5), and beside them XRD, three strips of a third of 11 um like a load
resistor's. A short gate beside a vdd stripe has its contact moved over the stripe
before it, since the met1 of both does not fit between the stripes.

Every gm unit is one column, 8 um wide, drawn by one function, so a changed unit is a
local edit. A row is 56.15 um from its vss rail to its vdd rail, and grows with the
load's w and the resistor's length. A column holds, from top to bottom:

| part | devices | well |
|---|---|---|
| load resistors | XRL8 on the left, XRL7 on the right (res_high_po w=0.35, l=11), each three strips of 3.67 um at a pitch of 1.33 um, joined head to head in li | n-well band of the row, tied to vdd |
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

The extraction adds 0.35 pF across each node pair, counting coupling to common-mode
nets a quarter, and the I and Q pairs differ by 3 fF. Counting the coupling to the
other node's two sides a quarter as well, as the wanted sideband sees it, the wiring
comes to 392 fF on node 1I and 395 fF on node 1Q, 11 to 12 fF more than the 31 um
rows drew (381 and 384 fF): the longer n1p and n1n trunks couple 12 fF more, and the
rest nets out. The node-capacitor halves are therefore 35.66 um, 6 fF less each
than 35.7 um, so that MIM and wiring on node 1 add up to what they did before,
within 1 fF.

The extraction lowers the section's pole frequency against the schematic by 2.9 to
5.5 points of 2 MHz:

| corner | schematic | extracted |
|---|---|---|
| tt | +2.2 % | -1.8 % |
| ss | -18.2 % | -21.1 % |
| ff | +28.0 % | +22.6 % |

These are f0_err_pct of bench pole1 (`signoff sim signoff/pole1.toml pole1 --corner C`,
with `--schematic` for the first column, and the extracted column from
`signoff run signoff/pole1.toml`). At tt the schematic with halves of 37.09 um, the
size that the wiring of the first drawing stood for, reads -1.8 % as well.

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

The 2 MOhm sense resistors are res_high_po of w = 0.35 um, each drawn as 40 straight
segments of 50.2 um side by side at a pitch of 0.83 um, joined head to head in li.
Magic extracts each segment's length as its poly-resistor marker, so no segment is
bent and LVS merges the 40 in series to l = 2008 um exactly. The zero resistors are
single segments of 9 um.

Each load resistor is three straight segments of a third of its length, rounded to
10 nm, so its two ends lie on opposite sides of the band: the lower end joins the
load's source, the upper end the vdd rail.
