# pole1 layout

The first pole section (ip/pole1.spice) is drawn by layout/pole1.py, a short gdstk
script, and `make layout` writes build/gds/pole1.gds and doc/img/pole1_layout.png.
The drawing follows the netlist exactly: 62 gm units (the I and Q copies of the
source-termination cell, 6 units each, of the cell from node 2, 9 units each, and of
the imaginary-resistor cell, 16 units each), the two node capacitors of two halves
each, and the two common-mode feedback amplifiers with their sense resistors, lead
capacitors, bypass capacitors and zero resistors. Every device is drawn at the
netlist's w and l, and the units that the netlist multiplies with m are wired in
parallel, so LVS merges them into one device each.

![pole1 layout](img/pole1_layout.png)

## Floorplan

The section measures 184.7 um by 511.0 um inside its p+ guard ring. It is built about
a vertical axis: the capacitor groups sit on it, every gm row is centred on it, and
the Q amplifier mirrors the I amplifier across it. From top to bottom it holds:

| band | height | content |
|---|---|---|
| lead capacitors | 138 um | the four lead capacitors (67.08 um) in a 2 x 2 common-centroid group on the axis, with the two zero resistors (l = 9 um) beside it |
| node capacitors | 78 um | the four node-capacitor halves (35.7 um) in a 2 x 2 common-centroid group on the axis |
| gm rows | 186 um | six rows of gm units, two a cell pair: imaginary-resistor cells (16 + 16 units, rows 144 um long), cells from node 2 (9 + 9, 88 um), termination cells (6 + 6, 64 um) |
| CMFB | 86 um | the I amplifier left of the axis and the Q amplifier right of it, each over its two 2 MOhm sense resistors and beside its two 7 um bypass capacitors |

Every gm unit is one column, 8 um wide, drawn by one function, so a changed unit is a
local edit. A row is 31 um from its vss rail to its vdd rail. A column holds, from
top to bottom:

| part | devices | well |
|---|---|---|
| loads and load cascodes | XM10, XM8, XM7, XM9 (pfet w=8, l=0.5, 2, 2, 0.5) on one diffusion, vdd in the middle | n-well band of the row, tied to vdd, one polygon with the deep n-well's ring |
| input-driven cascodes | XM11 and XM12 (lvt w=10, l=0.35), each in its own p-well island with its own tap, body tied to its source | deep n-well band of the row; the islands are separated by n-well strips tied to vdd |
| pair and tails | XM1, XM2 (lvt w=1, l=4, gate across the column, joined in poly to the cascode's gate) and XM5, XM6 (w=2, l=2, sharing their drain) | substrate, tied to vss |

## Matching

Image rejection depends on how well each I cell matches its Q twin and the I node
capacitance matches the Q node capacitance. The gm units of a cell pair therefore
fill two rows, cross-coupled (I Q I Q ... in the upper row, Q I Q I ... in the
lower), with a dummy unit at each end of every row. A dummy is drawn like a unit and
has every terminal on its rail. For the 6- and 16-unit cells the I and Q centroids of
one row lie one unit pitch apart and the other row reverses that offset, so over the
pair of rows they coincide. For the 9-unit cells they coincide within each row, and
across the rows they differ by a ninth of the row pitch, since the upper row holds
five I units and four Q units.

The two halves of each node capacitor are anti-parallel, so the bottom-plate
parasitic of the MIM loads both sides of the node alike. The halves of the I and Q
capacitors sit on the diagonals of a 2 x 2 group, and the lead capacitors of the two
amplifiers likewise.

All units of a cell are wired in parallel, so each cell's inner nets (tail node,
pair drains, load drains) run as met2 buses along its rows, and the buses of the two
rows of a pair are strapped at the row ends (the I cell's on the left, the Q cell's
on the right).

## Routing and parasitics

Each row carries 22 met2 buses, one for each terminal of the unit that the cell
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

The extraction adds 0.34 pF across each node pair, counting coupling to common-mode
nets a quarter, and the I and Q pairs differ by 4 fF. It lowers the section's pole
frequency against the schematic by 2.4 to 4.8 points of 2 MHz:

| corner | schematic | extracted |
|---|---|---|
| tt | -2.0 % | -5.3 % |
| ss | -21.5 % | -23.9 % |
| ff | +22.8 % | +18.1 % |

These are f0_err_pct of bench pole1 (`signoff sim signoff/pole1.toml pole1 --corner C`,
with `--schematic` for the first column).

## Guard rings and wells

Each row has a p+ tap rail to vss along its tail side and an n+ tap rail to vdd
along its load side, and the rows are mirrored in pairs so that neighbours share a
rail. The whole section sits in a p+ guard ring to vss. The deep n-well band under
the input-driven cascodes is enclosed by its n-well ring, tied to vdd, so the
islands are reverse-biased against it at every corner. The load n-well of a row and
the deep n-well's ring are drawn as one n-well, because Magic's rules keep any other
n-well 4.5 um from a deep n-well (nwell.7), a rule that the KLayout deck does not
check. The load diffusion starts above the deep n-well, because a p+ diffusion may
not cross its edge. Each p-well island has its own tap, within 15 um of every
n-diffusion in it.

## Resistors

The 2 MOhm sense resistors are res_high_po of w = 0.35 um, each drawn as 40 straight
segments of 50.2 um side by side at a pitch of 0.83 um, joined head to head in li.
Magic extracts each segment's length as its poly-resistor marker, so no segment is
bent and LVS merges the 40 in series to l = 2008 um exactly. The zero resistors are
single segments of 9 um.
