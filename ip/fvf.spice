* flipped voltage follower
.subckt fvf in out fbo fbi vbf vdd vss

* mirror the fixed 3 uA sink x4 into the follower, 15 uA in all
* Every device is a w=4 unit repeated, never fingers, so each takes the bin of its own width.
XMr pg vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.38 uA/um: Vsg 1.2 V at ss -40 C leaves 0.5 V on XMr at 1.7 V
XMpr pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb fbo pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror gate filter
* The mirror's own noise was 15 % of the filter's input noise at ss, 85 C: 520 kOhm
* and 2 pF put the corner near 150 kHz, 20 dB under it at 2 MHz.
XRf pg pgf vss sky130_fd_pr__res_high_po w=0.35 l=560
XCf pgf vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* follower
* gm/ID 18 at 12 uA: out sits near vcm - 0.62 V, input capacitance about 7 fF
XM1 fbo in out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shunt device
* Vgs 0.74 V, Vdsat 0.14 V at tt: centres out between its Vdsat and fbo - Vdsat(XM1)
XM2 out fbi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The grounded capacitor makes fbo the dominant pole. The output pole,
* (gm1 + gmb1) over the 1 pF load, must stay above twice gm2/Cc.
* 1.15 pF: 64 deg worst with 1 pF, 60 deg with 1.2 pF
XC fbo vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends
