Design review
=============

Each change of architecture in cbpf was reviewed before it was built, by reading and
by concrete failing cases worked through it, independently of its design. This page
keeps every finding with its severity, the fix (or the reason for none) and the run
that shows where it stands. Runs are named as configuration, bench and corner:
``sim B at C`` is ``signoff sim signoff/cbpf.toml B --corner C``, ``CI`` is the whole
``signoff run`` of .ci/run, and make targets are named as such.

The plan
--------

The plan was reviewed by reading, before any circuit existed (R1 to R11).

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1: several CMFB loops share one node, so a probe in one loop reads
       T_i/(1 + the others) and a few mV of amplifier offset drive a small cell's
       loads out of range.
     - high
     - One CMFB amplifier per node in each pole file, driving the load gates of
       every cell on the node; the V-I cells' loads take node 1's line.
     - stab bench, each node's single loop at codes 0 and 15 (CI). ``make
       mismatch``, 10 samples at tt (code 8) and ss (code 14): every load carries
       0.953 to 1.045 of half its tail, and no device leaves saturation
       (doc/optable_mismatch.md).
   * - R2: the trim span was sized at the corners' own temperatures, while the
       code is chosen at 27 C.
     - high
     - 4-bit pseudo-exponential DAC, 1.077 current ratio a code, reset code 8
       re-centred so that f0 at tt lies between -3 % and 0 % (finding F3).
     - ac bench prints the searched code at every corner (CI); ``make gmcode``:
       Gm span 1.744 from code 0 to 15 (doc/gmcode_tt.md). With the reference
       resistor widened and the reset code at 6 the span reaches the crossings
       of passives against transistors (V1 to V3 below; signoff/crossings.toml).
   * - R3: degeneration changes the trim law, so gmx/G and the passband gain drift
       with the code.
     - medium
     - Every cell is a repeat of one undegenerated unit, so Gm per unit follows one
       law at every code.
     - ``make gmcode``: Gm per unit of 3, 6, 12 and 16 unit cells equal at every
       code. ``sim ac at tt --at code=0,15``: ripple over 0.75 to 1.25 f0 of 0.566
       and 0.557 dB against 0.555 dB at the searched code, on the schematic
       (doc/corners.md).
   * - R4: the IM3 budget is not closed; overdrive is lowest at ss, -40 C.
     - high
     - Remedies tried in the plan's order (doc/notes.md, In-band IM3).
     - im3 bench at every corner (CI) and at ss, 85 C (row im3_ss_hot). The row
       misses after three recorded attempts and is pending. ``sim im3 at ss
       --at code=15`` with pole1 extracted: -25.05 dBc at -40 C and -33.48 dBc at
       85 C, 1.6 and 1.1 dB better than the searched code 14 (doc/corners.md).
   * - R5: dividing the I-output noise by the quadrature gain is 3 dB optimistic.
     - medium
     - Referral by sqrt(\|A_I\|^2 + \|A_Q\|^2) from two AC runs.
     - noise bench; tests/test_measure.py::test_noise_referral_by_both_input_pairs.
       The row misses and is pending.
   * - R6: the noise bench at the reset code measures the skirt at ss, 85 C.
     - medium
     - Every performance bench searches the code at 27 C, 1.8 V and holds it.
     - noise bench prints its code (CI).
   * - R7: no headroom for the input pair at ss, -40 C, 1.7 V with the input
       common mode at vdd/2.
     - high
     - Internal vcm from a replica of the pair over a tail, exported on the vcm
       pin; crossbar PMOS wells on their node; fvf sized at that level.
     - ``make optable`` (doc/optable_ss_code15.md); tmode and chan at ss.
   * - R8: the chan bench puts no signal on Q, so a crossbar that flips the
       sideband passes.
     - high
     - Wanted and image tones one after the other, the image tone 10 dB larger,
       each output normalised to its own input.
     - chan bench at every corner (CI). The planted fault xbar_q_crossed fails
       the reset bench's row channel_reset (-75.3 dB at tt), since the trim search
       of every other performance bench errors on it.
   * - R9: the start-up figure is undefined on a slow ramp.
     - medium
     - Last exit from the 5 % band of a known conducting state, floored at 0; a
       record that ends outside the band counts as its whole length.
     - startup bench (CI); tests/test_measure.py settling cases. The planted fault
       bias_startup_gate fails the startup row.
   * - R10: node-2 loss spends the ripple budget twice.
     - medium
     - fc 0.75 MHz, one 2 MOhm sense pair per node, input-driven cascodes and
       cascoded loads.
     - ac ripple at tt (CI). Row node2_loss at every corner (CI), the worse of
       codes 0 and 15 against the 1.1 uS budget: 0.533 and 0.525 uS at tt and ss,
       1.825 uS at ff, code 15 (0.412 uS at code 0, which ff searches), listed in
       signoff/pending (doc/corners.md).
   * - R11: a trim search that silently ran at the wrong temperature would pass the
       held-code row untested.
     - medium
     - The search reads its temperature back from a bench resistor and fails
       unless it is 27 C.
     - search_temp_c in every log (CI);
       tests/test_spice.py::test_trim_search_fails_at_a_wrong_temperature.

The benches
-----------

The second round read the plan and the specification against the built circuit and
its benches. Every case held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - A bias that falls into its zero-current state after en 1-0-1 settles at its
       own leakage, so a band around the run's final current passes it.
     - high
     - The band is taken around the reference of a known conducting operating
       point at the same corner and code, for the reference and for vcm; a record
       that ends outside the band counts as its whole length, and every record runs
       at least 25 us past its event.
     - startup bench, row startup, every corner (CI).
   * - With both tones applied at once, a dead Q input turns the image tone into
       wanted signal, and the bench reads better than the ideal filter.
     - high
     - The wanted and image tones run one after the other; for the image tone the
       output at +2 MHz and at -2 MHz both count.
     - chan bench, row channel, every corner (CI).
   * - The slow corner is tighter at 85 C than at -40 C: constant gm raises the
       overdrive and tail current as mobility falls, and the PMOS load stack ran out
       of room at ss, 85 C, 1.7 V, code 15.
     - high
     - vcm follows a replica of the pair; wider PMOS load and cascode units;
       headroom checked at ss and ff, both temperatures, codes 0 and 15.
     - row im3_ss_hot (CI); ``make optable``.
   * - Power measured at the reset code understates the trimmed filter's current.
     - medium
     - The chan bench searches the code first, starts at the reset code from the
       supply ramp, switches to the searched code and averages the supply power
       after that.
     - chan bench, row power at tt (CI).

The first build
---------------

The review of the first whole filter on transistors (F1 to F6).

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - F1: at ss, -40 C, 1.7 V, code 13 the IM3 reads -40.7 dBc at node 1, -29.9
       at node 2 and -23.8 at node 3; halving both tones improves it by 12 dB each
       time, so it is weak third-order distortion set by node 2's gmx cells and
       node 3's own cells.
     - high
     - None. The model gives each cell group's IM3 alone (datasheet, Behavioural
       model): the gmx cells of nodes 3, 1 and 2 lead, and their products add
       coherently. Re-scaling node 2 on the model trades IM3 against noise dB for
       dB (doc/model_scaling.md, ``make whatif``), so a scale cannot meet both; the
       cell needs more linearity per unit of current when cold. The row stays
       pending.
     - im3 bench prints each node's IM3 as figures. ``sim im3 at ss``, pole1
       extracted: -39.10, -28.80 and -23.46 dBc at nodes 1, 2 and 3, -23.43 dBc at
       the output (doc/corners.md).
   * - F2: noise is set by the cells' noise per unit of Gm, not by the process.
     - high
     - None. On the model, node 2's gmx cells give 57 % of the input noise at
       every corner, because node 2 swings 2/3 of the prototype's voltage and takes
       its signal through cells of G/3; scaling node 2 to 1 lowers the noise to 101
       uVrms at ss, 85 C on the model but costs 2.9 dB of IM3 (doc/model_scaling.md),
       which the row im3_ss_hot cannot spare. The row stays pending.
     - ``sim noise at tt,ss`` (85 C, schematic): 134.8 uVrms at tt and 134.2 at
       ss (doc/corners.md).
   * - F3: the trim range is used up at ff: f0 before trim +29.5 % and code 0.
     - medium
     - Code 8 re-centred: 10/16 of the reference current into the coarse stage.
     - sim ac at tt, ss, ff: f0 before trim -1.22, -20.97 and +23.81 %, searched
       codes 8, 14 and 2.
   * - F4: runs the first review still owes (R1, R3, R4, R10, crossings).
     - medium
     - The runs are made.
     - doc/corners.md: R1, R3, R4, R10 as above; ``make crossings`` at four
       crossings. Every block works at every crossing; f0 misses its rows at the
       two crossings of passives against transistors (L1, L2), listed in
       signoff/pending.
   * - F5: two documentation folders with two review tables.
     - low
     - docs/ merged into doc/; one review table (this page).
     - This page.
   * - F6: fvf and xbar use fingers, which pick a wrong model bin in this kit.
     - medium
     - Every fvf and crossbar device is a repeated unit (m and mult), never nf.
     - sim stab and tmode at tt, ss, ff: fvf margin 66.8 deg worst, tmode 44.0 dB
       worst.

The re-centred code and the pole1 floorplan
-------------------------------------------

The re-centred reset code (F3) and the floorplan and matching of pole1
(doc/layout.md) were reviewed before pole1 was drawn. The ac bench was run in a copy
with two more corners: ff devices with high R and C (ffhi) and ss devices
with low R and C (sslo).

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - L1: at ffhi f0 needs 1.794 times the span between ffhi and sslo, against
       the DAC's 1.742: ffhi trims to code 15 at -2.33 %, and 4 of 10 mismatch
       samples miss the +-2.5 % row (worst -5.37 %; held at 85 C, 1.7 V, -8.50 %).
       The transistor corner moves Gm R by about 6 %, and the bias mismatch gives
       f0 a sigma of 1.94 % at a fixed code.
     - high
     - The reference resistor is w=1.41, so the poly CD of the transistor
       corner no longer moves Gm (the process part was the resistor, not the
       core's density; doc/notes.md), the mirror units are larger for matching,
       and the reset code is 6 (review V1 to V3).
     - CI, signoff/crossings.toml: after trim at 27 C every one of 10 samples at
       both crossings inside +-2.5 %, and with the code held inside +-7 %.
   * - L2: f0 at the reset code leaves +-30 % at sslo (+34.5 %, +36.1 % at -40 C,
       1.9 V) and at ff, -40 C, 1.9 V in 3 of 10 samples (+33.2 %).
     - medium
     - As L1.
     - CI, signoff/crossings.toml, row crossing_f0_pretrim at ss devices with
       low R and C (1.7 and 1.9 V) and ff devices with high R and C.
   * - L3: a load n-well drawn apart from the deep n-well's ring fails Magic's
       nwell.7 (4.5 um), which the KLayout deck does not check.
     - medium
     - The load n-well of a row and the deep n-well's ring are one n-well.
     - ``signoff run signoff/pole1.toml``: drc passes in both decks (CI).
   * - L4: Magic extracts a bent res_high_po as its centre line less one width a
       U-turn, so a serpentine sized by its centre line fails LVS above 57 turns.
     - low
     - The sense resistors are 40 straight segments of 50.2 um joined in li, so
       no leg is bent.
     - ``signoff run signoff/pole1.toml``: lvs matches (CI).
   * - L5: doc/layout.md called the section mirror-symmetric and the I and Q
       centroids equal within a row, and left out the bypass capacitors and the
       zero resistor.
     - low
     - doc/layout.md corrected.
     - doc/layout.md.

Checked and found sound in this round: the CMFB and fvf margins, start-up, test
mode and IM3 at the ss and ff crossings of temperature and supply; the isolated
p-well's body, which Magic ties to the island's tap; the anti-parallel capacitor
halves in LVS; and the I/Q wiring budget, where 100 fF more on one node pair costs
0.6 dB of image rejection.

The control logic
-----------------

logic/fctl.sv was reviewed as written, before any bench or flow used it, by Icarus
cases worked through it cycle by cycle, its Yosys synthesis, a trial of the stock
flow at both corners, and a d_cosim deck in ngspice (C1 to C6).

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1: en_i falls while ready_o is high. en_o falls on the next edge, but
       ready_o stays high for one more clock (62.5 ns, also in d_cosim), because
       it was computed from en_o before that edge. A one-cycle low glitch on en_i
       does the same.
     - medium
     - ready_o is computed from the synchronised en as well as en_o, so it falls
       on the same edge as en_o.
     - ctrl bench, whose reference model drops ready with en: 131 failing
       cycles on the RTL before the fix, none after (CI, row ctrl_bench).
   * - C2: with SETTLE_CYCLES above START_CYCLES (64 and 128), the counter is
       sized from START_CYCLES alone and 128 truncates to 0, so ready_o returns
       one cycle after a trim change.
     - medium
     - The counter is sized from the larger of the two counts.
     - Icarus run of the review's case at 64/128 and 320/512 on the fixed RTL:
       ready_o returns after 129 and 513 cycles.
   * - C3: START_CYCLES = 0 does not elaborate (a counter of zero bits).
     - low
     - As C2: the width counts two more than the larger count.
     - Elaboration at START_CYCLES = 0 in Icarus.
   * - C4: a change on the cycle where the start-up count is exactly
       SETTLE_CYCLES leaves ready_o 128 cycles later (8.000 us), against 129 on
       every other path.
     - low
     - The settle count is reloaded when the count is at or below SETTLE_CYCLES.
     - Review sweep of a change at every start-up cycle on the fixed RTL: 129 to
       320 cycles, none early. ctrl bench: 41 failing cycles before the fix, none
       after (CI, row ctrl_bench).
   * - C5: trim bits whose edges are two or more clocks apart pass an
       intermediate code (8 to 7 shows 9 for 125 ns).
     - low
     - None in the logic: the two-sample rule holds for skew within one clock
       period, which the datasheet states for the trim pins. A three-sample rule
       still fails at three clocks.
     - The datasheet's pin table. The review's case at two clocks still fails,
       as expected.
   * - C6: with rst_n held low from t = 0 and no clock yet, the outputs stay
       unknown in Icarus (0 in d_cosim) until the first edge, because an
       asynchronous reset needs an edge.
     - low
     - None in the logic. The reset test drives rst_n from unknown to low at
       20 ns and counts unknown outputs from then on. The tmode deck holds rst_n
       low while its clock starts, so the first clock edge (31 ns) resets fctl,
       long before the tm edge.
     - ctrl reset test (CI, row ctrl_reset); tmode bench, whose tm pin must rise
       within three clocks of tm_i and hold its level in both windows (CI, row
       test_mode).

One more fault was found afterwards by the ctrl testbench, whose reference model was
written from the behaviour alone:

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C7: the first synchroniser stage reset to code 0 while the rest reset to
       code 8, so after reset one sample of code 0 counted as agreeing. With
       trim_i at 0 for one clock after reset and then 5, trim_o read 0 for two
       clocks before 5.
     - medium
     - The first stage resets to the reset code as well.
     - ctrl bench: 14 failures before the fix, 0 after (``signoff sim
       signoff/cbpf.toml ctrl``; CI, row ctrl_bench).

Checked and found sound: start-up 321 cycles after en_o (20.06 us at 16 MHz, also
in d_cosim); every trim or tm change during start-up and settling; one-cycle trim
glitches rejected; 70,000 enabled cycles with no wrap; en 1-0-1 during start-up;
Yosys synthesis clean with 32 flip-flops; d_cosim with one input and one output
vector, whose multi-bit ports are most significant bit first.

The quieter unit and the node scale
-----------------------------------

The gm unit with degenerated loads (w=16 l=1 PMOS over 14 kOhm of res_high_po, the
same in the CMFB output replicas) and the node scale of 11/12 on every node were
reviewed before they were built, on scratch copies of the netlists on the schematic,
and on a copy of the project tree for the 11-unit V-I cells (U1 to U2, S1 to S2).

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - U1: at ss, 85 C, 1.7 V, code 14 (the code searched at ss, held hot), mismatch
       samples put load cascodes of nodes 2 and 3 in triode with no signal (-17 mV
       in one sample, +47 mV without mismatch) and the CMFB error pair to -49 mV. At
       the signal's peaks (0.093 V a side) the cascodes sit near -46 mV even without
       mismatch.
     - medium
     - The CMFB error amplifier's diodes and mirror are w=8 l=0.5, the load
       resistor 11 kOhm instead of 14, and the cascode level 20 mV higher (XRbc
       l=8.2). The stack's room at 1.7 V when hot is what remains (doc/notes.md).
     - ``make mismatch`` (doc/optable_mismatch.md), ss, 85 C, 1.7 V, code 14,
       seeds 1 to 10: 18 devices leave saturation in some sample (load cascodes
       -13 mV worst, output buffer followers -26 mV), no error pair; the design
       before the change had 30 (cascodes -33 mV, error pair -59 mV).
   * - U2: node 2's loss at code 15 when hot is over the plan's 1.1 uS: 1.19 uS at
       ss, 85 C, 1.7 V (1.27 uS before the change). At ff, 85 C, 1.7 V, code 15 with
       low R every load cascode is in triode (-64 mV) and the loss is 5.89 uS.
     - medium (ss), low (ff)
     - None in this change, which lowers the loss. The trim never selects code 15
       with ff devices and low R (codes 1 and 2), and with high R code 15 leaves
       the cascodes +263 mV. A cascode level that follows the code belongs to the
       re-centring of the bias.
     - node2 bench copies at codes 14 and 15 (review run): 0.71 uS at ss, 85 C,
       code 14 (0.78 uS before). ``make optable`` (doc/optable_ff_hot_code15.md):
       load cascodes -61 mV at ff, 85 C, 1.7 V, code 15.
   * - S1: f0 moves up about 0.9 %: before trim +25.48 % at ff (+24.59 % before) and
       +29.10 % at ff, -40 C, 1.9 V; the ff search falls from code 2 to 1, and one
       mismatch sample to code 0, the end of the range (schematic).
     - low
     - The node-1 capacitor halves are sized again with the redraw of pole1
       (35.66 um), which adds the longer trunks' wiring.
     - CI, pole1 extracted: ff trims to code 2 again, f0 before trim +23.63 % at
       ff, every image rejection sample at ff on codes 1 to 3.
   * - S2: the IM3 row, missed and pending, moves further off: -21.97 dBc at ss,
       -40 C (-23.5 before) and -31.67 dBc at ss, 85 C (row im3_ss_hot, met).
     - medium
     - None: the noise row needs the swing at node 2, and the scale is chosen on
       the model (doc/model_scaling.md). Recorded as IM3 attempt 5 in
       doc/notes.md and in signoff/pending.
     - CI, pole1 extracted: -25.3, -21.8 and -27.9 dBc at tt, ss and ff, -31.5 dBc
       at ss, 85 C (row im3_ss_hot).

Checked and found sound in this round, on the schematic: the resistors' noise in
.noise (one w=0.35 l=14 resistor of 14.89 kOhm gives sqrt(4kTR)), and m on the kit's
resistor; noise at ss, 85 C with the code held (107.6 uVrms); the CMFB margins at
codes 0 and 15 (65.2 deg worst at ss, 70.2 deg at ss, 85 C); node 2's loss at the
searched codes; the node common mode within 8 mV of vcm; the load current against half
the tail (0.982 to 1.023 over 5 samples at ss, 85 C); the held-code f0, image
rejection (39.8 dB worst), gain variation (0.544 dB), power (2.048 mW) and start-up.
Not run in the review: im3 at tt and ff, noise at tt, 85 C, stab at ff, -40 C, the
transient benches at ss and ff, tmode, the model bench, more than 5 mismatch seeds,
a transient check of the headroom under signal, and anything extracted. CI runs every
row with pole1 extracted.

The bias law at the crossings
-----------------------------

The reference resistor widened to w=1.41 (so that the kit's poly CD no longer moves
Gm with the transistor corner), the ref_gate_p mirror units enlarged for matching and
the reset code moved from 8 to 6 were reviewed before they were built, on a copy of
the project tree with pole1 extracted, through a configuration that adds the four
crossings of doc/corners.md and ss, -40 C, 1.9 V with high R and C to signoff/cbpf.toml
(V1 to V3). The copy had the mirror units at w=8 l=4; the built design has w=6 l=3
after V1.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - V1: start-up slows to 17.18 us at ss (5.18 us before), 16.94 to 17.51 us over
       10 mismatch samples, and 19.12 us at ss with code 0 on the pins (5.40 us
       before), which ss devices with low R and C search, so an en 1-0-1 in service
       runs there. ref_gate_p slews for 6 us instead of 1.5, and the kick holds the
       core at about 30 % of its current until vcm rises.
     - medium
     - Mirror units w=6 l=3 (2.25 times the area of w=4 l=2): sigma of Gm at a
       fixed code 1.8 % against 1.6 % at w=8 l=4. A wider kick switch (16.97 us)
       and a stronger kick sense device (22 to 40 us) were tried and not kept
       (doc/notes.md).
     - ``sim startup at ss`` 12.61 us at the reset code; the same with code 0 on
       the pins 14.42 us at ss and 13.17 us at ss devices with low R and C
       (copies); CI, row startup.
   * - V2: the datasheet's trim table scaled every code from code 8, so with the
       reset code at 6 each centre at tt would read 7.1 % low (1.740 against
       1.873 MHz at code 6).
     - low
     - tools/datasheet.py takes the reset code from tools/filterbench.py;
       ``make gmcode`` is run again on the new bias.
     - tests/test_datasheet.py::test_trim_table_scales_the_reset_centre at reset
       codes 8 and 6; doc/gmcode_tt.md.
   * - V3: ``make optable`` stops at ff, 85 C, 1.7 V, code 15 with "the bias is not
       running": vcm reads 1.437 V (1.378 V before), above the aid's guard of
       vdd - 0.3 V. With the guard relaxed, 50 devices are in triode there (44
       before), the load cascodes at -126 mV (-61 before).
     - low
     - The guard accepts vcm up to vdd - 0.1 V. The case is out of reach of the
       trim: ff devices with low R and C search code 0 (vcm 1.075 V, no device in
       triode), and with high R and C codes 14 and 15 keep +25 mV or more.
     - ``sizing/optable.py --corner ff_hot --code 0`` and the crossing ff, 85 C,
       1.7 V with high R and C at codes 14 and 15 (review runs).

Checked and found sound in this round (copy with w=8 l=4 mirrors, reset code 6, no
mismatch unless named): the held-code worst at tt -1.84 %, ss -4.41 % (85 C, 1.7 V;
-3.96 % before), ff -3.76 %, ss with low R and C -2.54 %, ff with high R and C at 85 C,
1.7 V -5.02 % (-5.99 % before), and -5.21 % with 10 mismatch samples; f0 before trim
-6.36 % at tt, -27.37 % at ss, +20.67 % at ff, +24.06 % and +25.32 % (1.9 V) at ss
with low R and C (+34.16 % before), -28.40 % at ff with high R and C; after trim at 27 C
every one of 10 samples at both crossings inside +-2.5 % (worst +1.93 % at code 0 and
+1.73 % at code 15), with a spread of f0 at a fixed code of 1.0 to 1.4 % one sigma on
the whole filter (design review L1 put it at 1.94 %); every bias device saturated at ss,
-40 C, 1.7 V, codes 14 and 15 (XMn2 +55 mV); vcm 1.282 V and nothing in triode at ss,
85 C, 1.7 V, code 14, the output followers at -2 mV at code 15 (-7 mV before); CMFB
margin 61.1 deg and output buffer 64.9 deg worst over six corners; power 2.13 mW at tt;
the control logic's bench and reset test with reset code 6. Not run in the review: the
held-code and before-trim rows with samples at tt, ss and ff, im3, noise, tmode, the model
bench and node2.

The output buffer's shunt device
--------------------------------

The shunt device XM2 of the output buffer (ip/fvf.spice) lengthened from l=1 to l=2,
so that the follower XM1 stays saturated at ss, 85 C, 1.7 V in every mismatch sample
at its own searched code, was reviewed before it was built, on copies of the netlists
on the schematic (W1 to W3). The study before it (``sizing/optable.py --samples 10
--code searched``, now ``make mismatch``) found that only the four followers leave
saturation there once each sample holds its own code (-6 mV worst); the 18 devices of
the earlier table came from holding code 14 on samples that search code 13. The review
drove the whole filter with the im3 bench's two tones (1.9 and 2.1 MHz, 100 mV peak
differential each) and read every buffer device's Vds - Vdsat over the beat.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - W1: with the tones at ss, 85 C, 1.7 V, node 3 swings about +-92 mV and fbo
       only 15 to 20 mV, so the follower loses about 80 mV of Vds at the top of the
       beat: -54 mV at l=1 with no mismatch, -77 mV in sample 9; -9 and -33 mV with
       l=2. The margins of the saturation table are quiet ones.
     - medium
     - l=2 took 45 mV of the dip away and improved the buffers' own IM3 there from
       -40.1 to -49.4 dBc, but the follower's room with signal needs more than
       fbo's level can give (W2). Built next: a level shift between fbi and XM2's
       gate, reviewed before it was built (X1 to X5 below); XM2 back at l=1.
     - Review runs, transient of the whole filter with the im3 tones, codes 14 and
       13 (sample 9), schematic; ``make mismatch`` (quiet, every sample +42 mV or
       more with l=2).
   * - W2: with the tones at ff, -40 C, out swings to 0.156 V, and l=2 raises XM2's
       Vdsat from 0.118 to 0.16 V: XM2 dips to -6 mV at 1.7 V and -3 mV at 1.9 V
       with no mismatch, -43 mV in sample 6, where l=1 kept +39 and +8 mV. The sum
       of the two signal margins (XM1 at ss hot and XM2 at ff cold) is -15 mV at l=1
       and at l=2, so no length of XM2 saturates both.
     - low
     - The level shift lifts fbo without touching out, so XM2 returned to l=1
       (Vdsat 0.118 V): +41 mV over the beat at ff, -40 C, 1.7 V, +14 mV in sample
       6, +44 mV at 1.9 V; the follower +63 mV at ss, 85 C, +42 mV in sample 9.
     - Review runs at ff, -40 C, 1.7 and 1.9 V, codes 0, samples 0 and 6; the
       same cases with the level shift (study runs of X1 to X5).
   * - W3: IM3 at ff, -40 C, 1.7 V reads -11.8 dBc (-12.3 dBc at 1.9 V), with node 1
       already at -15.8 dBc: about 10 dB worse than the -21.6 dBc carried at ss,
       -40 C. Halving the tones gains 14.1 dB, so the cells compress; the figure does
       not follow the supply. Not a corner of the im3 row, but inside the
       specification's range. Not caused by the change (-11.79 against -11.79 dBc).
     - high
     - None: the im3 row is carried as out of reach; this case is added to its
       record in signoff/pending and doc/notes.md.
     - ``signoff sim signoff/cbpf.toml im3 --corner ff --at temp=-40 --at vdd=1.7
       --schematic --samples 0`` (review run).

Checked and found sound in this round (schematic, no mismatch unless named): im3 at ss,
85 C, 1.7 V -32.63 dBc with l=2 against -31.70 dBc at l=1 (the bench script on the
same netlist, only XM2 changed); buffer gain at ss, 85 C 0.850 against 0.789; buffer
phase margin 74.4 deg at ss, 85 C, 69.3 deg at ff, -40 C and 73.0 deg at ff, 85 C
(69.6, 64.5 and 67.1 at l=1); start-up from a 0 V supply at ss, 85 C and ff, -40 C,
every output and fbo at its operating point within 13.2 us; the output's common-mode
level 0.606 V at ss, 85 C (0.599 V) and 0.234 V at ff, -40 C (unchanged). Not run in the
review: im3 with the change at tt, ss, -40 C and ff, 85 C, 1.9 V or with pole1
extracted; signal margins for other samples than 9 and 6; noise (the study's 110.02
against 110.14 uVrms at ss, 85 C was taken as given); the buffer's phase margin under
mismatch or with signal; the CMFB margin; start-up after a slow ramp or en 1-0-1; the
chan, tmode, ac and model benches. Those benches run with the change in CI.

The output buffer's level shift
-------------------------------

A level shift inside each output buffer's loop (ip/fvf.spice), answering W1 and W2:
three res_high_po strips of 10 um (29 kOhm at tt) from fbi to XM2's gate, bypassed by a
0.39 pF MIM, with a sink XMs that copies XMr on vbf, so fbo sits I_ref R above Vgs(XM2)
(123 mV at ss, 85 C; 83 mV at ff, -40 C); XM2 back at l=1, XMpb from 8 to 10 units so
the follower keeps its current, XC from 24 to 26 um a side. The study before it put every
buffer device in saturation over the im3 tones' beat in the five cases of W1 and W2, and
at the quiet point in every sample at its own code at ss and ff, 85 C and -40 C. It was
reviewed before it was built, on two copies of the project tree with pole1 extracted,
one with the change (X1 to X5).

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - X1: the noise row at ss, 85 C reads 114.52 uVrms with the change against
       111.72 uVrms: the sink's channel noise on the strips reaches XM2's gate, and
       its gate is on vbf with no filter. Half the row's margin is gone.
     - medium
     - Kept: the row holds with 5.5 uVrms to spare. A filter on the sink's gate (as
       XMpb's has) was not tried.
     - ``sim noise at ss --at temp=85`` on both copies; CI, row noise.
   * - X2: the buffer loop's phase margin at ff, -40 C falls from 69.3 to 66.5 deg
       with 1 pF, and at 2 pF a pin from 57.0 to 53.7 deg, under the row's 55 deg; the
       load at which it reaches 55 deg falls from about 2.27 to 1.89 pF a pin. Neither
       the specification nor the plan gives a spread for the next stage's load.
     - low
     - The datasheet states 1.9 pF a pin as the load up to which the buffer keeps 55
       deg.
     - Review runs of the buffer loops at ff, -40 C with 1 and 2 pF; CI, row stab
       (1 pF).
   * - X3: a 2 uA load-current step rings 2.9 % (0.7 % before) and settles to 0.5 %
       in 289 ns (238 ns), from the strips' pole-zero pair near 13 MHz.
     - low
     - Kept: well damped, and far above the 2 MHz channel.
     - Review run, load step at ff, -40 C, 1 pF.
   * - X4: the bypass capacitor was written XCb fbi g2, which puts the MIM's top
       plate on fbi and its bottom-plate parasitic on g2, against its stated reason.
     - low
     - Written XCb g2 fbi: the bottom plate on fbi, which XC already loads (0.3 deg
       between the two).
     - Review run of the buffer loop with 10 fF on g2 at ff, -40 C.
   * - X5: with the tones at 1.9 V the follower's margin at ss, 85 C is 14 mV smaller
       than at 1.7 V (+49 mV, +28 mV in sample 9); XM2 at ff, -40 C, sample 6 keeps
       +17 mV.
     - low
     - None needed: every buffer device stays saturated.
     - Review runs with the tones at 1.9 V, samples 0, 6 and 9.

Checked and found sound in this round (pole1 extracted, no mismatch unless named): the
buffer loops' phase margin over 10 mismatch samples, four loops and codes 0 and 15 at ff,
-40 C, 1 pF, 66.04 deg worst (68.66 before), and 66.6 deg or more at the other corners and
crossings tried; start-up after the supply ramp and en 1-0-1 with en low for 1 and 20 us
at ss, 85 C and ff, -40 C, each buffer back at the same operating point (the sink pulls fbo
to 0.137 V while en is low, and it recovers within the bias's own settling); im3 at tt
-26.256 dBc (-26.252), ss -21.605 (-21.603), ff -26.607 (-26.599), ss, 85 C -32.813 dBc
(-32.441); power 2.1556 mW against 2.1323 mW (chan bench at tt) with the channel's image
rejection 44.994 dB in both. Not run in the review: a resistive load; the tones at ff,
85 C and ss, -40 C; samples other than 6 and 9 with the tones; noise with mismatch; the
ac, tmode, model, reset, node2, startup and stab benches through signoff; layout. Those
benches run with the change in CI.
