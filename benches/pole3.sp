pole3 bench: pole frequency of the third section alone, quadrature AC into node 2
* The section on the bias block at the reset code 6, its CMFB lines closed as in cbpf.
* Node 2 is driven in quadrature from the vcm pin through 1 kOhm. Node 3 carries what
* loads it in the filter: pole2's input cells from node 3, the output buffers with the
* next stage's 1 pF a pin, and the routes to them.
.include ip/bias.spice
.include ip/gm.spice
.include ip/fvf.spice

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

Xdut n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cm3i cm3i cm3q cm3q vcm vbt vbc vbf vdd 0 pole3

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

* pole2's cells from node 3, their outputs and CMFB lines held where they sit in the filter
Xpvi n3in n3ip pvip pvin cm2i vbt vbc vdd 0 gm units=3
Xpvq n3qn n3qp pvqp pvqn cm2q vbt vbc vdd 0 gm units=3
Epvip pvip 0 vcm 0 1
Epvin pvin 0 vcm 0 1
Epvqp pvqp 0 vcm 0 1
Epvqn pvqn 0 vcm 0 1
Ecm2i cm2i 0 cm3i 0 1
Ecm2q cm2q 0 cm3q 0 1

* output buffers, each loop closed as in cbpf, onto the next stage's 1 pF and the route to the pin
Xbufip n3ip outip fbip fbip vbf vdd 0 fvf
Xbufin n3in outin fbin fbin vbf vdd 0 fvf
Xbufqp n3qp outqp fbqp fbqp vbf vdd 0 fvf
Xbufqn n3qn outqn fbqn fbqn vbf vdd 0 fvf
Cloadip outip 0 1p
Cloadin outin 0 1p
Cloadqp outqp 0 1p
Cloadqn outqn 0 1p
Cw_outip outip 0 6f
Cw_outin outin 0 6f
Cw_outqp outqp 0 6f
Cw_outqn outqn 0 6f

* routes to pole2 and the buffers
Cw_n3ip n3ip 0 21f
Cw_n3in n3in 0 21f
Cw_n3qp n3qp 0 21f
Cw_n3qn n3qn 0 21f

.control
set num_threads=1
op
let offset = ((v(n3ip) + v(n3in)) / 2 - v(vcm)) * 1e3
echo "node3_cm_offset_mv = $&offset"
* coarse sweep over every centre the corners can give, then a fine one round its peak
ac lin 226 1meg 5.5meg
let response = mag(v(n3ip) - v(n3in) + j(v(n3qp) - v(n3qn)))
meas ac f_coarse max_at response
let f_low = f_coarse * 0.96
let f_high = f_coarse * 1.04
ac lin 321 $&f_low $&f_high
let response = mag(v(n3ip) - v(n3in) + j(v(n3qp) - v(n3qn)))
meas ac f_peak max_at response
let f0 = f_peak / 1e6
let error = (f_peak / 2meg - 1) * 100
echo "f0_mhz = $&f0"
echo "f0_err_pct = $&error"
.endc
.end
