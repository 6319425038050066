* pole section 3
.subckt pole3 n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cmo3i cmg3i cmo3q cmg3q vcm vbt vbc vbf vdd vss

* node 3i capacitor, two halves anti-parallel
* The halves are 0.48 pF short of 10 pF in all, because the drawn wiring adds it: this
* section's own 0.40 pF, and 0.08 pF of the node-3 trunks that pole2 runs.
XCI1 n3ip n3in sky130_fd_pr__cap_mim_m3_1 w=38.80 l=38.80
XCI2 n3in n3ip sky130_fd_pr__cap_mim_m3_1 w=38.80 l=38.80

* from node 2: +G
XGI1 n2ip n2in n3ip n3in cmg3i vbt vbc vdd vss gm units=6
* load termination G
XGI2 n3in n3ip n3ip n3in cmg3i vbt vbc vdd vss gm units=6
* gmx from Q
XGIX n3qn n3qp n3ip n3in cmg3i vbt vbc vdd vss gm units=16

* common-mode feedback (ip/cmfb.spice) with the node's lead capacitors
* The 7 pF caps meet at the amplifier's x, which carries no differential signal.
* They put 3.5 pF across the node, and the two node halves are shrunk to keep
* 10 pF in all. With the amplifier's Rz they put the lead zero near 1.1 MHz. The
* caps must grow with the number of load units on the node, because the pole at
* cmo falls as the load gates on cmg add up.
XCMI n3ip n3in xi cmo3i vcm vbt vbc vbf vdd vss cmfb
XCXI1 n3ip xi sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16
XCXI2 n3in xi sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16

* node 3q capacitor, two halves anti-parallel
XCQ1 n3qp n3qn sky130_fd_pr__cap_mim_m3_1 w=38.80 l=38.80
XCQ2 n3qn n3qp sky130_fd_pr__cap_mim_m3_1 w=38.80 l=38.80

* from node 2: +G
XGQ1 n2qp n2qn n3qp n3qn cmg3q vbt vbc vdd vss gm units=6
* load termination G
XGQ2 n3qn n3qp n3qp n3qn cmg3q vbt vbc vdd vss gm units=6
* gmx from I
XGQX n3ip n3in n3qp n3qn cmg3q vbt vbc vdd vss gm units=16

* common-mode feedback with its lead capacitors, as on the I node
XCMQ n3qp n3qn xq cmo3q vcm vbt vbc vbf vdd vss cmfb
XCXQ1 n3qp xq sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16
XCXQ2 n3qn xq sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16

.ends pole3
