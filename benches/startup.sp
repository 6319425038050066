* bias start-up
* Models, cells, .temp and vdd come from the sign-off run.

.param up=1 tramp=1u ten=1u edge=0.5u enfrac=0.5 toff=1 ton=2

* supply and enable: en follows the supply through 1 kOhm, or steps with 1 ns edges
Vsup vdd 0 PWL(0 {up*vdd} {tramp} {vdd})
Ven en_drive 0 PWL(0 {up*vdd} {ten-edge} {enfrac*vdd} {ten} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
Ren en_drive en 1k

* trim at code 6: trim2 and trim1 held high with the supply, the rest low
Vtrim_high trim_high 0 PWL(0 {up*vdd} {tramp} {vdd})
Rt3 0 t3 1k
Rt2 trim_high t2 1k
Rt1 trim_high t1 1k
Rt0 0 t0 1k

Xbias en t0 t1 t2 t3 vbt vbc vbf vcm vdd 0 bias

* gate loads: 360 tail units, 360 cascode units, 40 sink units, 12 pair-sized gates on vcm
XMtail 0 vbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 mult=360 m=360 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcasc vdd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=360 m=360 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink 0 vbf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcm 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* conducting state for the operating point
.nodeset v(xbias.ref_gate_n)=0.9 v(xbias.ref_gate_p)={vdd-1.05} v(xbias.kick)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xbias.ref_rtop) v(vcm)

* operating point of the running reference, supply up at t = 0
op
echo "ref_op = $&v(xbias.ref_rtop)"
echo "vcm_op = $&v(vcm)"

* supply ramp 0 to vdd in 1 us
alterparam up=0
alterparam tramp=1u
alterparam ten=1u
alterparam edge=0.5u
reset
tran 10n 40u 0 50n
wrdata startup_ramp1.txt v(xbias.ref_rtop) v(vcm)
echo "event_ramp1_us = 1"

* supply ramp in 100 us
alterparam tramp=100u
alterparam ten=100u
alterparam edge=50u
reset
tran 10n 140u 0 200n
wrdata startup_ramp100.txt v(xbias.ref_rtop) v(vcm)
echo "event_ramp100_us = 100"

* supply up, en rises at 5 us
alterparam tramp=10n
alterparam ten=5u
alterparam edge=1n
alterparam enfrac=0
reset
tran 10n 45u 0 50n
wrdata startup_en_step.txt v(xbias.ref_rtop) v(vcm)
echo "event_en_step_us = 5"

* en 1-0-1 with 1 us low, long after start-up
alterparam tramp=10n
alterparam ten=10n
alterparam edge=5n
alterparam enfrac=0.5
alterparam toff=30u
alterparam ton=31u
reset
tran 10n 71u 0 50n
wrdata startup_en_101.txt v(xbias.ref_rtop) v(vcm)
echo "event_en_101_us = 31"
.endc
.end
