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
SPICE netlist on the kit's devices.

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

## Pins

| pin | direction | function |
|---|---|---|
| inip, inin, inqp, inqn | in | I and Q inputs, biased at v(vcm) by the driving stage, up to 200 mV peak differential |
| outip, outin, outqp, outqn | out | I and Q outputs, about 0.6 V below vcm, 1 pF load each |
| vcm | out | internal common-mode level (1.05 V at tt, code 8); the driving stage follows it |
| en | in | 1 = on; a rising edge restarts the bias |
| tm | in | 1 = test mode: the Q input polarity is swapped |
| trim0..trim3 | in | centre-frequency trim code, trim3 the MSB; code 8 after reset |
| vdd, vss | supply | 1.8 V nominal |

## Results

All figures are from the schematic (no block is drawn yet), in the sign-off run of
signoff/cbpf.toml by .ci/run (`signoff run`, verdict SIGNOFF OPEN: every miss is on
signoff/pending). The typical column is the tt corner (27 C, 1.8 V; trim code 7 found by
the search); the worst column is over tt, ss and ff, with the corner named.

| row | limit | tt | margin at tt | worst (where) | bench |
|---|---|---|---|---|---|
| image rejection at -2 MHz, after trim, 10 mismatch samples | >= 30 dB | 41.4 dB (worst sample) | 11.4 dB | 39.6 dB (ss, sample 8) | ac |
| gain variation 1.5 to 2.5 MHz, after trim | <= 1 dB | 0.545 dB | 0.455 dB | tt only | ac |
| centre frequency before trim | +-30 % | +3.6 % | 26.4 % | +29.5 % (ff) | ac |
| centre frequency after trim, 27 C, 1.8 V | +-2.5 % | -0.09 % | 2.41 % | -1.55 % (ff) | ac |
| centre frequency, 27 C code held, -40/85 C, 1.7/1.9 V | +-7 % | -2.79 % (85 C, 1.7 V) | 4.21 % | -4.02 % (ff, -40 C, 1.7 V) | ac |
| in-band IM3, 2 x 100 mV at 1.9 and 2.1 MHz | <= -30 dBc | -27.4 dBc | **missed by 2.6 dB** | -23.9 dBc (ss) | im3 |
| in-band IM3 at ss, 85 C, 1.7 V (own row) | <= -30 dBc | ss only | | -32.8 dBc (ss, 85 C) | im3 |
| input noise per pin, 1.5 to 2.5 MHz, ss, 85 C | <= 120 uVrms | ss only | | **133.6 uVrms, missed** (ss, 85 C) | noise |
| CMFB phase margin, worst node and code | >= 55 deg | 64.3 deg | 9.3 deg | 63.1 deg (ss) | stab |
| output buffer phase margin, 1 pF | >= 55 deg | 67.3 deg | 12.3 deg | 66.7 deg (ff) | stab |
| bias start-up, worst of ramps and en | <= 20 us | 2.8 us | 17.2 us | 5.0 us (ss) | startup |
| power at the searched code | <= 2.4 mW | 2.19 mW | 0.21 mW | tt only | chan |
| channel: wanted over image, from the supply ramp | >= 30 dB | 43.6 dB | 13.6 dB | 40.6 dB (ff) | chan |
| test mode: tone off over on | >= 30 dB | 44.0 dB | 14.0 dB | tt only | tmode |
| model against transistors, centre gain | <= 0.5 dB | not built | | | model |
| control logic bench, reset test and flow | 0 failures, no slack < 0 | not built | | | ctrl, flow |

The passband gain at 2 MHz is -1.04 dB at tt, most of it the output buffers' body
effect (gain 0.86). The quadrature response at tt (`make demo`, from the ac run at tt):

![Quadrature response at tt](doc/img/ac_tt.png)

Open items, each with its reason, are listed in signoff/pending: the IM3 and noise rows
(three recorded attempts each in doc/notes.md), the Python model, the control logic and
its flow, the drawn and extracted first pole section, and the planted faults. Until the
first section is drawn, image rejection is judged on its schematic.

## Set-up

You need ngspice 45, the SKY130 kit at $PDK_ROOT (sky130A), Python 3 with numpy,
matplotlib and pytest, and `signoff`, the sign-off command of this workplace. The
last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

Run the main job, the quadrature AC response at tt plotted to doc/img/ac_tt.png:

    make demo

Pass the tests (unit tests of the measurement code, then `signoff run` on every
configuration in signoff/):

    make test

`make tables` regenerates the gm/ID tables in sizing/tables, from which the devices are
sized. Two design aids are make targets, not sign-off rows: `make gmcode` (Gm per unit
against trim code for every cell size, doc/gmcode_tt.md) and `make optable` (Vds - Vdsat
of every device at ss, -40 C, 1.7 V, code 15, doc/optable_ss_code15.md). .ci/run installs what the tests use and runs `make test` with an empty HOME.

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

Every performance bench searches the trim code at 27 C and 1.8 V (binary search, in
separate ngspice runs of the same seed, which draw the same mismatch sample), prints the
search temperature and fails if it was not 27 C. The measurement code is in tools/ with
its tests in tests/.
