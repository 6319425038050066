* pole section 2
.subckt pole2 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cmo2i cmg2i cmo2q cmg2q vcm vbt vbc vbf vdd vss

* node 2i capacitor, two halves anti-parallel
* The halves are 0.5 pF short of 10 pF in all, because the drawn wiring adds it: this
* section's own 0.33 pF, and 0.17 pF of the node-2 trunks that pole1 and pole3 run.
XCI1 n2ip n2in sky130_fd_pr__cap_mim_m3_1 w=38.71 l=38.71
XCI2 n2in n2ip sky130_fd_pr__cap_mim_m3_1 w=38.71 l=38.71

* from node 1: +G/2
XGI1 n1ip n1in n2ip n2in cmg2i vbt vbc vdd vss gm units=3
* from node 3: -G/2
XGI2 n3in n3ip n2ip n2in cmg2i vbt vbc vdd vss gm units=3
* gmx from Q
XGIX n2qn n2qp n2ip n2in cmg2i vbt vbc vdd vss gm units=16

* common-mode feedback (ip/cmfb.spice) with the node's lead capacitors
* The 7 pF caps meet at the amplifier's x, which carries no differential signal.
* They put 3.5 pF across the node, and the two node halves are shrunk to keep
* 10 pF in all. With the amplifier's Rz they put the lead zero near 1.1 MHz. The
* caps must grow with the number of load units on the node, because the pole at
* cmo falls as the load gates on cmg add up.
XCMI n2ip n2in xi cmo2i vcm vbt vbc vbf vdd vss cmfb
XCXI1 n2ip xi sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16
XCXI2 n2in xi sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16

* node 2q capacitor, two halves anti-parallel
XCQ1 n2qp n2qn sky130_fd_pr__cap_mim_m3_1 w=38.71 l=38.71
XCQ2 n2qn n2qp sky130_fd_pr__cap_mim_m3_1 w=38.71 l=38.71

* from node 1: +G/2
XGQ1 n1qp n1qn n2qp n2qn cmg2q vbt vbc vdd vss gm units=3
* from node 3: -G/2
XGQ2 n3qn n3qp n2qp n2qn cmg2q vbt vbc vdd vss gm units=3
* gmx from I
XGQX n2ip n2in n2qp n2qn cmg2q vbt vbc vdd vss gm units=16

* common-mode feedback with its lead capacitors, as on the I node
XCMQ n2qp n2qn xq cmo2q vcm vbt vbc vbf vdd vss cmfb
XCXQ1 n2qp xq sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16
XCXQ2 n2qn xq sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16

.ends pole2
