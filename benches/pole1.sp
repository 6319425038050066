pole1 bench: pole frequency of the first section alone, quadrature AC into node 2
* The section on the bias block at the reset code 6, its CMFB lines closed as in cbpf.
* Node 2 is driven in quadrature from the vcm pin through 1 kOhm. Node 1 carries what loads
* it in the filter: the V-I cells through the crossbars, the next section's input
* cells and the route to it.
.include ip/bias.spice
.include ip/gm.spice
.include ip/xbar.spice

* supply, en and trim code 6 through 1 kOhm
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vtrim21 trim21_s 0 {vdd}
Rtrim2 trim21_s trim2 1k
Rtrim1 trim21_s trim1 1k
Rtrim3 trim3 0 1k
Rtrim0 trim0 0 1k
Xbias en trim0 trim1 trim2 trim3 vbt vbc vbf vcm vdd 0 bias

Xdut n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn cm1i cm1i cm1q cm1q vcm vbt vbc vbf vdd 0 pole1

* node 2 in quadrature: I = 1, Q = -j (the wanted sideband)
Ecm cmx 0 vcm 0 1
Vsip sip cmx dc 0 ac 0.5 0
Vsin sin cmx dc 0 ac 0.5 180
Vsqp sqp cmx dc 0 ac 0.5 -90
Vsqn sqn cmx dc 0 ac 0.5 90
Rsip sip n2ip 1k
Rsin sin n2in 1k
Rsqp sqp n2qp 1k
Rsqn sqn n2qn 1k

* V-I cells at rest, onto node 1 through the crossbars
Rvip cmx vip 1k
Rvin cmx vin 1k
Rvqp cmx vqp 1k
Rvqn cmx vqn 1k
Xvii vip vin viip viin cm1i vbt vbc vdd 0 gm units=11
Xviq vqp vqn viqp viqn cm1q vbt vbc vdd 0 gm units=11
Rtm tm 0 1k
Xxbi viip viin n1ip n1in 0 vdd 0 xbar
Xxbq viqp viqn n1qp n1qn tm vdd 0 xbar

* next section's cells from node 1, their outputs and loads held where they sit in the filter
Xnxi n1ip n1in nxip nxin cm2i vbt vbc vdd 0 gm units=3
Xnxq n1qp n1qn nxqp nxqn cm2q vbt vbc vdd 0 gm units=3
Enxip nxip 0 vcm 0 1
Enxin nxin 0 vcm 0 1
Enxqp nxqp 0 vcm 0 1
Enxqn nxqn 0 vcm 0 1
Ecm2i cm2i 0 cm1i 0 1
Ecm2q cm2q 0 cm1q 0 1

* routes to the neighbouring sections and the V-I cells
Cw_n1ip n1ip 0 21f
Cw_n1in n1in 0 21f
Cw_n1qp n1qp 0 21f
Cw_n1qn n1qn 0 21f
Cw_cm1i cm1i 0 31f
Cw_cm1q cm1q 0 31f

.control
set num_threads=1
op
let offset = ((v(n1ip) + v(n1in)) / 2 - v(vcm)) * 1e3
echo "node1_cm_offset_mv = $&offset"
* coarse sweep over every centre the corners can give, then a fine one round its peak
ac lin 226 1meg 5.5meg
let response = mag(v(n1ip) - v(n1in) + j(v(n1qp) - v(n1qn)))
meas ac f_coarse max_at response
let f_low = f_coarse * 0.96
let f_high = f_coarse * 1.04
ac lin 321 $&f_low $&f_high
let response = mag(v(n1ip) - v(n1in) + j(v(n1qp) - v(n1qn)))
meas ac f_peak max_at response
let f0 = f_peak / 1e6
let error = (f_peak / 2meg - 1) * 100
echo "f0_mhz = $&f0"
echo "f0_err_pct = $&error"
.endc
.end
