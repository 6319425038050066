pole2 bench: resonance frequency of the second section alone, quadrature AC into node 1
* The section on the bias block at the reset code 6, its CMFB lines closed as in cbpf.
* Node 1 is driven in quadrature from the vcm pin through 1 kOhm and node 3 is held at
* v(vcm), so node 2 rings alone at its gmx / C. Node 2 carries what loads it in the
* filter: the input cells of pole1 (from node 2, 6 units) and of pole3 (6 units) and
* the routes to them.
.include ip/bias.spice
.include ip/gm.spice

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

Xdut n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cm2i cm2i cm2q cm2q
+ vcm vbt vbc vbf vdd 0 pole2

* node 1 in quadrature: I = 1, Q = -j (the wanted sideband)
Ecm cmx 0 vcm 0 1
Vsip sip cmx dc 0 ac 0.5 0
Vsin sin cmx dc 0 ac 0.5 180
Vsqp sqp cmx dc 0 ac 0.5 -90
Vsqn sqn cmx dc 0 ac 0.5 90
Rsip sip n1ip 1k
Rsin sin n1in 1k
Rsqp sqp n1qp 1k
Rsqn sqn n1qn 1k

* node 3 held: controlled sources, so vcm carries none of their current
Eh3ip n3ip 0 vcm 0 1
Eh3in n3in 0 vcm 0 1
Eh3qp n3qp 0 vcm 0 1
Eh3qn n3qn 0 vcm 0 1

* the neighbours' cells from node 2, their outputs and CMFB lines held where they sit in the filter
Xpvi n2in n2ip pvip pvin cmpi vbt vbc vdd 0 gm units=6
Xpvq n2qn n2qp pvqp pvqn cmpq vbt vbc vdd 0 gm units=6
Xnxi n2ip n2in nxip nxin cmni vbt vbc vdd 0 gm units=6
Xnxq n2qp n2qn nxqp nxqn cmnq vbt vbc vdd 0 gm units=6
Epvip pvip 0 vcm 0 1
Epvin pvin 0 vcm 0 1
Epvqp pvqp 0 vcm 0 1
Epvqn pvqn 0 vcm 0 1
Enxip nxip 0 vcm 0 1
Enxin nxin 0 vcm 0 1
Enxqp nxqp 0 vcm 0 1
Enxqn nxqn 0 vcm 0 1
Ecmpi cmpi 0 cm2i 0 1
Ecmpq cmpq 0 cm2q 0 1
Ecmni cmni 0 cm2i 0 1
Ecmnq cmnq 0 cm2q 0 1

* routes to the neighbouring sections
Cw_n2ip n2ip 0 41f
Cw_n2in n2in 0 41f
Cw_n2qp n2qp 0 41f
Cw_n2qn n2qn 0 41f

.control
set num_threads=1
op
let offset = ((v(n2ip) + v(n2in)) / 2 - v(vcm)) * 1e3
echo "node2_cm_offset_mv = $&offset"
* coarse sweep over every centre the corners can give, then a fine one round its peak
ac lin 226 1meg 5.5meg
let response = mag(v(n2ip) - v(n2in) + j(v(n2qp) - v(n2qn)))
meas ac f_coarse max_at response
let f_low = f_coarse * 0.96
let f_high = f_coarse * 1.04
ac lin 321 $&f_low $&f_high
let response = mag(v(n2ip) - v(n2in) + j(v(n2qp) - v(n2qn)))
meas ac f_peak max_at response
let f0 = f_peak / 1e6
let error = (f_peak / 2meg - 1) * 100
echo "f0_mhz = $&f0"
echo "f0_err_pct = $&error"
.endc
.end
