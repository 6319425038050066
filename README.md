# cbpf: third-order complex bandpass channel filter

cbpf is the channel filter of a 2.4 GHz low-IF receiver, built in SKY130 at 1.8 V
(1.7 to 1.9 V, -40 to 85 C). It takes the I and Q outputs of the mixer's
transimpedance stage, passes the wanted channel centred at +2 MHz and rejects its
image at -2 MHz. It is a fully differential gm-C ladder derived from a third-order
Butterworth lowpass prototype by the RiCR frequency shift: each node capacitor gets an
imaginary conductance made by a pair of cross-coupled transconductors between the I
and Q node of the same section. A constant-gm bias with a 4-bit pseudo-exponential
trim sets every transconductance against a poly resistor, a crossbar swaps the Q
input's polarity in test mode so a tester can read image rejection with one tone, and
a flipped voltage follower buffers each output pin. Every block is a transistor-level
SPICE netlist on the kit's devices, and the first pole section is drawn in common
centroid and simulated from its extraction.

## Block diagram

```
 inip/inin -> VI (I) -> xbar (straight) -> node 1 I <-> node 2 I <-> node 3 I -> fvf x2 -> outip/outin
                                              ^  |         ^  |        ^  |
                                           gmx|  |gmx   gmx|  |gmx  gmx|  |gmx
                                              |  v         |  v        |  v
 inqp/inqn -> VI (Q) -> xbar (tm swaps) -> node 1 Q <-> node 2 Q <-> node 3 Q -> fvf x2 -> outqp/outqn
                                            pole1        pole2       pole3
 en, tm, trim0..3 -> bias: constant-gm core, start-up, trim DAC, vbt vbc vbf, vcm pin
```

Each pole section holds the 10 pF node capacitor of its I and Q node (two MIM halves
anti-parallel), every gm cell whose output is that node, and one resistive-sense
common-mode feedback loop per node.

| file | block |
|---|---|
| ip/gm.spice | gm cell: undegenerated NMOS pair on a common tail, input-driven NMOS cascodes, cascoded PMOS loads; every size a repeat of one unit |
| ip/pole1.spice, pole2, pole3 | one I/Q section each, with its CMFB amplifiers |
| ip/bias.spice | constant-gm beta multiplier, start-up, 4-bit trim DAC, vcm, enable |
| ip/xbar.spice | four transmission gates and their drivers |
| ip/fvf.spice | flipped voltage follower output buffer; its loop is brought out on two ports (fbo, fbi) |
| ip/cbpf.spice | top level with wire loads; cbpf_core brings the feedback loops out for the stability bench |
| layout/pole1.py | the drawn first pole section (gdstk) |

## Pins

| pin | direction | function |
|---|---|---|
| inip, inin, inqp, inqn | in | I and Q inputs, biased at v(vcm) by the driving stage, up to 200 mV peak differential |
| outip, outin, outqp, outqn | out | I and Q outputs, about 0.6 V below vcm, 1 pF load each |
| vcm | out | internal common-mode level (1.03 V at tt, code 8); the driving stage follows it |
| en | in | 1 = on; a rising edge restarts the bias |
| tm | in | 1 = test mode: the Q input polarity is swapped |
| trim0..trim3 | in | centre-frequency trim code, trim3 the MSB; code 8 after reset |
| vdd, vss | supply | 1.8 V nominal |

## Results

The figures below come from the sign-off run of signoff/cbpf.toml by .ci/run (`signoff
run`, verdict SIGNOFF OPEN, with every miss on signoff/pending; 636 s of wall time on 8
cores). pole1 is simulated from the extraction of its layout (capacitance only), and
every other block from its schematic. The typical column is the tt corner (27 C, 1.8 V,
trim code 8 found by the search). The worst column is over tt, ss and ff, with the
corner named, and the searched codes there are 14 (ss) and 2 (ff).

| row | limit | tt | margin at tt | worst (where) | bench |
|---|---|---|---|---|---|
| image rejection at -2 MHz, after trim, 10 mismatch samples | >= 30 dB | 40.95 dB (worst sample) | 10.95 dB | 40.61 dB (ss, sample 1) | ac |
| gain variation 1.5 to 2.5 MHz, after trim | <= 1 dB | 0.587 dB | 0.413 dB | tt only | ac |
| centre frequency before trim | +-30 % | -1.77 % | 28.2 % | +22.9 % (ff) | ac |
| centre frequency after trim, 27 C, 1.8 V | +-2.5 % | -1.77 % | 0.73 % | -1.77 % (tt) | ac |
| centre frequency, 27 C code held, -40/85 C, 1.7/1.9 V | +-7 % | -4.37 % (85 C, 1.7 V) | 2.63 % | -4.42 % (ss, 85 C, 1.7 V) | ac |
| in-band IM3, 2 x 100 mV at 1.9 and 2.1 MHz | <= -30 dBc | -26.9 dBc | **missed by 3.1 dB** | -23.5 dBc (ss) | im3 |
| in-band IM3 at ss, 85 C, 1.7 V (own row) | <= -30 dBc | ss only | | -32.5 dBc (ss, 85 C) | im3 |
| input noise per pin, 1.5 to 2.5 MHz, ss, 85 C | <= 120 uVrms | ss only | | **135.4 uVrms, missed** (ss, 85 C) | noise |
| CMFB phase margin, worst node and code | >= 55 deg | 60.6 deg | 5.6 deg | 58.8 deg (ss) | stab |
| output buffer phase margin, 1 pF | >= 55 deg | 67.3 deg | 12.3 deg | 66.8 deg (ff) | stab |
| bias start-up, worst of ramps and en | <= 20 us | 2.9 us | 17.1 us | 5.2 us (ss) | startup |
| power at the searched code | <= 2.4 mW | 2.15 mW | 0.25 mW | tt only | chan |
| channel: wanted over image, from the supply ramp | >= 30 dB | 44.2 dB | 14.2 dB | 41.2 dB (ff) | chan |
| test mode: tone off over on | >= 30 dB | 44.1 dB | 14.1 dB | tt only | tmode |
| model against transistors, centre gain | <= 0.5 dB | not built | | | model |
| control logic bench, reset test and flow | 0 failures, no slack < 0 | not built | | | ctrl, flow |

The sign-off run of signoff/pole1.toml (kind analog, 19 s) passes on the drawn section:
zero DRC errors in the KLayout deck and Magic's full rules, an LVS match, and the
section's own pole frequency before trim at -1.71 % (tt), -20.98 % (ss) and +22.60 %
(ff) against the row's +-30 %. Its planted layout fault is caught by LVS.

The passband gain at 2 MHz is -1.10 dB at tt, most of it the output buffers' body
effect (gain 0.86). The quadrature response at tt (`make demo`, from the ac run at tt):

![Quadrature response at tt](doc/img/ac_tt.png)

The first section as drawn (`make layout`), 184.7 um by 511 um: the node and lead
capacitors at the top, the six gm rows, then the two CMFB amplifiers and their sense
resistors. doc/layout.md describes the floorplan and its matching.

![pole1 layout](doc/img/pole1_layout.png)

Open items, each with its reason, are listed in signoff/pending: the IM3 and noise rows
(three recorded attempts each in doc/notes.md), the Python model, the control logic and
its flow, their planted faults, one planted circuit fault whose run ends in an error
instead of a failed figure, and two crossings of passives against transistors where the
centre frequency misses its rows (doc/corners.md).

## Set-up

You need ngspice 45, Magic, netgen and KLayout, the SKY130 kit at $PDK_ROOT (sky130A),
Python 3 with numpy, matplotlib, pytest and gdstk, and `signoff`, the sign-off command
of this workplace. The last line of a `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list,
signoff/pending.

Run the main job, the quadrature AC response at tt plotted to doc/img/ac_tt.png:

    make demo

Pass the tests (unit tests of the measurement code, the layout of pole1, then `signoff
run` on every configuration in signoff/, each printing its wall time):

    make test

`make layout` draws pole1 into build/gds/pole1.gds and doc/img/pole1_layout.png.
`make tables` regenerates the gm/ID tables in sizing/tables, from which the devices are
sized. The design aids and longer sweeps are make targets, not sign-off rows:

| target | what it gives |
|---|---|
| `make gmcode` | Gm per unit against trim code for every cell size (doc/gmcode_tt.md) |
| `make optable` | Vds - Vdsat of every device at ss, -40 C, 1.7 V, code 15 (doc/optable_ss_code15.md) |
| `make mismatch` | load currents and margins under 10 mismatch samples at tt and ss (doc/optable_mismatch.md) |
| `make crossings` | the shortest bench of each block at the four crossings of the specification's ranges (doc/corners.md) |

Any performance bench can hold a trim code in place of its search, for example
`signoff sim signoff/cbpf.toml ac --corner tt --at code=15`. Its figures are then
printed as held_NAME, which no row reads. .ci/run installs what the tests use and runs
`make test` with an empty HOME.

## Verification

The configuration signoff/cbpf.toml (kind models) includes the locked rows in
signoff/cbpf.limits.toml and runs these benches at tt (27 C, 1.8 V), ss (-40 C, 1.7 V,
high R and C) and ff (85 C, 1.9 V, low R and C):

| bench | what it does |
|---|---|
| ac | trim search at 27 C and 1.8 V, then the quadrature response on both sidebands at the run's own temperature and supply: f0 before and after trim, image rejection, gain variation over 1.5 to 2.5 MHz |
| im3 | trimmed; quadrature tones at 1.9 and 2.1 MHz, 100 mV peak differential each, FFT of Iout + jQout |
| noise | trimmed; .noise at the I output, referred per input pin by sqrt(\|A_I\|^2 + \|A_Q\|^2) |
| stab | Middlebrook double injection in each node's CMFB loop and each output buffer's loop, trim codes 0 and 15 |
| startup | bias from a 0 V supply (1 us and 100 us ramps), en step, en 1-0-1; last exit from the 5 % band of a known conducting state |
| chan | whole filter from the supply ramp at the reset code: wanted tone, then the image tone 10 dB larger; supply power at the searched code |
| tmode | one +2 MHz tone, test mode off then on |
| node2 | pole2 alone, a differential AC current into node 2 I: its loss conductance (run by `signoff sim` only, as no row reads it) |

Every bench of the filter simulates pole1 extracted from its layout (capacitance only).
signoff/pole1.toml (kind analog) judges the drawn section alone: DRC, LVS, extraction
and its bench pole1, the section's pole frequency on the real bias block.

Every performance bench searches the trim code at 27 C and 1.8 V (binary search, in
separate ngspice runs of the same seed, which draw the same mismatch sample), prints the
search temperature and fails if it was not 27 C. The measurement code is in tools/ with
its tests in tests/.
