* gm cell
.subckt gm inp inn outp outn cmfb vbt vbc vdd vss units=6

* Each device is its unit repeated with m and mult (mult scales the mismatch
* sigma with area). Fingers (nf) are avoided because the kit bins on total
* width: 4 to 7 fingers of 1 um fail with a negative Pclm, and other counts
* give a Gm per unit that depends on the cell size.

* input pair on one common tail, undegenerated, drains crossed so that outp follows inp
* unit w=1 l=4 at 3 uA: Vov about 0.3 V gives Gm = 7.85 uS a unit with no
* degeneration, and a3/a1 of 0.3 /V^2 against 2.9 /V^2 for the triode-degenerated
* l=2 pair of the same current (IM3 -46 against -33 dBc a cell at 0.1 V a tone)
XM1 xn inp s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 xp inn s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58

* input-driven cascodes
* Gate on the input, so the pair's drain tracks its source. Wide, short and
* body on source (own p-well) so that Vgs is below the pair's: this keeps the
* pair in saturation and cuts gout to about 10 nS a unit (R10).
XM11 outn inp xn xn sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m={units} mult={units} ad=2.9 as=2.9 pd=20.58 ps=20.58
XM12 outp inn xp xp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m={units} mult={units} ad=2.9 as=2.9 pd=20.58 ps=20.58

* tails, two tail units a unit into the common source
XM5 s vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 s vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads on the node's cmfb line, degenerated
* The load's drop from vdd is that of a plain w=8 l=2 load less 20 mV, which goes to
* the cascode. At w=16 l=1 (the same gate area) |Vdsat| is 0.115 V at 4.6 uA (ss, 85 C)
* against 0.19 V, and the freed volts sit on 11.9 kOhm in the source (gm R about 0.8):
* the load's noise current at 2 MHz is about a fifth lower at the same margin.
XM7 lp cmfb lsp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m={units} mult={units} ad=4.64 as=4.64 pd=32.58 ps=32.58
XM8 ln cmfb lsn vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m={units} mult={units} ad=4.64 as=4.64 pd=32.58 ps=32.58
* 11.9 kOhm, drawn as three strips in series over the load n-well (body vdd): three
* keep the unit's row short and put the ends on opposite sides. Each strip adds about
* 0.96 kOhm of heads to its body, so 3.02 um strips give the 11.9 kOhm of one l=11.
XRL7a vdd rl7a vdd sky130_fd_pr__res_high_po w=0.35 l=3.02 m={units} mult={units}
XRL7b rl7a rl7b vdd sky130_fd_pr__res_high_po w=0.35 l=3.02 m={units} mult={units}
XRL7c rl7b lsp vdd sky130_fd_pr__res_high_po w=0.35 l=3.02 m={units} mult={units}
XRL8a vdd rl8a vdd sky130_fd_pr__res_high_po w=0.35 l=3.02 m={units} mult={units}
XRL8b rl8a rl8b vdd sky130_fd_pr__res_high_po w=0.35 l=3.02 m={units} mult={units}
XRL8c rl8b lsn vdd sky130_fd_pr__res_high_po w=0.35 l=3.02 m={units} mult={units}

* load cascodes
* Short and wide for |Vdsat| 0.14 V at 7 uA. The gate area, and so the load
* on vbc, is that of a w=4 l=1 unit.
XM9 outp vbc lp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m={units} mult={units} ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 outn vbc ln vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m={units} mult={units} ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends gm
