* cell, extracted by Magic
.subckt cell a b g g2 vdd vss
X1 s g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=2
X2 vss g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X3 s g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 s g2 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 s g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=2
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X7 a vbc s vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16
+ ps=8.29 w=8 l=0.5
X8 s vbc a vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X10 a mid vss sky130_fd_pr__res_high_po_0p35 l=3.67
X11 mid b vss sky130_fd_pr__res_high_po_0p35 l=3.67
X12 vdd vdd vdd sky130_fd_pr__res_high_po_0p35 l=3.67
X13 a b sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 a b 1.5e-15
C1 a g 2.25e-1.6
C2 b a 0.5e-15
C3 mid vss 3.1e-17
.ends cell
