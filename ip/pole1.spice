* pole section 1
.subckt pole1 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn cmo1i cmg1i cmo1q cmg1q vcm vbt vbc vbf vdd vss

* node 1i capacitor, two halves anti-parallel
* The halves are 0.5 pF short of 10 pF in all, because the drawn wiring adds it: this
* section's own 0.4 pF, and 0.1 pF of pole2's trunks of node 1 beside its node-2 trunks.
XCI1 n1ip n1in sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35
XCI2 n1in n1ip sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35

* source termination G
XGI1 n1in n1ip n1ip n1in cmg1i vbt vbc vdd vss gm units=6
* from node 2: -G
XGI2 n2in n2ip n1ip n1in cmg1i vbt vbc vdd vss gm units=6
* gmx from Q
XGIX n1qn n1qp n1ip n1in cmg1i vbt vbc vdd vss gm units=16

* common-mode feedback (ip/cmfb.spice) with the node's lead capacitors
* The 9 pF caps meet at the amplifier's x, which carries no differential signal.
* They put 4.5 pF across the node, and the two node halves are shrunk to keep
* 10 pF in all. With the amplifier's Rz they put the lead zero near 0.9 MHz. The
* caps must grow with the number of load units on the node, because the pole at
* cmo falls as the load gates on cmg add up.
XCMI n1ip n1in xi cmo1i vcm vbt vbc vbf vdd vss cmfb
XCXI1 n1ip xi sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
XCXI2 n1in xi sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08

* node 1q capacitor, two halves anti-parallel
XCQ1 n1qp n1qn sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35
XCQ2 n1qn n1qp sky130_fd_pr__cap_mim_m3_1 w=35.35 l=35.35

* source termination G
XGQ1 n1qn n1qp n1qp n1qn cmg1q vbt vbc vdd vss gm units=6
* from node 2: -G
XGQ2 n2qn n2qp n1qp n1qn cmg1q vbt vbc vdd vss gm units=6
* gmx from I
XGQX n1ip n1in n1qp n1qn cmg1q vbt vbc vdd vss gm units=16

* common-mode feedback with its lead capacitors, as on the I node
XCMQ n1qp n1qn xq cmo1q vcm vbt vbc vbf vdd vss cmfb
XCXQ1 n1qp xq sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
XCXQ2 n1qn xq sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08

.ends pole1
