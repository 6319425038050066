# Corners and crossings

The sign-off run of signoff/cbpf.toml puts every bench through tt, ss and ff. The runs
on this page were made once, outside CI, for the cases that the design review left
open and for the crossings of the specification's ranges that those three corners do
not reach. Each run was made twice where the first section matters: first with every
block from its schematic, then with pole1 extracted from its layout (build/gds/pole1.gds,
capacitance only) once signoff/cbpf.toml took the layout. The other blocks are always
schematics. A run is named by its command, and `sim BENCH at C` stands for
`signoff sim signoff/cbpf.toml BENCH --corner C`.

## Holding a trim code

Every performance bench searches the trim code at 27 C and 1.8 V before it measures.
To measure at a code of your choice instead, give the code as a run parameter:

    signoff sim signoff/cbpf.toml ac --corner tt --at code=0

The bench then reports that the code was held and that no search ran, and it prints
every figure with the prefix held_ (held_ripple_db, held_im3_dbc). No row of the
sign-off reads a held_ figure, so a configuration that set code by mistake would leave
the rows of that bench unmeasured, and CI would fail, instead of judging a figure
taken without the search. Without code the search runs and prints as before.

## Crossings

`make crossings` writes build/crossings.toml, which includes signoff/cbpf.toml and adds
the four crossing corners below, checks it with `signoff validate`, and runs the
shortest bench of each block at each crossing: startup (bias), stab (CMFB loops and
output buffers), tmode (crossbar) and ac (gm cells and pole sections). The rows are
those of the sign-off, judged by signoff at the crossing, and the image rejection row
keeps its 10 mismatch samples. Set CROSSINGS_OUT to keep the run folders elsewhere
than build/crossings.

| crossing | process | temp C | vdd V | R and C |
|---|---|---:|---:|---|
| ss_cold | ss | -40 | 1.7 | high (the sign-off ss corner) |
| ss_cold_rc_low | ss | -40 | 1.7 | low |
| ff_hot_1v7 | ff | 85 | 1.7 | low |
| ff_hot_1v7_rc_high | ff | 85 | 1.7 | high |

With the reference resistor widened to w=1.41, the ref_gate_p mirror units at w=6 l=3 and
the reset code at 6 (the built design; the four crossings of `make crossings` run side by
side with two jobs each, 24 minutes on 8 cores, pole1 extracted):

| figure (row limit) | ss_cold | ss_cold_rc_low | ff_hot_1v7 | ff_hot_1v7_rc_high |
|---|---:|---:|---:|---:|
| start-up, worst, us (<= 20) | 12.58 | 11.46 | 3.13 | 4.21 |
| CMFB phase margin, deg (>= 55) | 62.1 | 61.1 | 65.7 | 67.6 |
| output buffer phase margin, deg (>= 55) | 67.5 | 64.9 | 67.1 | 69.0 |
| test mode, tone off over on, dB (>= 30) | 43.9 | 44.4 | 44.4 | 44.5 |
| f0 error before trim, % (+-30) | -27.44 | +23.88 | +19.76 | -28.39 |
| searched code | 14 | 0 | 0 | 14 |
| f0 error after trim at 27 C, 1.8 V, % (+-2.5) | -0.80 | -0.02 | -1.52 | -1.45 |
| f0 error with the code held, worst, % (+-7) | -4.46 | -2.58 | -3.87 | -5.01 |
| image rejection, worst of 10 samples, dB (>= 30) | 40.7 | 40.9 | 41.9 | 42.0 |
| gain variation 1.5 to 2.5 MHz, dB (<= 1, binding at tt) | 0.53 | 0.58 | 0.76 | **1.36** |
| ripple over 0.75 to 1.25 f0, dB | 0.55 | 0.61 | 0.58 | 0.52 |

Both crossings of passives against transistors now hold the centre-frequency rows: the
slow one reads +23.9 % before trim (+34.2 % before the change), the fast one -28.4 %
(-26.6 %), and the fast one trims to code 14 instead of the end of the range. The
crossings with their mismatch samples are rows of their own in signoff/crossings.toml, run
by CI (doc/datasheet.md). Start-up is slower at the slow corners, because the larger
mirror units load ref_gate_p (design review V1). The gain variation at the fast crossing
with high R and C follows its held f0 (-5.0 % at 85 C, 1.7 V); the row binds at tt only,
and the shape about its own centre is intact (0.52 dB).

Before the change, with the quieter unit, every node at 11/12 and pole1 drawn again and
extracted (`make crossings`, 30 minutes with JOBS=6 on 8 cores):

| figure (row limit) | ss_cold | ss_cold_rc_low | ff_hot_1v7 | ff_hot_1v7_rc_high |
|---|---:|---:|---:|---:|
| start-up, worst, us (<= 20) | 5.18 | 4.03 | 2.21 | 2.98 |
| CMFB phase margin, deg (>= 55) | 62.2 | 61.1 | 64.4 | 66.1 |
| output buffer phase margin, deg (>= 55) | 67.5 | 64.9 | 66.7 | 68.8 |
| test mode, tone off over on, dB (>= 30) | 43.9 | 44.4 | 44.1 | 44.6 |
| f0 error before trim, % (+-30) | -20.96 | **+34.16** | +22.42 | -26.64 |
| searched code | 14 | 0 | 2 | 15 |
| f0 error after trim at 27 C, 1.8 V, % (+-2.5) | -0.15 | +0.43 | +1.02 | -2.30 |
| f0 error with the code held, worst, % (+-7) | -3.96 | -2.18 | -1.29 | -5.99 |
| image rejection, worst of 10 samples, dB (>= 30) | 40.7 | 40.9 | 41.9 | 42.0 |
| gain variation 1.5 to 2.5 MHz, dB (<= 1, binding at tt) | 0.56 | 0.53 | 0.54 | **1.71** |
| ripple over 0.75 to 1.25 f0, dB | 0.55 | 0.61 | 0.58 | 0.53 |

Against the design before, every loop gains 2 to 4 degrees, the fast crossing with high R
and C trims inside the row's 2.5 % without mismatch (-2.30 % against -2.75 %), and the slow
crossing with low R and C sits 1.5 % further out before trim (+34.16 % against +32.61 %),
since the unit counts of nodes 1 and 3 fell and the section's wiring grew (design review
S1). The rows of the after-trim centre carry no mismatch samples here, so the spread of
design review L1 was not run again. Both cases stay listed in signoff/pending.

Before the quieter unit, with pole1 extracted (`make crossings`, the configuration holding
the layout):

| figure (row limit) | ss_cold | ss_cold_rc_low | ff_hot_1v7 | ff_hot_1v7_rc_high |
|---|---:|---:|---:|---:|
| start-up, worst, us (<= 20) | 5.18 | 4.03 | 2.21 | 2.98 |
| CMFB phase margin, deg (>= 55) | 58.8 | 56.8 | 60.5 | 63.2 |
| output buffer phase margin, deg (>= 55) | 67.5 | 65.0 | 66.8 | 68.8 |
| test mode, tone off over on, dB (>= 30) | 44.1 | 44.5 | 44.2 | 44.8 |
| f0 error before trim, % (+-30) | -21.80 | **+32.61** | +20.94 | -27.46 |
| searched code | 14 | 0 | 2 | 15 |
| f0 error after trim at 27 C, 1.8 V, % (+-2.5) | -1.23 | -0.77 | -0.22 | **-3.38** |
| f0 error with the code held, worst, % (+-7) | -5.03 | -3.34 | -2.48 | **-7.02** |
| image rejection, worst of 10 samples, dB (>= 30) | 40.6 | 39.7 | 41.4 | 42.1 |
| gain variation 1.5 to 2.5 MHz, dB (<= 1, binding at tt) | 0.53 | 0.75 | 0.57 | **2.14** |
| ripple over 0.75 to 1.25 f0, dB | 0.58 | 0.62 | 0.59 | 0.56 |

With every block from its schematic (`make crossings` before the layout was taken):

| figure (row limit) | ss_cold | ss_cold_rc_low | ff_hot_1v7 | ff_hot_1v7_rc_high |
|---|---:|---:|---:|---:|
| start-up, worst, us (<= 20) | 5.18 | 4.03 | 2.21 | 2.98 |
| CMFB phase margin, deg (>= 55) | 61.3 | 58.8 | 62.3 | 65.6 |
| output buffer phase margin, deg (>= 55) | 67.5 | 65.0 | 66.8 | 68.8 |
| test mode, tone off over on, dB (>= 30) | 44.0 | 44.4 | 44.1 | 44.7 |
| f0 error before trim, % (+-30) | -20.97 | **+34.41** | +22.60 | -26.68 |
| searched code | 14 | 0 | 2 | 15 |
| f0 error after trim at 27 C, 1.8 V, % (+-2.5) | -0.15 | +0.58 | +1.13 | -2.33 |
| f0 error with the code held, worst, % (+-7) | -3.99 | -2.02 | -1.17 | -6.01 |
| image rejection, worst of 10 samples, dB (>= 30) | 39.5 | 40.1 | 42.1 | 41.6 |
| gain variation 1.5 to 2.5 MHz, dB (<= 1, binding at tt) | 0.57 | 0.51 | 0.53 | **1.71** |
| ripple over 0.75 to 1.25 f0, dB | 0.56 | 0.59 | 0.57 | 0.54 |

Every block works at every crossing: the bias starts, every loop keeps more than 55
degrees and the crossbar reads the image. The centre frequency does not hold its rows
at the two crossings of passives against transistors. The extracted first section adds
capacitance, which lowers f0 by about 1.2 % (tt before trim: -2.40 % against -1.22 %),
so it moves the fast crossing out of the trim range and the slow one closer to the
limit. The least CMFB margin, 56.8 degrees at ss_cold_rc_low with pole1 extracted, is
close to its row.

**Centre frequency before trim, slow devices with low R and C.** At ss_cold_rc_low the
reset code puts f0 32.6 % high (34.4 % on the schematic), against the specification's
30 %, and the same case at 1.9 V reads +34.3 % (+36.1 %), from the held-code run of that
crossing at -40 C, 1.9 V. The spread comes mostly from the passives. The gm of every
cell follows 1/R of the poly reference, so f0 follows 1/(RC), and the low corners of
res_high_po (-14.8 %) and MIM (-11 %) raise it by 1.32 times. The process adds the
rest, because the pairs' Gm tracks 1/R only to within a few percent across process. On
the schematic at 27 C and 1.8 V the ss devices read 6.4 % above the ff devices with low
R and C (+34.49 % against +26.36 %) and 6.8 % above them with high R and C (-19.95 %
against -25.03 %). From ff_hot_1v7_rc_high to ss_cold_rc_low the ratio of f0 before
trim is 1.83, and the row's window of +-30 % allows 1.86, so the reset code would have
to sit in a window about 1.5 % wide. Runs on the schematic with code 7 held
(`signoff sim build/crossings.toml ac --corner tt,ss,ff,ss_cold_rc_low,ff_hot_1v7_rc_high
--samples 0 --at code=7`) read -4.74 % at tt, -24.08 % at ss, +19.64 % at ff, +29.35 % at
ss_cold_rc_low and -29.20 % at ff_hot_1v7_rc_high, under 1 % from the limit at either
end and still out at -40 C, 1.9 V (+31.1 %). A lasting mend must narrow the process
part, for example by running the bias core's device at the pairs' own length and
current density. That choice must then be checked again for the held-code drift over
temperature for which the core was sized.

**Trim range, fast devices with high R and C.** With pole1 extracted,
ff_hot_1v7_rc_high ends the search at code 15 with f0 3.38 % low at 27 C, outside the
specification's 2.5 %, and with that code held f0 is 7.02 % low at 85 C and 1.7 V. On the
schematic the same case reached -2.33 %, 0.17 % inside the row. The span of the trim
(Gm ratio 1.746 from code 0 to 15, `make gmcode`) is wide enough for the f0 spread at
27 C between this crossing and ss_cold_rc_low (before trim +32.7 % against -25.8 % with
pole1 extracted, so a span of 1.70 with +-2.5 % at either end), but the range sits low
for it: code 0 leaves 3.3 % to spare at ss_cold_rc_low (-0.77 %) while code 15 is 0.9 %
short here. The mend proposed is to raise every DAC output by about 1.3 % of Gm (2.6 % of
current) and to reset to code 7. Scaled from these runs and the Gm step from code 7 to
code 8 (`make gmcode`), that places all four crossings at 1.7 V inside this row and the
row before trim, with 0.4 to 0.9 % to spare. It was not tried, and it leaves the slow
case at 1.9 V above 30 % before trim.

**Gain variation, fast devices with high R and C.** The gain varies 2.14 dB over 1.5 to
2.5 MHz at ff_hot_1v7_rc_high with pole1 extracted (1.71 dB on the schematic). The row
binds at typical only and was judged here because `--corner` replaces a row's own
corners. The miss follows the trim range: at 85 C and 1.7 V f0 sits 7 % low and the
fixed band reaches the upper skirt. The shape itself is intact, with 0.56 dB of ripple
over 0.75 to 1.25 times its own f0.

After these runs the node-1 capacitor halves of pole1 were reduced from 37.09 to 35.7 um
a side, so that the drawn section's wiring makes up the 10 pF (doc/notes.md). That
raised f0 with pole1 extracted by about 0.6 % (tt before trim: -1.77 % against -2.40 %,
`sim ac at tt --samples 0`). The fast crossing with high R and C then reads -2.75 % after
trim at 27 C, still outside the row, and -6.42 % with the code held at 85 C and 1.7 V,
inside it (`signoff sim build/crossings.toml ac --corner ff_hot_1v7_rc_high --samples 0`).
The other crossing figures above were not run again.

These two cases were the reason for the change of the bias above. The process part of
the spread was the reference resistor's width, which the kit moves with the transistor
corner's poly CD (doc/notes.md), not the core's density.

## Load currents under mismatch (R1)

`make mismatch` solves the operating point of the whole filter on the kit's mismatch
models with seeds 1 to 10 and writes doc/optable_mismatch.md (sizing/optable.py
--samples 10 --code searched). Each sample, and the run without mismatch, holds its own
searched code: the aid runs the project's trim search (tools/filterbench.py) at 27 C and
1.8 V on the sample's own draw, then holds the code at the corner, as the product does.
The codes agree with the ac bench's samples in all 22 runs compared (ss and ff, 85 C,
1.7 V), so the seeds are the draws that signoff gives its 10 samples. The corners are
tt, ss at -40 C and 1.7 V, and ss and ff at 85 C and 1.7 V. The design aid reads the ip/
netlists, so pole1 is its schematic. The load ratio is the current of each PMOS load of a
gm cell over half its tail current. Margins are Vds - Vdsat with no signal.

| corner (codes searched) | load ratio, least (cell, sample) | load ratio, greatest (cell, sample) | devices in triode | least margin (device, sample, code) | same device without mismatch |
|---|---|---|---:|---|---|
| tt (7, 8) | 0.972 (pole2 xgi1, 10) | 1.032 (pole2 xgi2, 6) | 0 | +48 mV (pole3 xgq2 pair, 4, 7) | +55 mV |
| ss, -40 C, 1.7 V (13, 14) | 0.969 (pole2 xgq1, 6) | 1.041 (pole1 xgq1, 4) | 0 | +13 mV (pole1 xgq1 tail, 4, 14) | +48 mV |
| ss, 85 C, 1.7 V (13, 14) | 0.981 (pole2 xgi1, 10) | 1.023 (pole2 xgi1, 1) | 0 | +28 mV (pole1 xgix load cascode, 3, 14) | +70 mV |
| ff, 85 C, 1.7 V (0, 1) | 0.973 (pole2 xgi1, 10) | 1.031 (pole2 xgi2, 6) | 0 | +9 mV (bias cascode XMc2, 9, 0) | +20 mV |

Every device meant to be saturated is saturated in every sample at every one of the
four corners. The output buffers, with their level shift, at ss, 85 C, 1.7 V: follower
XM1 +118 mV (sample 9, code 13; +143 mV without mismatch), shunt XM2 +386 mV, the shift's
sink XMs +549 mV; at ff, 85 C, 1.7 V follower +283 mV, shunt +230 mV. The load ratios stay within 3.2 % of 1 but for pole1's xgq1 at ss,
-40 C (1.041, sample 4), and the three-unit cells of node 2 hold most of the extremes, as
the review expected of the smallest cells; the tails lose up to 35 mV of margin at ss,
-40 C, because the pairs' threshold mismatch moves their common source.

Before this table the aid held code 14 on every sample at ss, and counted 18 devices in
triode at 85 C (load cascodes -13 mV, followers -26 mV): samples 5, 6 and 9 search code
13, and at its own code sample 6 keeps its cascodes saturated. With each sample's own
code only the four followers were left (-6 mV worst). A longer shunt (l=2) saturated them
at the quiet point but not over the im3 tones' beat, and moved the dip onto the shunt at
ff, -40 C; the buffer now has a level shift into its shunt's gate (doc/notes.md, design
review W1 to W3 and X1 to X5). These margins are quiet ones; with the tones the review
runs put the follower at +63 mV at ss, 85 C (+42 mV in sample 9) and the shunt at +41 mV
at ff, -40 C (+14 mV in sample 6).

## Headroom at code 15 when hot

`make optable` writes the operating point of every device at code 15 and 1.7 V, at ss
and -40 C (doc/optable_ss_code15.md), at ss and 85 C (doc/optable_ss_hot_code15.md) and
at ff and 85 C with low R and C (doc/optable_ff_hot_code15.md). Code 15 is the top of the
trim range, where the tail current and so vcm are highest. Margins are Vds - Vdsat with
no signal, in mV, worst device of each kind, on the schematic with the buffer's level
shift. The two searched cases come from the same aid at the codes those corners search
(sizing/optable.py --corner ss_hot --code 14, --corner ff_hot --code 0).

| case | vcm (V) | load | load cascode | tail | pair | output buffer follower | output buffer shunt | devices in triode |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss, -40 C, 1.7 V, code 15 | 0.996 | +29 | +499 | +48 | +44 | +427 | +235 | 0 |
| ss, 85 C, 1.7 V, code 15 | 1.311 | +57 | +34 | +96 | +57 | +120 | +461 | 0 |
| ss, 85 C, 1.7 V, code 14 (searched) | 1.282 | +59 | +70 | +97 | +57 | +143 | +438 | 0 |
| ff, 85 C, 1.7 V, code 15 | 1.436 | +25 | -125 | +92 | +63 | +44 | +531 | 46 |
| ff, 85 C, 1.7 V, code 0 (searched at ff) | 1.075 | +101 | +307 | +142 | +66 | +325 | +256 | 0 |

Every device is saturated at ss, 85 C, 1.7 V up to code 15. With ff devices and low R
and C at 85 C and 1.7 V, code 15 puts vcm at 1.436 V, and the load cascodes of the gm
cells are in triode (46 devices; before the bias change of the crossings vcm was 1.378 V there
and the cascodes -61 mV). The trim does not reach that case: ff devices with low R and C
search code 0 or 1 (the 10-sample table above), and with high R and C, which do search
code 15, the cascodes keep +25 mV or more (design review U2, V3). The same case sets the
node-2 loss at ff, 85 C, 1.9 V, code 15 (signoff/pending).

## Passband shape at codes 0 and 15 (R3)

Runs: `sim ac at tt --samples 0 --at code=0,15` (the run at 27 C, 1.8 V) and
`sim ac at tt --samples 0` for the searched code. The first three rows are the quieter
unit with every node at 11/12 (the searched code from the sign-off run), the rest the
design before it.

| code | pole1 | f0 error % | ripple 1.5 to 2.5 MHz, dB | ripple 0.75 to 1.25 f0, dB | gain at 2 MHz, dB |
|---|---|---:|---:|---:|---:|
| 0 (held) | extracted | -26.82 | 17.16 | 0.571 | -4.63 |
| 8 (searched) | extracted | -1.28 | 0.480 | 0.553 | -1.84 |
| 15 (held) | extracted | +27.71 | 4.48 | 0.548 | -2.09 |
| 0 (held) | schematic | -26.82 | 17.20 | 0.566 | -3.81 |
| 8 (searched) | schematic | -1.22 | 0.486 | 0.555 | -1.04 |
| 15 (held) | schematic | +27.81 | 4.49 | 0.557 | -1.29 |
| 0 (held) | extracted | -27.68 | 17.97 | 0.591 | -4.51 |
| 9 (searched) | extracted | +1.27 | 0.662 | 0.576 | -1.11 |
| 15 (held) | extracted | +26.27 | 4.22 | 0.576 | -1.34 |

About its own centre the passband keeps its shape across the whole trim range: the
ripple differs by at most 0.018 dB between the end codes and the searched code (0.011 dB
on the schematic and 0.015 dB with pole1 extracted before the quieter unit).

## IM3 at ss with code 15 (R4)

Run: `sim im3 at ss --at code=15`, which also runs the im3_ss_hot row's 85 C.

| ss, 1.7 V | pole1 | searched code 14 | code 15 (held) |
|---|---|---:|---:|
| -40 C, quieter unit, nodes at 11/12 | extracted | -21.82 dBc | -23.45 dBc |
| 85 C, quieter unit, nodes at 11/12 | extracted | -31.51 dBc | -32.95 dBc |
| -40 C | schematic | -23.45 dBc | -24.98 dBc |
| 85 C | schematic | -32.57 dBc | -33.70 dBc |
| -40 C | extracted | -23.43 dBc | -25.05 dBc |
| 85 C | extracted | -32.38 dBc | -33.48 dBc |

The last four rows are the design before the quieter unit. Code 15, with the least tail
headroom, reads 1.1 to 1.6 dB better than the searched code, because its larger tail
current raises the pairs' overdrive. At -40 C the tails keep their headroom there
(doc/optable_ss_code15.md, no device flagged).

## IM3 node by node

The im3 bench also prints the IM3 of each ladder node's complex signal,
v(n{k}ip) - v(n{k}in) + j (v(n{k}qp) - v(n{k}qn)), with the same tones and window as at
the output. The model column is the model bench's IM3 of the same sign-off run and
corner, built from that run's block runs. Run: `signoff run signoff/cbpf.toml`, pole1
extracted, the quieter unit and every node at 11/12 of the prototype's swing.

| corner | code | node 1 dBc | node 2 dBc | node 3 dBc | output dBc | model dBc |
|---|---:|---:|---:|---:|---:|---:|
| tt, 27 C, 1.8 V | 8 | -36.14 | -28.32 | -25.37 | -25.35 | -25.99 |
| ss, -40 C, 1.7 V | 14 | -33.03 | -24.87 | -21.85 | -21.82 | -22.74 |
| ff, 85 C, 1.9 V | 2 | -41.01 | -31.55 | -27.91 | -27.89 | -28.39 |
| ss, 85 C, 1.7 V | 14 | -42.99 | -35.22 | -32.84 | -31.51 | -34.11 |

With node 2 at the same swing as nodes 1 and 3, the IM3 still grows along the ladder,
by 7.8 to 9.5 dB from node 1 to node 2 and 2.4 to 3.6 dB from node 2 to node 3, and node
3 sets the output within 0.03 dB except at ss and 85 C, where the output buffers add
1.3 dB. The model reads 0.5 to 0.9 dB better than the bench where node 3 sets the output
and 2.6 dB better at ss, 85 C, because it leaves out the buffers' distortion. In the
model each cell group alone gives (ss, -40 C): node 2's gmx pair -29.7 dBc, node 1's
-36.8, node 3's -35.9, the V-I cells -37.9, and every other group -44 or less
(doc/datasheet.md, Behavioural model).

Before the quieter unit and with node 2 at 2/3 of its swing, `sim im3 at tt,ss` (which
also runs the im3_ss_hot row's 85 C at both) read:

| corner | pole1 | code | node 1 dBc | node 2 dBc | node 3 dBc | output dBc |
|---|---|---:|---:|---:|---:|---:|
| tt, 27 C, 1.8 V | schematic | 8 | -42.82 | -32.21 | -26.94 | -26.93 |
| ss, -40 C, 1.7 V | schematic | 14 | -39.36 | -28.96 | -23.49 | -23.45 |
| tt, 85 C, 1.8 V | schematic | 8 | -47.10 | -36.47 | -31.89 | -31.79 |
| ss, 85 C, 1.7 V | schematic | 14 | -48.77 | -38.02 | -34.30 | -32.57 |
| tt, 27 C, 1.8 V | extracted | 9 | -43.60 | -35.09 | -28.52 | -28.50 |
| ss, -40 C, 1.7 V | extracted | 14 | -39.10 | -28.80 | -23.46 | -23.43 |
| tt, 85 C, 1.8 V | extracted | 9 | -51.54 | -39.68 | -33.42 | -33.21 |
| ss, 85 C, 1.7 V | extracted | 14 | -47.91 | -37.68 | -34.10 | -32.38 |

There the IM3 grew by 8.5 to 12 dB from node 1 to node 2 and 3.5 to 6.6 dB from node 2
to node 3, and node 3 set the output within 0.25 dB except at ss and 85 C, where the
output buffers added 1.7 dB.

## Cell groups on the model, before and after

The model bench prints each cell group's share of the input noise and the IM3 that the
group would give alone, and `make whatif` tabulates them (doc/model_scaling.md). Before
is the design with the plain w=8 l=2 loads and node 2 at 2/3 of its swing (model bench
runs at ss, -40 and 85 C, pole1 extracted, `signoff sim signoff/cbpf.toml model --corner
ss`); after is the quieter unit with every node at 11/12 (`make whatif`). The groups add
coherently in IM3, so the output's IM3 is worse than any one group's.

| cell group | noise at ss, 85 C, before (%) | after (%) | IM3 alone at ss, -40 C, before (dBc) | after (dBc) | IM3 alone at ss, 85 C, before (dBc) | after (dBc) |
|---|---:|---:|---:|---:|---:|---:|
| input | 4.0 | 6.2 | -37.9 | -37.9 | -50.2 | -50.1 |
| node1.from2 | 3.0 | 3.4 | -50.3 | -44.7 | -62.5 | -56.8 |
| node1.gmx | 5.4 | 9.0 | -35.3 | -36.8 | -47.3 | -48.8 |
| node1.termination | 2.0 | 3.4 | -43.8 | -45.3 | -55.8 | -57.3 |
| node2.from1 | 7.1 | 7.8 | -43.3 | -44.8 | -54.7 | -56.3 |
| node2.from3 | 7.1 | 7.8 | -42.6 | -44.0 | -54.7 | -56.0 |
| node2.gmx | 57.0 | 41.6 | -35.3 | -29.7 | -46.9 | -41.2 |
| node3.from2 | 4.2 | 4.5 | -50.0 | -44.6 | -61.1 | -55.7 |
| node3.gmx | 7.4 | 11.9 | -34.2 | -35.9 | -45.9 | -47.4 |
| node3.termination | 2.8 | 4.5 | -42.8 | -44.4 | -54.4 | -55.9 |

Undoing node 2's scaling moves noise out of node 2's gmx pair (57 to 42 %) and into
every other group, and moves IM3 the other way. Every group that reads node 2 sees its
larger swing: node 2's gmx pair alone rises by 5.6 dB to -29.7 dBc at ss, -40 C and now
sets the output, and the cells from node 2 into nodes 1 and 3 rise by about 5.5 dB. The
groups that read nodes 1 and 3 fall by about 1.5 dB, since those nodes
swing 11/12 of what they did. The quieter unit lowers every group's noise alike and
leaves its IM3.

## Node-2 loss (R10)

The node2 bench (benches/node2.sp) holds pole2 alone on the real bias block, at code 0
and then at code 15 in one run. Node 1, node 3 and node 2Q are held at v(vcm) by
controlled sources, and a differential AC current drives node 2I. The real part of I/V
at 2 MHz is the node's loss conductance, and node2_loss_us is the worse code. Its row
node2_loss holds it to the plan's budget of 1.1 uS at every corner. Runs: `sim node2 at
tt,ss,ff` before the bias change and the sign-off run (.ci/run) after it (pole1 takes no
part).

| corner | code 0, before, uS | code 15, before, uS | code 0, uS | code 15, uS | node capacitance pF |
|---|---:|---:|---:|---:|---:|
| tt | 0.374 | 0.536 | 0.373 | 0.533 | 10.45 |
| ss | 0.359 | 0.524 | 0.360 | 0.525 | 11.67 |
| ff | 0.412 | 0.712 | 0.412 | **1.825** | 9.39 |

The row misses at ff, code 15 and is listed in signoff/pending. The reference resistor no
longer reads 3.5 % high with ff devices, so code 15 there carries more current and puts
vcm near 1.46 V, and the load cascodes of the cells on node 2 lose their room. The trim
does not reach that case at ff, which searches code 0.

The loss holds the CMFB sense pair (0.250 uS at tt, from a scratch copy with the sense
resistors ten times longer, which left 0.229 uS) and the outputs of the three cells that
drive node 2I. When hot at 1.7 V and code 15 the loss is higher: the review of the quieter
unit read 1.19 uS at ss, 85 C, 1.7 V (design review U2), a case no sign-off corner
reaches. The bench leaves out the gates of the cells in pole1 and pole3 that read node 2,
the wire load of node 2 (41 fF, no loss), mismatch, and any real part that the cells'
excess phase puts on node 2 through the gmx and ladder loops, since the nodes that close
those loops are held.

## Noise over temperature

The noise row binds at ss and 85 C. `make whatif` runs the noise bench and the model
bench at tt and ss at -40, 27 and 85 C with the 27 C code held (pole1 extracted), and
the noise is below the specification's 120 uVrms at every one of them.

| corner | code | -40 C | 27 C | 85 C | model at 85 C |
|---|---:|---:|---:|---:|---:|
| tt, 1.8 V | 8 | 85.0 uVrms | 99.8 uVrms | 114.1 uVrms | 108.1 uVrms |
| ss, 1.7 V | 14 | 81.8 uVrms | 96.3 uVrms | 111.4 uVrms | 104.4 uVrms |

The model reads 5 to 8 % under the bench, since it leaves out the noise of the bias,
the CMFB amplifiers and the buffers. Node 2's gmx cells carry 42 % of the model's
noise at ss, 85 C (57 % before the node scale moved) and each other gmx pair 9 to 12 %.

`make noiseshares` refers each device's own .noise contribution to the input as the
noise bench does (doc/noise_shares_ss_hot_code14.md, ss, 85 C, code 14, every block from
its schematic). Before is the same aid run on the design with plain w=8 l=2 loads and
node 2 at 2/3 of its swing.

| device group | before, share of 133.1 uVrms | after, share of 109.7 uVrms |
|---|---:|---:|
| gm cell loads | 52.1 % | 17.3 % |
| gm cell load resistors | | 28.5 % |
| gm cell pairs | 42.3 % | 44.5 % |
| output buffers | 5.5 % | 9.5 % |
| every other group | under 0.1 % | under 0.1 % |

In noise power the loads with their resistors fall to 60 % of what the loads gave before,
the pairs to 71 % (through the node scale) and the whole to 68 %. The pairs of node 2's gmx cells are the largest
devices, 4.3 to 4.9 % each.

Before the quieter unit, with node 2 at 2/3 of its swing, `sim noise at tt,ss` on the
schematic of every block read 134.8 uVrms at tt, 85 C, 1.8 V (code 8) and 134.2 uVrms at
ss, 85 C, 1.7 V (code 14), so the miss of the row then was the design's own and not the
slow corner's.
