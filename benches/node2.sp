node2 bench: loss conductance of node 2 from an AC impedance run
* pole2 alone on the bias block at trim codes 0 and 15. Node 1, node 3 and node 2Q
* are held at v(vcm) by sources, so the real part of I/V at node 2I is its own loss:
* the sense pair and the outputs of the cells on it. node2_loss_us is the worse code.

* codes 0 and 15: every trim bit low, then every bit high
.param bits=0

* supply, en and the trim pins through 1 kOhm
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vtrim trim_s 0 {vdd*bits}
Rtrim3 trim_s trim3 1k
Rtrim2 trim_s trim2 1k
Rtrim1 trim_s trim1 1k
Rtrim0 trim_s trim0 1k
Xbias en trim0 trim1 trim2 trim3 vbt vbc vbf vcm vdd 0 bias

* the section, each node's CMFB line closed as in cbpf
Xdut n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cm2i cm2i cm2q cm2q
+ vcm vbt vbc vbf vdd 0 pole2

* held nodes: controlled sources, so vcm carries none of their current
Eh1ip n1ip 0 vcm 0 1
Eh1in n1in 0 vcm 0 1
Eh1qp n1qp 0 vcm 0 1
Eh1qn n1qn 0 vcm 0 1
Eh3ip n3ip 0 vcm 0 1
Eh3in n3in 0 vcm 0 1
Eh3qp n3qp 0 vcm 0 1
Eh3qn n3qn 0 vcm 0 1
Eh2qp n2qp 0 vcm 0 1
Eh2qn n2qn 0 vcm 0 1

* differential test current into node 2I
Iinj n2in n2ip dc 0 ac 1u

.control
set num_threads=1

* code 0
op
let offset = ((v(n2ip) + v(n2in)) / 2 - v(vcm)) * 1e3
echo "node2_cm_offset_code0_mv = $&offset"
ac lin 1 2meg 2meg
let admittance = 1u / (v(n2ip) - v(n2in))
let loss = real(admittance) * 1e6
let capacitance = imag(admittance) / (2 * pi * 2meg) * 1e12
echo "node2_loss_code0_us = $&loss"
echo "node2_cap_code0_pf = $&capacitance"
set loss_code0 = "$&loss"

* code 15
alterparam bits=1
reset
op
let offset = ((v(n2ip) + v(n2in)) / 2 - v(vcm)) * 1e3
echo "node2_cm_offset_code15_mv = $&offset"
ac lin 1 2meg 2meg
let admittance = 1u / (v(n2ip) - v(n2in))
let loss = real(admittance) * 1e6
let capacitance = imag(admittance) / (2 * pi * 2meg) * 1e12
echo "node2_loss_code15_us = $&loss"
echo "node2_cap_code15_pf = $&capacitance"

* the worse (larger) loss of the two codes
let worse = loss
if $loss_code0 > loss
  let worse = $loss_code0
end
echo "node2_loss_us = $&worse"
.endc
.end
