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

With pole1 extracted (`make crossings`, the configuration holding the layout):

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

Both cases of passives against transistors are listed in signoff/pending with their
reason. None of these cases is a row of the sign-off yet.

## Load currents under mismatch (R1)

`make mismatch` solves the operating point of the whole filter on the kit's mismatch
models with seeds 1 to 10 and writes doc/optable_mismatch.md (sizing/optable.py
--samples 10, at tt with code 8 and at ss, -40 C, 1.7 V with code 14, the searched
codes on the schematic). The design aid reads the ip/ netlists, so pole1 is its
schematic. The load ratio is the current of each PMOS load of a gm cell over half its
tail current.

| corner, code | load ratio, least (cell, sample) | load ratio, greatest (cell, sample) | devices in triode | least margin (device, sample) | same device without mismatch |
|---|---|---|---:|---|---|
| tt, 8 | 0.961 (pole2 xgq1, 10) | 1.035 (pole2 xgi2, 5) | 0 | +37 mV (pole2 xgq1 load, 4) | +46 mV |
| ss, 14 | 0.953 (pole2 xgq1, 10) | 1.045 (pole2 xgi2, 5) | 0 | +14 mV (pole1 xgq1 tail, 8) | +49 mV |

The two-unit cells of node 2 move most, by up to 4.7 %, as the review expected of the
smallest cells, but no load, cascode or tail leaves saturation in any sample. The
tails lose up to 35 mV of margin at ss, because the pairs' threshold mismatch moves
their common source. The seeds are the numbers that signoff gives the 10 samples of the
image rejection row. The draws are not shown to be the same, since the benches differ.

## Passband shape at codes 0 and 15 (R3)

Runs: `sim ac at tt --samples 0 --at code=0,15` (the run at 27 C, 1.8 V) and
`sim ac at tt --samples 0` for the searched code.

| code | pole1 | f0 error % | ripple 1.5 to 2.5 MHz, dB | ripple 0.75 to 1.25 f0, dB | gain at 2 MHz, dB |
|---|---|---:|---:|---:|---:|
| 0 (held) | schematic | -26.82 | 17.20 | 0.566 | -3.81 |
| 8 (searched) | schematic | -1.22 | 0.486 | 0.555 | -1.04 |
| 15 (held) | schematic | +27.81 | 4.49 | 0.557 | -1.29 |
| 0 (held) | extracted | -27.68 | 17.97 | 0.591 | -4.51 |
| 9 (searched) | extracted | +1.27 | 0.662 | 0.576 | -1.11 |
| 15 (held) | extracted | +26.27 | 4.22 | 0.576 | -1.34 |

About its own centre the passband keeps its shape across the whole trim range: the
ripple differs by at most 0.011 dB on the schematic and 0.015 dB with pole1 extracted
between the end codes and the searched code.

## IM3 at ss with code 15 (R4)

Run: `sim im3 at ss --at code=15`, which also runs the im3_ss_hot row's 85 C.

| ss, 1.7 V | pole1 | searched code 14 | code 15 (held) |
|---|---|---:|---:|
| -40 C | schematic | -23.45 dBc | -24.98 dBc |
| 85 C | schematic | -32.57 dBc | -33.70 dBc |
| -40 C | extracted | -23.43 dBc | -25.05 dBc |
| 85 C | extracted | -32.38 dBc | -33.48 dBc |

Code 15, with the least tail headroom, reads 1.1 to 1.6 dB better than the searched
code, because its larger tail current raises the pairs' overdrive. At -40 C the tails
keep their headroom there (doc/optable_ss_code15.md, no device flagged).

## IM3 node by node

The im3 bench also prints the IM3 of each ladder node's complex signal,
v(n{k}ip) - v(n{k}in) + j (v(n{k}qp) - v(n{k}qn)), with the same tones and window as at
the output. Run: `sim im3 at tt,ss`, which also runs the im3_ss_hot row's 85 C at both.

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

The IM3 grows along the ladder, by 8.5 to 12 dB from node 1 to node 2 and 3.5 to 6.6 dB
from node 2 to node 3, and node 3 sets the output within 0.25 dB except at ss and 85 C,
where the output buffers add 1.7 dB. At tt the extracted first section moves the
searched code from 8 to 9, and the output reads 1.6 dB better there.

## Node-2 loss (R10)

The node2 bench (benches/node2.sp) holds pole2 alone on the real bias block at code 8.
Node 1, node 3 and node 2Q are held at v(vcm) by controlled sources, and a
differential AC current drives node 2I. The real part of I/V at 2 MHz is the node's
loss conductance. Run: `sim node2 at tt,ss,ff` (pole1 takes no part).

| corner | loss uS | node capacitance pF |
|---|---:|---:|
| tt | 0.455 | 10.44 |
| ss | 0.444 | 11.66 |
| ff | 0.498 | 9.28 |

The loss is well under the plan's 1.1 uS. It holds the CMFB sense pair (0.250 uS at tt,
from a scratch copy with the sense resistors ten times longer, which left 0.229 uS) and
the outputs of the three cells that drive node 2I (20 units, about 10 nS a unit). It
leaves out the gates of the cells in pole1 and pole3 that read node 2, the wire load of
node 2 (41 fF, no loss), mismatch, and any real part that the cells' excess phase puts
on node 2 through the gmx and ladder loops, since the nodes that close those loops are
held. The bench runs at code 8 at every corner, without a search. It has no row, and
`signoff run` does not run a bench that no row uses (it lists node2 as not run), so the
figure comes from `sim node2` only.

## Noise at tt and ss, 85 C

Run: `sim noise at tt,ss`, with the noise row's own 85 C, on the schematic of every
block as the specification asks.

| corner | code | input noise per pin, 1.5 to 2.5 MHz |
|---|---:|---:|
| tt, 85 C, 1.8 V | 8 | 134.8 uVrms |
| ss, 85 C, 1.7 V | 14 | 134.2 uVrms |

The typical corner is as noisy as the slow one, so the miss of the specification's 120
uVrms (binding at ss and 85 C) is the design's own and not the slow corner's.
