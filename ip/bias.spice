* bias
.subckt bias en trim0 trim1 trim2 trim3 vbt vbc vbf vcm vdd vss

* buffer enable and trim pins (_b inverted, _buf true)
XMen1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen2n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt01n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt01p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt02n trim0_buf trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt02p trim0_buf trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt11n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt11p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt12n trim1_buf trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt12p trim1_buf trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt21n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt21p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt22n trim2_buf trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt22p trim2_buf trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt31n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt31p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt32n trim3_buf trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt32p trim3_buf trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* constant-gm core
* lvt at W/L 1/8, 2.2 times the pair unit's current density at code 8: the core's gm R then
* falls with temperature as the pairs' gm does at their own density, so the held-code Gm
* tracks 1/R (tt code 8, 1.7 V, -40/85 C: -0.5/-2.8 %, against +4.3/-6.3 % at W/L 1/2).
* L = 8 for matching and output resistance.
XMn1 ref_gate_n ref_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4
XMn2 ref_casc ref_gate_n ref_rtop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode on XMn2, gate at Vgs of XMn1: XMn2's drain no longer follows vdd (its gds set
* 1.9 % of I_ref per 0.2 V). Wide, short, body on source (own p-well) for a low Vgs:
* XMn2 keeps 55 mV over Vdsat at ss -40 C 1.7 V; the cascode keeps 20 mV at ff 85 C 1.7 V
* (9 mV in the worst of 10 mismatch samples at their own codes, make mismatch).
XMc2 ref_gate_p ref_gate_n ref_casc ref_casc sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L 32 in all: Vsg 1.12 V at ss -40 C, 1.7 V, so the cascoded branch fits under it.
* Units of w=6 l=3 because these mirrors set most of the bias mismatch: Gm at a fixed
* code has a sigma of 1.8 % against 2.3 % at w=4 l=2. w=8 l=4 gave 1.6 %, but its gate
* area slowed start-up at ss, code 0 to 19 us.
XMp1 ref_gate_n ref_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 mult=16 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp2 ref_gate_p ref_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 mult=16 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3.2 uA at tt, gm R of XMn1 0.82 (65 kOhm); ref_rtop is the reference monitor.
* Wide, because the kit widens res_high_po with the transistor corner's poly CD
* (+-11 nm): at w=0.35 that moved R, and so every Gm, by 3.4 % between ss and ff.
XRref ref_rtop vss vss sky130_fd_pr__res_high_po w=1.41 l=278.5

* start up the core
* kick is pulled high while vcm is low, which turns XMsk on and forces current
* through both core branches. Once the core runs, XMsd holds kick low and the
* pull-up, its gate now at vcm, is in weak inversion (under 20 nA).
XMse kick_supply en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsu kick vcm kick_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd kick ref_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsk ref_gate_p kick ref_gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy I_ref (units as XMp2)
* 10/16 I_ref feeds the coarse stage. The reset code 6 puts f0 at tt about 7 % under
* 2 MHz, midway in the window that the crossings of passives against transistors
* leave for f0 before trim, and the trim range from 27 C still reaches both of them.
XMpc coarse_gate ref_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 mult=10 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpf vbf ref_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 mult=16 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 21/16 I_ref sets the fixed part of the common-mode offset
XMpx cm_source ref_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 mult=21 m=21 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sink unit reference, I_f = I_ref
XMbf vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coarse trim stage
* trim2 switches 9 units in beside 26 (x1.3462), trim3 takes 13 of 29 diode units out
* (x1.8125). L = 8 keeps the supply step on the output drains under 1 % of current.
XMcd coarse_gate coarse_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcds coarse_gate coarse_diode_sw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 mult=13 m=13 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMco fine_gate coarse_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 mult=26 m=26 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcos fine_gate coarse_out_sw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 mult=9 m=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcdtn coarse_diode_sw trim3_b coarse_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcdtp coarse_diode_sw trim3_buf coarse_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcdof coarse_diode_sw trim3_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcotn coarse_out_sw trim2_buf coarse_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcotp coarse_out_sw trim2_b coarse_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcoof coarse_out_sw trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine trim stage
* trim0 switches 1 unit in beside 13 (x1.0769), trim1 takes 4 of 29 diode units out (x1.16)
XMfd fine_gate fine_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=25 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfds fine_gate fine_diode_sw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 I_u into the tail reference
XMfot vbt fine_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=52 m=52 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfots vbt fine_out_sw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I_u into the pair replica
XMfoc vcm fine_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=26 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfocs vcm fine_out_sw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfdtn fine_diode_sw trim1_b fine_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfdtp fine_diode_sw trim1_buf fine_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfdof fine_diode_sw trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfotn fine_out_sw trim0_buf fine_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfotp fine_out_sw trim0_b fine_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfoof fine_out_sw trim0_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail reference: two tail units at 2 I_u
XMbt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode level
* vcm = Vgs(pair unit at I_u) + R (I_u / 2 + 21/16 I_f). Half of I_u stays in the resistor
* because Vdsat of the tail grows as sqrt(I_u): the tail keeps 53 to 123 mV above
* Vdsat over every corner and code (53 mV at ss -40 C 1.7 V code 15).
XMcm vcm vcm cm_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcms cm_source vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRcm cm_source vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* cascode level
* vdd - load_drain = R (2 I_u + 4 I_f) is the load unit's drop over its source resistor
* and its own Vsd, which keeps about 30 to 90 mV above Vdsat over the corners and codes. More
* would starve the cascode at ss, 85 C, 1.7 V, code 15, where vdd - vcm is only 0.38 V.
* The fixed part (4 I_f) holds the margin up at code 0.
* Two units at 2 I_u slew the 360 cascode gates down from vdd within 7 us.
XRbc vdd load_drain vss sky130_fd_pr__res_high_po w=0.35 l=8.2
XMbc vbc vbc load_drain vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbcs vbc vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbcf load_drain vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold everything off while en is low
XMoff_ref_gate_n ref_gate_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_kick kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_coarse_gate coarse_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_vbt vbt en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_vbf vbf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_vcm vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_ref_gate_p ref_gate_p en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_fine_gate fine_gate en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_vbc vbc en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
