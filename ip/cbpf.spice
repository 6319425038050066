* cbpf top level

* closed filter: every loop-break pair joined by net name
.subckt cbpf inip inin inqp inqn outip outin outqp outqn vcm en tm trim0 trim1 trim2 trim3 vdd vss
Xcore inip inin inqp inqn outip outin outqp outqn vcm en tm trim0 trim1 trim2 trim3 vdd vss
+ cm1i cm1i cm1q cm1q cm2i cm2i cm2q cm2q cm3i cm3i cm3q cm3q
+ fbip fbip fbin fbin fbqp fbqp fbqn fbqn cbpf_core
.ends cbpf

* filter with its feedback loops brought out for the stability bench
.subckt cbpf_core inip inin inqp inqn outip outin outqp outqn vcm en tm trim0 trim1 trim2 trim3 vdd vss
+ cmo1i cmg1i cmo1q cmg1q cmo2i cmg2i cmo2q cmg2q cmo3i cmg3i cmo3q cmg3q
+ fbo_ip fbi_ip fbo_in fbi_in fbo_qp fbi_qp fbo_qn fbi_qn

* bias, trim DAC and common-mode level
Xbias en trim0 trim1 trim2 trim3 vbt vbc vbf vcm vdd vss bias

* input V-I cells (2G x 11/12), loads on node 1's CMFB line
* Every node swings 11/12 of the prototype's voltage: 1.5 dB less IM3 from the inner
* cells for 0.76 dB more input-referred noise and 0.76 dB less passband gain.
Xvii inip inin viip viin cmg1i vbt vbc vdd vss gm units=11
Xviq inqp inqn viqp viqn cmg1q vbt vbc vdd vss gm units=11

* crossbars: the I copy is tied straight so both paths see the same switches
Xxbi viip viin n1ip n1in vss vdd vss xbar
Xxbq viqp viqn n1qp n1qn tm vdd vss xbar

* pole sections
Xpole1 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn cmo1i cmg1i cmo1q cmg1q vcm vbt vbc vbf vdd vss pole1
Xpole2 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cmo2i cmg2i cmo2q cmg2q vcm vbt vbc vbf vdd vss pole2
Xpole3 n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn cmo3i cmg3i cmo3q cmg3q vcm vbt vbc vbf vdd vss pole3

* output buffers
Xbufip n3ip outip fbo_ip fbi_ip vbf vdd vss fvf
Xbufin n3in outin fbo_in fbi_in vbf vdd vss fvf
Xbufqp n3qp outqp fbo_qp fbi_qp vbf vdd vss fvf
Xbufqn n3qn outqn fbo_qn fbi_qn vbf vdd vss fvf

* wire loads: 1 fF + 0.1 fF/um of estimated route
* bias lines run the length of the three sections (1000 um)
Cw_vbt vbt vss 101f
Cw_vbc vbc vss 101f
Cw_vbf vbf vss 101f
Cw_vcm vcm vss 101f
* input pins to the V-I cells (100 um)
Cw_inip inip vss 11f
Cw_inin inin vss 11f
Cw_inqp inqp vss 11f
Cw_inqn inqn vss 11f
* V-I outputs through the crossbars (50 um)
Cw_viip viip vss 6f
Cw_viin viin vss 6f
Cw_viqp viqp vss 6f
Cw_viqn viqn vss 6f
* node nets between neighbouring sections (200 um)
Cw_n1ip n1ip vss 21f
Cw_n1in n1in vss 21f
Cw_n1qp n1qp vss 21f
Cw_n1qn n1qn vss 21f
Cw_n2ip n2ip vss 41f
Cw_n2in n2in vss 41f
Cw_n2qp n2qp vss 41f
Cw_n2qn n2qn vss 41f
Cw_n3ip n3ip vss 21f
Cw_n3in n3in vss 21f
Cw_n3qp n3qp vss 21f
Cw_n3qn n3qn vss 21f
* node 1 CMFB lines reach the V-I cells (300 um)
Cw_cmg1i cmg1i vss 31f
Cw_cmg1q cmg1q vss 31f
* outputs to the pins (50 um)
Cw_outip outip vss 6f
Cw_outin outin vss 6f
Cw_outqp outqp vss 6f
Cw_outqn outqn vss 6f
* control pins (200 um)
Cw_en en vss 21f
Cw_tm tm vss 21f
Cw_trim0 trim0 vss 21f
Cw_trim1 trim1 vss 21f
Cw_trim2 trim2 vss 21f
Cw_trim3 trim3 vss 21f
.ends cbpf_core
