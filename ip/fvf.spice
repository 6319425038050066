* flipped voltage follower with a level shift into the shunt's gate
.subckt fvf in out fbo fbi vbf vdd vss

* mirror the fixed 3 uA sink x5 into fbo, 16.5 uA in all: XM1 keeps its 13.3 uA at ss,
* 85 C, and two units feed the level shift's sink XMs.
* Every device is a w=4 unit repeated, never fingers, so each takes the bin of its own width.
XMr pg vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.38 uA/um: Vsg 1.2 V at ss -40 C leaves 0.5 V on XMr at 1.7 V
XMpr pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb fbo pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror gate filter
* The mirror's own noise was 15 % of the filter's input noise at ss, 85 C: 520 kOhm
* and 2 pF put the corner near 150 kHz, 20 dB under it at 2 MHz.
XRf pg pgf vss sky130_fd_pr__res_high_po w=0.35 l=560
XCf pgf vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* follower
* gm/ID 18 at 12 uA: out sits near vcm - 0.62 V, input capacitance about 7 fF
XM1 fbo in out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shift
* The follower's Vds is Vgs(XM2) + shift + Vgs(XM1) - v(in): without the shift it dipped
* under Vdsat over the im3 tones' beat at ss, 85 C, 1.7 V, where vcm is highest, and a
* longer XM2 only moved the dip onto XM2 at ff, -40 C, where out is lowest. The shift
* lifts fbo without touching out: I_ref on three strips of 10 um (29 kOhm at tt), 123 mV
* at ss, 85 C and 83 mV at ff, -40 C, largest where it is needed, since the strips are
* hot and slow there. XMs is XMr again, so it sinks the reference current exactly.
XRs1 fbi ls1 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRs2 ls1 ls2 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRs3 ls2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=10
XMs g2 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.39 pF across the strips: the strips with XM2's gate make a pole near 100 to 200 MHz
* inside the loop, which cost 6.7 deg at ff, -40 C without it. Bottom plate on fbi, the
* node that XC already loads.
XCb g2 fbi sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* shunt device
* Vgs 0.74 V, Vdsat 0.12 V at tt: its Vds is out, so l=1 keeps the least Vdsat for the
* bottom of the beat at ff, -40 C (+41 mV with the tones, +14 mV in the worst sample).
XM2 out g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The grounded capacitor makes fbo the dominant pole. The output pole,
* (gm1 + gmb1) over the 1 pF load, must stay above twice gm2/Cc.
* 1.35 pF: 66 deg worst with 1 pF (ff, -40 C, 10 mismatch samples); the level shift's
* doublet near 13 MHz costs 1 to 2 deg. 55 deg holds up to about 1.9 pF a pin.
XC fbo vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends
