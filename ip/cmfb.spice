* node CMFB amplifier: senses a pole node's common mode, sets its load gates
* Every node of the three sections has one, I and Q. The lead capacitors from p
* and n to x are the section's own, beside each instance: they grow with the load
* units on the node (ip/pole1.spice, pole2, pole3).
.subckt cmfb p n x cmo vcm vbt vbc vbf vdd vss

* sense pair, 2.0 MOhm a side (0.25 uS differential loss)
* Each side is drawn as forty strips of 49.25 um head to head, a block beside the
* amplifier with both ends at its foot; the strips' heads (about 0.96 kOhm each)
* make up the 2.0 MOhm of one l=2008. The 0.2 pF bypass caps cancel the pole of
* the sense resistors at cms.
XRS1a p rs1a vss cmfb_rs10
XRS1b rs1a rs1b vss cmfb_rs10
XRS1c rs1b rs1c vss cmfb_rs10
XRS1d rs1c cms vss cmfb_rs10
XRS2a n rs2a vss cmfb_rs10
XRS2b rs2a rs2b vss cmfb_rs10
XRS2c rs2b rs2c vss cmfb_rs10
XRS2d rs2c cms vss cmfb_rs10
XCS1 p cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCS2 n cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* lead zero of the common-mode load: Rz from x, where the section's lead caps meet
* x carries no differential signal, so Rz adds no differential loss. Rz, about
* 10 kOhm (one 9 um strip, heads included), puts the zero with the section's caps
* (9 pF a side on node 1, 7 pF on nodes 2 and 3) near 0.9 to 1.1 MHz, well under
* the loop's crossover (1.3 to 4.5 MHz over corners and codes).
XRZ x vss vss sky130_fd_pr__res_high_po w=0.35 l=9

* error pair, vcm on A, sensed level on B; two fixed sink units, 3 uA a side
XMA da vcm s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB db cms s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTA s vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads mirrored 4:1 to the output; A is folded through an NMOS mirror
* The 4:1 ratio sets the loop's 6.5 uS gain: lower moves the crossover
* toward the parasitic pole of Rz, higher raises the offset of the node.
* Short diodes keep the error pair out of triode at ss, 85 C, 1.7 V under
* mismatch, where vdd - vcm is only 0.41 V.
XPA da da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB db db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA2 na da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 cmo db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNX cmo na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output: a cascoded, degenerated load-unit diode over a copy of one cell half
* The loads then carry exactly I_u at every trim code when the pair is
* balanced. XR keeps the tail copy at the cells' tail voltage, and sits in
* triode at code 15 when hot (cmo is then below vcm - Vgs); XT stays saturated.
* XRD is a load unit's 11.9 kOhm, drawn as its three strips of 3.02 um.
XR cmo vcm t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT t vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD dd cmo ds vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRDa vdd rda vdd sky130_fd_pr__res_high_po w=0.35 l=3.02
XRDb rda rdb vdd sky130_fd_pr__res_high_po w=0.35 l=3.02
XRDc rdb ds vdd sky130_fd_pr__res_high_po w=0.35 l=3.02
XPC cmo vbc dd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cmfb

* ten strips of a sense resistor in series, body on b (w=0.35 l=49.25 each)
.subckt cmfb_rs10 a z b
XR1 a r1 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR2 r1 r2 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR3 r2 r3 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR4 r3 r4 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR5 r4 r5 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR6 r5 r6 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR7 r6 r7 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR8 r7 r8 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR9 r8 r9 b sky130_fd_pr__res_high_po w=0.35 l=49.25
XR10 r9 z b sky130_fd_pr__res_high_po w=0.35 l=49.25
.ends cmfb_rs10
