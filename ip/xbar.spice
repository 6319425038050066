* test-mode crossbar
.subckt xbar ap an bp bn tm vdd vss

* buffer tm into two gate lines
XMn1 tmb tm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 tmd tmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 tmd tmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Both halves of each gate sit near threshold at a 1.0 V level at ss, -40 C, 1.7 V,
* so the widths set 1.4 kOhm there. Each PMOS has its own n-well, tied to the node
* side to remove the body effect. Each switch is a w=5 unit repeated (20 um NMOS,
* 30 um PMOS), never fingers, so every unit takes the bin of its own width.

* straight pairs, on at tm = 0
XMn3 ap tmb bp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp3 ap tmd bp bp sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn4 an tmb bn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp4 an tmd bn bn sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* crossed pairs, on at tm = 1
XMn5 ap tmd bn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp5 ap tmb bn bn sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn6 an tmd bp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp6 an tmb bp bp sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
