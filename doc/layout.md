# pole1 layout

The first pole section (ip/pole1.spice) is drawn by layout/pole1.py, a short gdstk
script, and `make layout` writes build/gds/pole1.gds and doc/img/pole1_layout.png.
The drawing follows the netlist exactly: 62 gm units (the I and Q copies of the
source-termination cell, 6 units each, of the cell from node 2, 9 units each, and of
the imaginary-resistor cell, 16 units each), the two node capacitors of two halves
each, and the two common-mode feedback amplifiers with their sense resistors, lead
capacitors and bypass capacitors.

## Floorplan

The section is mirror-symmetric about a vertical axis. From top to bottom it holds:

| band | content |
|---|---|
| capacitors | the four node-capacitor halves (37.09 um) and the four lead capacitors (67.08 um), each set in a 2 x 2 common-centroid group on the axis |
| gm rows | six rows of gm units, two a cell pair: imaginary-resistor cells (16 + 16 units), cells from node 2 (9 + 9), termination cells (6 + 6) |
| CMFB | the I amplifier left of the axis and the Q amplifier right of it, mirrored, each with its two 2 MOhm sense resistors as serpentines |

Every gm unit is one column drawn by one function, so a changed unit is a local
edit. A column holds, from top to bottom:

| part | devices | well |
|---|---|---|
| loads and load cascodes | XM7, XM9 and XM8, XM10 (pfet w=8, l=2 and l=0.5) | n-well band of the row, tied to vdd |
| input-driven cascodes | XM11 and XM12 (lvt w=10, l=0.35), each in its own p-well island, body tied to its source | deep n-well band of the row; the islands are separated by n-well strips tied to vdd |
| pair and tails | XM1, XM2 (lvt w=1, l=4) and XM5, XM6 (w=2, l=2) | substrate, tied to vss |

## Matching

Image rejection depends on how well each I cell matches its Q twin and the I node
capacitance matches the Q node capacitance. The gm units of a cell pair therefore
fill two rows, cross-coupled (I Q I Q ... in the upper row, Q I Q I ... in the
lower), with a dummy unit at each end of every row. The centroids of the I and Q
units coincide along the row. Across the two rows they coincide for the 6- and
16-unit cells, and differ by a ninth of the row pitch for the 9-unit cells, whose
upper row holds five I units and four Q units.

The two halves of each node capacitor are anti-parallel, so the bottom-plate
parasitic of the MIM loads both sides of the node alike. The halves of the I and Q
capacitors sit on the diagonals of a 2 x 2 group, and the lead capacitors of the two
amplifiers likewise.

All units of a cell are wired in parallel, so each cell's inner nets (tail node,
pair drains, load drains) run as buses along its rows and the units merge into the
netlist's m-multiplied devices.

## Guard rings and wells

Each row's n-well band carries an n+ tap ring to vdd, its substrate band a p+ ring
to vss, and the whole section a p+ guard ring to vss. The deep n-well band under the
input-driven cascodes is enclosed by its n-well ring, tied to vdd, so the islands
are reverse-biased against it at every corner.
