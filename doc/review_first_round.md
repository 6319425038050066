# Design review: findings and where they are shown

The plan was reviewed by reading before any circuit existed (findings R1 to R11). Each
row names the run that shows the finding closed, or says that it is not shown yet and
why. Runs are named as configuration, bench and corner; `sim` means
`signoff sim signoff/cbpf.toml BENCH --corner C`, and `CI` the whole `signoff run` of
.ci/run.

| finding | fix in the design | test or run | result |
|---|---|---|---|
| R1 several CMFB loops on one node | one CMFB amplifier per node in each pole file, driving the load gates of every cell on the node; the V-I cells' loads take node 1's line | stab bench (Middlebrook probe in each node's single loop, codes 0 and 15) | Met: one loop per node, worst 64.3 deg at tt, 63.1 at ss, 63.6 at ff, codes 0 and 15 (CI). Load currents of each cell under the 10 mismatch samples are not checked yet. |
| R2 trim span sized at the wrong temperature | 4-bit pseudo-exponential DAC, 1.077 current ratio a code, reset code 8 | ac bench prints the searched code at every corner; `make gmcode` (docs/gmcode_tt.md) | Searched codes 7 (tt), 13 (ss), 0 (ff, with -1.55 % at 27 C, inside the row). f0 step 3.69 to 3.87 % a code at tt, Gm span 1.742 (make gmcode). The span sits just under the plan's 1.75, and ff trims to the end of the range. |
| R3 degeneration changes the trim law | every cell is a repeat of one unit, so Gm per unit follows one law at every code | `make gmcode`: Gm per unit of 3, 6, 12 and 16 unit cells at codes 0 to 15 | Met: Gm per unit of all four sizes equal to 0.000 % at every code (make gmcode). The plain l=4 pair now has no degeneration at all, the same (none) in every cell. Ripple at codes 0 and 15 is not run. |
| R4 IM3 budget not closed | cells degenerated alike; remedies tried in the plan's order (docs/notes.md) | im3 bench at tt, ss, ff, and at ss 85 C (own row im3_ss_hot) | Missed: -27.4 dBc at tt, -23.9 at ss, -28.2 at ff (CI); -32.8 dBc at ss, 85 C. Three attempts recorded; the row is pending. The run at ss with code 15 is not made. |
| R5 noise referral 3 dB optimistic | referral by sqrt(\|A_I\|^2 + \|A_Q\|^2) from two AC runs | noise bench; tests/test_measure.py::test_noise_referral_by_both_input_pairs | Referral in place and tested. The row misses: 133.6 uVrms at ss, 85 C (CI), pending. |
| R6 noise bench at the reset code | every performance bench searches the code at 27 C, 1.8 V and holds it | noise bench prints its code | Met: the noise run prints code 13 at ss (CI). |
| R7 no headroom for the input pair at ss, -40 C, 1.7 V | internal vcm from a replica of the pair over a tail, exported on the vcm pin; crossbar PMOS wells on their node; fvf sized at that level | `make optable` (docs/optable_ss_code15.md); tmode and chan at ss | No device flagged at ss, -40 C, 1.7 V, code 15; least margin +25 mV, the loads of pole 1 (make optable, docs/optable_ss_code15.md). chan at ss 46.9 dB (CI); tmode at ss 43.8 dB (sim tmode at ss). |
| R8 chan bench puts no signal on Q | quadrature tones, the image tone 10 dB larger, applied one after the other, each normalised to its input | chan bench at every corner | Met: 43.6 dB at tt, 46.9 at ss, 40.6 at ff (CI). The planted fault that swaps the Q crossbar is not built yet (pending). |
| R9 start-up figure undefined on a slow ramp | last exit from the 5 % band of a known conducting state, floored at 0; a record that ends outside the band counts as its whole length | startup bench; tests/test_measure.py (settles after, before, never, late excursion) | Met: 2.8 us at tt, 5.0 at ss, 1.9 at ff (CI); the four settling tests pass. |
| R10 node-2 loss spends the ripple budget twice | fc 0.75 MHz, one 2 MOhm sense pair per node, input-driven NMOS cascodes and cascoded PMOS loads | ac bench ripple at tt | Ripple 0.545 dB at tt (CI). Node-2 loss is estimated from the cells' output conductance (about 0.5 uS); the AC impedance run that prints it is not made. |
| R11 trim temperature not checked | the search reads the temperature back from a bench resistor and fails unless it is 27 C | ac bench log line search_temp_c | Every search prints search_temp_c = 27 (CI logs); tests/test_spice.py::test_trim_search_fails_at_a_wrong_temperature fails the search on a planted -40 C. |
