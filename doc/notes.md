# Design notes

Each design failure met while building cbpf: what was seen, why, and what changed.

## Crossbar on-resistance at the cold slow corner
Symptom: with 10 um devices, a transmission gate measured about 10 kOhm at ss, -40 C,
1.7 V around a 1.0 V level (target below 2 kOhm against the 21 kOhm node).
Cause: both halves sit near threshold at that level, and the PMOS lost more to body
effect with its n-well at vdd (0.7 V source to body).
Fix: each PMOS has its own n-well tied to its node-side terminal, and the widths went
to 30 um (PMOS) and 20 um (NMOS): 1.36 kOhm worst.

## Output buffer phase margin
Symptom: with 0.97 pF of compensation the flipped voltage follower loop had 60 deg at
ff, -40 C with 1 pF, and 47 deg with 2 pF.
Cause: the output pole (follower transconductance over the load) sat too close to the
loop's crossover.
Fix: 1.15 pF on the follower's drain node: 63.9 deg worst with 1 pF, 60.4 deg with 1.2 pF.

## Finger count picks the wrong model bin
Symptom: "Pclm is not positive" or "Vsat not positive" aborts for some finger counts
(lvt l=2 at 4 to 7 fingers of 1 um, pfet w=4 l=4 nf=4), and where runs went through, the
current or Gm per unit changed with the cell size (up to +18 %).
Cause: ngspice selects the kit's model bin on the total width while the equations use
the finger width.
Fix: every sized device is a unit kit device repeated with m and mult (mult scales the
mismatch sigma with the area), never nf. Cells of every size then follow one Gm law.

## Output conductance of the pair
Symptom: 90 nS per unit (differential), 2.0 uS on node 2 against its 1.1 uS budget.
Cause: the gds of an l=2 lvt pair, boosted only 1.7 times by the degeneration.
Fix: input-driven lvt cascodes (gate on the pair's own input, body on source), about
10 nS per unit. With the body at vss, body effect raised their Vgs to nearly the pair's
and left the pair 16 mV below Vdsat, so the body goes to the source.

## Operating point fell back to a transient one
Symptom: nodes 1 and 3 at 1.61 V, the termination cells off, 4.2 dB of ripple.
Cause: a mistyped net left one node floating; the operating point failed and ngspice
silently took a transient one.
Fix: the net names; every log is read for gmin and transient-op notes (the operating
point of the whole filter needs gmin stepping at every corner, which completes).

## CMFB offset with a degenerated error amplifier
Symptom: the node common mode sat 120 to 140 mV above vcm.
Cause: 0.46 uS of loop transconductance against a 2 % mismatch between the replica and
the loads.
Fix: an undegenerated amplifier mirrored 4:1, whose output diode sits over a copy of
one cell half, so the loads carry the tail current at every code; a lead zero (MIM
capacitors from each node side to a point x, x to ground through about 10 kOhm) sets the
stability. The offset is now under 1 mV at tt.

## Start-up device at long length
Symptom: a pfet w=0.42 l=20 pull-up aborts at ss ("Pclm negative"), and with its gate on
the inverted enable it drew about 1 uA all the time.
Cause: a model limit on very long channels, and an always-on gate.
Fix: l=8 with its gate on vcm, so it sits in weak inversion (under 20 nA) once the core
runs.

## vcm rose too fast with the trim code
Symptom: the load cascode left saturation at ss, 85 C, code 15 while the tail had 0.17 V
to spare.
Cause: vcm = Vgs + R (I_u + I_f) grows linearly with I_u while Vdsat grows as sqrt(I_u).
Fix: half a tail unit returns I_u/2 to ground and the fixed part is 21/16 I_f.

## Trim current followed the supply
Symptom: I_u moved 5.6 % from 1.7 to 1.9 V.
Cause: channel-length modulation in the l=2 core devices and l=4 DAC mirrors.
Fix: core lvt w=2 l=4 and DAC units at l=8: 2.9 %. The held-code row still shows about
2 % of f0 for 0.2 V of supply at -40 C.

## Start-up bench found the off state
Symptom: the reference of the bench's operating point read 2e-17.
Cause: the operating point takes the ramp's value at t = 0, which is 0 V.
Fix: a parameter holds the supply up for the operating point, with a node set on the
conducting state; it is cleared before the transients.

## PMOS stack headroom at the hot corners
Symptom: the load cascode was 95 to 156 mV short with a 0.1 V swing at ss 85 C 1.7 V and
ff 85 C 1.9 and 1.7 V, code 15.
Cause: w=4 load and cascode units needed about 0.57 V of Vdsat at 7 uA, with only 0.52 V
from vdd to vcm.
Fix: load units w=8 l=2, cascode units w=8 l=0.5, vbc from R (2 I_u + 4 I_f): the worst
cascode keeps +9 mV.

## CMFB margin with the wider loads
Symptom: the worst CMFB margin fell from 50 to 39 deg (ff, -40 C, node 1, code 0).
Cause: the doubled gate capacitance on each load-gate line lowered the pole at the
amplifier output, and the code-0 crossover fell beside the lead zero.
Fix: lead capacitors of 7 pF (nodes 2 and 3) and 9 pF (node 1), zero near 1 MHz, the
node capacitor halves shrunk to keep 10 pF: 63 deg worst. A larger zero resistor was
tried first: the node-2 common-mode loops of I and Q, coupled through the gmx cells'
tails, then resonated near 6 MHz (8 deg at code 15).

## In-band IM3: attempts
Symptom: IM3 of -14.3 dBc at tt against -30 dBc (run: sim im3 at tt). Node by node the
complex spectrum read -20.6, -16.1 and -14.3 dBc.
Cause: one cell alone (triode-degenerated pair, Vov 0.21 V, T 0.57) gives -33 dBc at
0.1 V a tone, and each node, of impedance about 1/G at f0, sees the cubic current of
its gmx cell (8/3 G) and of every other cell on it; about 16 dB in all.
Attempt 1, degeneration ratio: T from about 0.25 to 1.3 at the same current moved one
cell only between -33 and -34 dBc, and 0.15 V more input common mode changed nothing.
Attempt 2, node-2 impedance scaling by 2/3 (cells into node 2 from 3 to 2 units, cells
reading it from 6 to 9): -18.6 dBc and +0.09 mW, in a scratch copy at tt.
Attempt 3, linearised cells: two unbalanced 1:K pairs lost to K = 1 in strong
inversion (-26 to -41 dBc a cell, and Gm no longer follows the trim law in weak
inversion); an undegenerated pair at l=4 (Vov about 0.3 V, same current per Gm) gave
-46 dBc a cell. With the node-2 scaling, and the vcm replica moved to the new pair unit,
the filter reads -27.5 dBc at tt (sim im3 at tt), within the power limit.
The remaining 2.5 dB at tt needed about 1.3 times the overdrive, so 1.3 times the cell
current, or smaller input cells (lower internal swing) at the cost of noise, which then
missed at ss and 85 C.
Attempt 4, the quieter unit of the noise attempts below: IM3 moved by less than 0.13 dB at
tt and at ss, -40 and 85 C (scratch copy on the schematic, sim im3 at tt and ss), because the
degenerated loads add no distortion of their own.
Attempt 5, node scale chosen on the model for the noise row (`make whatif`,
doc/model_scaling.md). With the unit as drawn (G = 6 units) only a scale of 11/12 on every
node meets 114 uVrms at ss, 85 C, so node 2's 2/3 is undone and every node swings a little
less than the prototype. Node 2's gmx pair now sets the output IM3 (model, its group alone:
-29.7 dBc at ss, -40 C). The sign-off run with pole1 extracted reads -25.3 dBc at tt,
-21.8 at ss and -27.9 at ff, against -26.9, -23.5 and -29.4 before, and the row
im3_ss_hot keeps 1.5 dB (-31.5 dBc).
Attempt 6, overdrive from the power that is left: the pair unit at l = 4.2 with 5 % more unit
current (the coarse stage fed 21/16 of I_ref over twice its diode units) held Gm within
0.3 % and read 1.1 dB better at ss, -40 C (-19.98 to -21.09 dBc) and 1.0 dB at ss, 85 C, for
0.095 mW (scratch copy at scale 1 on the schematic, sim im3 at ss). vcm rose 31 mV, so at
ss, 85 C, 1.7 V the load cascode went from +12 to -19 mV at code 15, and the CMFB error pair
and the buffer follower left saturation at the searched code 14 (sizing/optable.py). No
larger step was tried, and the step was not kept.
What -30 dBc at ss, -40 C would take: the row is 8.2 dB away. One step of attempt 6 gave
1.11 dB for 5.4 % of overdrive, so 8.2 dB needs about 1.5 times the overdrive (1.6 by the
square law, where IM3 falls as the square of the overdrive), and the same factor of cell
current at the same Gm. The cells take about 1.9 mW of the 2.05 mW at tt, so the filter
would draw 2.9 to 3.2 mW against the row's 2.4 mW. When hot, the pairs' Vgs - Vth would rise
from 0.49 V to about 0.75 V at ss, 85 C and vcm with it to about 1.55 V, on a 1.7 V supply
that leaves the PMOS stack only 0.38 V above vcm at code 15 today. The node scale cannot buy it
either: IM3 falls 40 dB a decade of the scale while the input noise rises 20 dB a decade,
so 8.2 dB of IM3 would cost 4.1 dB of noise (about 180 uVrms). The headroom is in the
cold (vcm 1.00 V at ss, -40 C against 1.29 V at 85 C), which a constant-gm bias cannot give
to the pairs at a fixed W/L. The row stays open with its figures in signoff/pending.

## Input-referred noise at ss, 85 C: attempts
Symptom: 149 uVrms per input pin against 120 (run: sim noise at ss), up from 129 uVrms
before the wider PMOS loads and the l=4 pair.
Cause: per-device .noise puts 44 % in the gm cells' PMOS loads, 37 % in the input pairs
and 20 % in the output buffers (15 % from their bias mirror); the two node-2 gmx cells
alone carry 46 %. The undegenerated pair runs at gm/ID 3.9, so each unit of Gm costs a
load current whose noise is set by the load's Vdsat (0.19 V), and the PMOS stack has no
room to raise it. The passband also sits 1.3 to 1.6 dB under 0 dB at 85 C with the 27 C
code held.
Attempt 1, load units w=6 instead of w=8: 142.5 uVrms, but the tails went into triode
(the CMFB replica keeps the w=8 load). Attempt 2, pair w=2 l=8: 138.1 uVrms, lost 1.1
to 1.4 dB of cell IM3 and 16 mV of pair headroom. Attempt 3, pair w=1.8 l=8: 145.8 uVrms,
lost 13 to 17 mV of pair headroom and 3 deg of CMFB margin. None was kept.
Fix kept then: a 520 kOhm, 2 pF filter on each output buffer's mirror gate: 136.9 uVrms
(sim noise at ss). The node-2 scaling that IM3 needed weighed node 2's noise 2.25 times.
Attempt 4, a quieter load. Candidate loads were compared at equal drop from vdd to the
load's drain in a unit deck, at the load current of ss, 85 C, code 14 (4.6 uA). Against the
plain w=8 l=2 load, a PMOS degenerated by res_high_po gave 0.84 of its noise current at
2 MHz (w=16 l=2 over 10 kOhm), 0.75 (w=16 l=1 over 14 kOhm, the same gate area), 0.72
(w=24 l=1 over 19 kOhm) and 0.68 (w=32 l=1 over 21.5 kOhm), each at the same margin over
Vdsat. The w=16 l=1 load keeps the gate load on the CMFB lines. The whole filter read 124.1
against 133.1 uVrms at ss, 85 C (scratch copy on the schematic), with 30 % of the noise in
the load resistors, 15 % in the loads (from 52 %) and 48 % in the pairs.
Attempt 5, with the node scale of IM3 attempt 5 (11/12 on every node): 107.6 uVrms on the
schematic. The review of the change (doc/design_review.rst, U1) took 3 kOhm of the load
resistor and 20 mV of the load's drop back for the cascodes' headroom under mismatch, which
left 109.7 uVrms on the schematic. The sign-off run with pole1 extracted reads 111.4 uVrms,
and the row is met. The loads and their resistors now give 46 % of the noise and the pairs
45 % (`make noiseshares`), and the noise at every temperature is in doc/corners.md.

## Load cascodes and CMFB error pair under mismatch when hot
Symptom: at ss, 85 C, 1.7 V, code 14 (the code searched at ss, held hot) the operating
point on 10 mismatch samples put load cascodes of nodes 2 and 3 and the CMFB error pairs in
triode, with no signal applied: 30 devices in all on the design before the quieter unit
(worst cascode -33 mV, error pair -59 mV) and 36 with the first degenerated load
(sizing/optable.py --corner ss_hot --code 14 --samples 10, design review U1).
Cause: vdd - vcm is 0.41 V there. The error pair's drains sit a diode's Vsg below vdd and
its sources a Vgs below vcm, which left it 6 mV over Vdsat without mismatch, so a few mV of
offset took the loop's gain and let the node common mode rise into the cascodes.
Fix: the error amplifier's diodes and mirror are w=8 l=0.5 (the same gate area as w=4 l=1,
less Vsg), and 20 mV of the load's drop went back to the cascodes (load resistor from 14 to
11 kOhm, cascode-level resistor from 8.8 to 8.2 um). The same run then gives 18 devices
in triode: cascodes -13 mV worst and the output buffers' followers -26 mV, and no error
pair. What remains is the stack's room at 1.7 V when hot, which the node's signal swing
(about 0.09 V a side) uses up at its peaks. It is listed in doc/design_review.rst.

## Scratch copies of the netlists kept today's V-I cells
Symptom: two scratch designs with 11 and 10 V-I units read the same noise and IM3 to the
last digit (signoff sim of each copy's configuration).
Cause: the filter benches include cbpf.spice from ip/ beside the netlist that signoff
writes (tools/spice.py), and cbpf.spice is not a listed cell, so a copy's own cbpf.spice
is never read.
Fix: none in the benches. A change of the top level is tried in a copy of the whole
project tree, as the design review of the node scale did.

## pole1 layout: gate contacts of the short CMFB devices
Symptom: m1.2 in the KLayout deck (4) and met1.2 in Magic (52) after the CMFB amplifier's
p-channel devices went to l = 0.5.
Cause: with the shorter gates, the met1 of each gate contact sat 105 nm from the next vdd
source stripe.
Fix: a short gate beside a rail stripe has its contact moved over the stripe before it.

## Held-code drift of the centre frequency
Symptom: with the 27 C code held, f0 moved +8.1 % at ss, -40 C, 1.9 V and -6.8 % at ss,
85 C, 1.7 V (row +-7 %; run: sim ac at ss).
Cause: the constant-gm core ran at half the pairs' current density, so the gm it set
fell about 350 ppm/K against the pairs' on top of the resistor's +514 ppm/K, more so
the further the code sat from the core; and the core's output conductance moved the
reference 1.9 % for 0.2 V of supply.
Fix: core lvt w=1 l=8 on 66 kOhm (twice the pairs' density), a cascode on the core's
K-side device, and w=4 l=2 PMOS mirror units so the cascode fits: within +-4.1 % at every
corner (sim ac at tt, ss, ff, no mismatch samples). Lengthening the core's mirror
PMOS to w=8 l=4 first slowed start-up at ss from 3.0 to 15.6 us (16 times the gate area);
w=4 l=2 gives 6.2 us.
Open: holding Gm at 85 C takes about 8 % more tail current, and vcm follows it up, so
the load cascode is 45 mV into triode at ss, 85 C, 1.7 V at code 15 (+32 mV at code 13,
the code the slow corner trims to), and the pretrim error at ff reads 29.5 % against 30 %.

## vcm followed the constant-gm current up when hot (open)
Symptom: at ss, 85 C, 1.7 V, code 15 the load cascode is 45 mV into triode with the
outputs at vcm while the tail has 105 mV over Vdsat, and the gain there falls to -1.9 dB.
The slow corner trims to code 13, where the cascode keeps +32 mV.
Cause: the fixed part of the offset under the vcm replica, R 21/16 I_f, rises with
1/mobility: +157 mV from -40 to 85 C, where the tail's Vdsat rises 102 mV.
Tried: a CTAT leg (20/16 of the reference current into 279 kOhm beside a W/L 16 diode,
its current taken from the offset node) gave the cascode +20 mV and the tails +51 mV
hot, and -1.23 dB at ss, 85 C; but the whole sign-off run (.ci/run) then read 44.5 deg
on node 2's CMFB loop at ff, 85 C, 1.9 V, code 15, where it had 63.6 deg: the lower hot
vcm left the node-fed tails with little headroom, and their common-mode coupling between
the I and Q node-2 loops grew. The leg was withdrawn. A diode clamp across the offset
resistor, tried before, clamped the fast corner before the slow one.

## pole1 layout: load diffusion across the deep n-well edge
Symptom: Magic's DRC flagged dnwell.5 (p+ diffusion straddles the deep n-well) on every
unit, which the KLayout deck passed.
Cause: the deep n-well must reach 1.03 um past the island holes, which put its edge
inside the load transistors.
Fix: the load diffusion starts above the deep n-well; the row grew from 30.3 to 31 um.

## pole1 layout: a dummy unit joined vdd to vss
Symptom: LVS reported the ports vss and vdd shorted.
Cause: the met1 link from the cascode's drain up to the load's drain was also drawn in
the dummies, where it joined the plate that ties the n-channel devices to vss and the
one that ties the p-channel devices to vdd.
Fix: the link is drawn only in units that tap the buses.

## pole1 layout: the two CMFB amplifiers on shared nets
Symptom: LVS counted 12 nfet_01v8 against 14 and found the tail node, the output
copy's source and cms of the I and Q amplifiers on one net each.
Cause: every channel track of the amplifier ran to the axis, as the bias tracks that
the mirrored Q amplifier shares must.
Fix: only vbt, vbf, vcm and vbc run to the axis; the amplifier's own tracks end at its
jumpers. The same run showed the bypass capacitors' plate floating: the cms riser
stopped under it, and now reaches it.

## pole1 layout: contacts, enclosures and the guard ring
Symptom: li.5, via.5a, licon.2, ct.2 and psdm.1 on the first full drawing.
Cause: gate-row li ended flush with the end contacts; met1 pads under via1 were square
with 70 nm on every side; the guard ring's sides crossed with their contact arrays out
of step, and their implants left a 0.25 um gap at the corners.
Fix: gate-row li runs 80 nm past the end contacts, pads under via1 are 350 nm long, the
ring's horizontal sides stop their contacts 0.7 um short of the corners and draw their
implant full length.

## pole1 layout: extracted pole frequency 6.5 % low
Symptom: bench pole1 read f0 6.5 points under the schematic at tt, ss and ff
(-26.5 % at ss against the +-30 % row).
Cause: 0.37 pF between the two sides of each node and 0.38 pF from each side to the lead
capacitors' x node. Magic counts the met4 top plate over the capm as wiring to the
bottom plate besides the capacitor itself, and the node's two sides ran on neighbouring
bus tracks in every row.
Fix: the top plates are met4 stripes about 20 um apart, and the two sides of a node
never share a track boundary: the extraction now lowers f0 by 2.4 to 4.8 points
(-5.3 %, -23.9 % and +18.1 % at tt, ss and ff). What remains is the wiring of a node
across six rows and two capacitor groups, about 0.34 pF on 10 pF.

## Centre frequency at the crossings of passives against transistors
Symptom: with pole1 extracted, ss devices with low R and C at -40 C and 1.7 V put f0
32.6 % high before trim (row +-30 %), and ff devices with high R and C at 85 C and 1.7 V
ended the search at code 15 with f0 3.4 % low at 27 C (row +-2.5 %) (make crossings).
Cause: f0 follows 1/(RC) of the poly reference and the MIM capacitors, whose corners
span 1.67 times, and the pairs' Gm follows 1/R across process only to within about
3.4 % either way. Together they fill the +-30 % window, and the trim range sits about
1 % low for the fast crossing once the extracted capacitance of pole1 is added.
Fix: see "Reference resistor followed the transistor corner" below. DAC outputs about
2.6 % higher with reset code 7 were estimated first to hold the crossings at 1.7 V.
Follow-up: the node-1 capacitor halves went from 37.09 to 35.7 um a side (0.4 pF less in
all), so that the wiring of the drawn section makes up the difference. The section-alone
f0 at tt reads -1.71 % extracted (signoff run signoff/pole1.toml), against -1.98 % on the
schematic before the change. The redraw for the quieter unit lengthened the node trunks by
about 12 fF a node, and the halves went to 35.66 um (doc/layout.md).

## Planted fault of the crossed Q crossbar ends in an error
Symptom: with the Q crossbar's V-I pair crossed (tests/faults/xbar_q_crossed.patch),
signoff reported the fault not caught: every run of the chan bench exited with
"response never falls -32.50 dB on the low side of its peak" (signoff run
signoff/cbpf.toml, faults).
Cause: the mirrored filter has no passband on the wanted side, so the trim search that
every performance bench runs first cannot find a centre and raises, which signoff
counts as no catch. The benches without a search (stab, startup) never see the Q path.
Fix: a search without a centre still fails its bench. The reset bench (benches/reset.py)
runs the whole filter from the supply ramp at the reset code with no search, wanted tone
then image tone, and its row channel_reset (at least 30 dB at tt) reads -75.3 dB with the
fault (`signoff sim signoff/cbpf.toml reset --corner tt` in a patched copy), so the fault
is caught there.

## Model centre frequency above the transistors'
Symptom: the first model built from block runs put f0 at -0.41 % at tt, code 8,
against -1.77 % on transistors, with both band edges high by the same ratio
(signoff sim build/model_try.toml model --corner tt --at code=8).
Cause: each section was measured with its neighbours' nodes held, so the capacitance
that a section hangs on its neighbours (its cells' gates and, for pole1, their drawn
wiring) and the input stage's crossbar on node 1 (155 fF) were missing.
Fix: each section's deck also drives its neighbours' nodes and reads the current they
draw, and the unit deck measures the V-I cell through its crossbar and the buffer's
input. The model then read -1.40 %.
Follow-up: f0 read -0.95 % on the model against -1.28 % on transistors at tt, code 8
(`signoff sim signoff/cbpf.toml model --corner tt --samples 0`), both band edges about
6.5 kHz high.
Cause: the model took only the diagonal of each section's measured admittance and a
magnitude ratio for the rest, and every cell between nodes was the unit's Gm from one
schematic cell with its outputs held. The section runs show more: node 1's gmx pair in the
drawn pole1 is 0.16 % weaker with less phase lag, pole1's cells reading node 2 add 40 fF in
phase, and each 16-unit gmx pair carries 23.5 fF of reverse feedthrough. Fitted back one
at a time, these moved f0 by -0.16, -0.13, -0.03 and -0.04 points. The load a section
hangs on a neighbour was also read with the section's own nodes free, where node 2 alone
resonates at 2 MHz.
Fix: the own-drive runs also read the current drawn at each held neighbour, so the
neighbour's load is taken with the own nodes held, and every residual admittance between
two nodes, fitted as g + jwc, enters the model as a coupling. f0 reads -1.36 % against
-1.28 %, and the centre gain differs by 0.009 dB. Composing the measured blocks with no
fit gives the same -0.09 points, so what is left lies in the block runs themselves and is
not found.

## Routing DRC count after extraction
Symptom: flow/report.tcl counted about 276 shorts and spacing errors on a routed fctl
that the flow had found clean.
Cause: drt::check_drc run after extract_parasitics in the same OpenROAD session
reports false violations; on the same 6_final.odb before extraction it finds none.
Fix: the report counts routing DRC before it extracts.

## Trim code 0 taken after reset
Symptom: the ctrl testbench counted 14 failing cycles, all in its case that holds
trim_i at code 0 for one clock after reset: trim_o read 0 for two clocks instead of
staying at 8 (signoff sim signoff/cbpf.toml ctrl).
Cause: the first synchroniser stage reset to 0 and the rest to the reset code, so the
reset value of the first stage counted as one of the two agreeing samples.
Fix: the first stage resets to the reset code too (design review C7).

## Node 2's scale tried on the model
Symptom: the model put 57 % of the input noise in node 2's gmx cells at every corner
(sign-off run, datasheet, Behavioural model), which suggested a larger swing at node 2.
Cause: node 2 swings 2/3 of the prototype's voltage and takes its signal through cells
of G/3, while its 16-unit gmx pair adds the same noise current as at the other nodes.
Result: on the model of the sign-off run (`make whatif`, doc/model_scaling.md) a node 2
scale of 1 lowers the noise at ss, 85 C from 129.6 to 101.1 uVrms but raises IM3 from
-35.6 to -32.7 dBc there and from -24.2 to -21.3 dBc at ss, -40 C. The model reads IM3
at ss, 85 C 3.1 dB better than the im3 bench, so the transistors would miss the row
im3_ss_hot. The scale stayed at 2/3 until the quieter unit and the search over every
node's scale (IM3 attempt 5) moved it to 11/12 on every node.

## Datasheet step failed in CI
Symptom: the first .ci/run of the datasheet stopped at `make datasheet` with "the report
has no row model_irr", after both sign-off runs had finished. An earlier try had
stopped at once, after printing the Icarus version.
Cause: a stretch row gates nothing, so the sign-off report keeps it out of its items
and only notes it. The Icarus line died of SIGPIPE under pipefail, because head closed
the pipe while iverilog -V was still writing.
Fix: the datasheet judges a stretch row from its values against its limit, and .ci/run
lets iverilog -V fail inside the pipe.

## CI wall time over 30 minutes
Symptom: .ci/run on a clean clone took 31.5 minutes on 8 cores (make test 1775 s,
`signoff run signoff/cbpf.toml` 1731 s: spec 1205 s, faults 526 s), against the 30 it
aims at.
Cause: the spec group ended with the tmode transient (630 s for 37 us, 20333 time points:
the 16 MHz clock's 1 ns edges are breakpoints that cut the step about 1200 times), which
signoff started late because it schedules runs in the order of the locked rows. The
faults group then waited on the node-2 coupling fault, which ran the same transient again
(524 s). Saving only the needed nodes does not help: the im3 deck with a save list ran
45 s against 46 s without, with the same output.
Fix, in part: the locked rows now list the transients first, and both circuit faults of
the filter fail the reset bench's row at tt (the faults group took 158 s against 526 s;
the node-2 coupling fault reads 28.76 dB there with the reset code at 6).
Still open: with the crossings configuration (43 ac runs with pole1 extracted) .ci/run took
2406 s on 8 cores, the configurations side by side (cbpf 2376 s, crossings 1257 s, pole1
109 s), against the 30 minutes it aims at. The runs of the rows in signoff/cbpf.toml itself
(im3 at ss, 85 C, the model at ss, 85 C, reset, node2) start only after every locked row's
run, so im3 at ss, 85 C ends the spec group 430 s after it starts. The ac bench's runs
(91 in all, about 65 s each alone, two thirds of it the trim search) are most of the
work; the light extraction of pole1 is the planned cut (ac at tt 63 s extracted against
11 s on the schematic).
Fix: the filter's benches simulate pole1 from its light netlist (tools/lightnet.py, the
parallel units of each device merged, doc/layout.md). The clean-clone .ci/run then took
580 s on 8 cores: make test 533 s (cbpf 514 s with its faults group 39 s, crossings 271 s,
pole1 99 s, side by side) and make demo 32 s. With all three sections drawn and extracted
it took 928 s: make test 861 s (cbpf 816 s, crossings 444 s, pole1 123 s, pole2 26 s,
pole3 27 s) and make demo 52 s.

## Reference resistor followed the transistor corner
Symptom: at 27 C and 1.8 V with nominal R and C, Gm per unit at code 8 read +3.2 % at ss
and -3.3 % against tt, so f0 before trim spanned 1.83 between the crossings of passives
against transistors, against the 1.86 that +-30 % allows (a 6-unit cell on the bias
block, op and ac, every block a schematic).
Cause: not the core's density. With the core at the pairs' length (lvt w=1 l=4) the spread
stayed +2.9 / -2.9 % and the held-code drift grew, and gm(pair)/gm(core) read the same at
tt, ss and ff within 0.02 %. The kit widens res_high_po with the transistor corner's poly
CD (rbody_dw follows sw_polycd, +-5.5 nm a side), which at w=0.35 moved the reference
resistor by -3.3 % at ss and +3.5 % at ff, and Gm = k/R followed it.
Fix: the reference resistor is w=1.41 (l=278.5), so the poly CD moves it +-0.8 %; the
core is unchanged. The ref_gate_p mirror units went from w=4 l=2 to w=6 l=3, which took
the sigma of Gm at a fixed code from 2.3 to 1.8 % (24 seeds), and the reset code moved to
6, where f0 before trim at tt sits 6.4 % low, between the two crossings.

## Start-up with the larger mirror
Symptom: with the ref_gate_p mirror units at w=8 l=4 (four times the area, sigma 1.6 %),
start-up read 17.2 us at ss and 19.1 us at ss with code 0, against 5.2 and 5.4 us before
(`signoff sim signoff/cbpf.toml startup --corner ss` in a copy, design review V1).
Cause: ref_gate_p slews for about 6 us instead of 1.5, the kick holds the core at about
30 % of its current meanwhile, and it lets go only when vcm rises, which waits for the
fine stage's gate to slew at that current. A four times wider kick switch gave 16.97 us,
and a stronger kick sense device (XMsd) held the core off longer (22 to 40 us).
Fix: units of w=6 l=3: 12.6 us at ss at the reset code and 14.4 us at code 0.

## Node-2 loss at ff, code 15 (open)
Symptom: the row node2_loss read 1.83 uS at ff (85 C, 1.9 V, low R and C) at code 15,
against the plan's 1.1 uS, in the clean-clone sign-off run; 0.71 uS before the bias
change, and 0.41 uS at code 0, the code that ff searches.
Cause: with the wide reference resistor, R no longer reads 3.5 % high with ff devices,
so code 15 there carries more current and puts vcm near 1.46 V; the load cascodes of the
cells on node 2 lose their room and their output conductance rises (design review U2, V3).
Fix: none yet; the case is listed in signoff/pending. The mend is the PMOS stack's room
at the top codes when hot.

## pole1 layout: drawn loads 16 % above the schematic
Symptom: Magic's netlist of pole1 gave every load resistor as three res_high_po strips
of 3.67 um, which read 13.84 kOhm at tt, 27 C against 11.91 kOhm for the schematic's one
l=11 (one ngspice op of each on the kit); LVS passed, since it does not compare resistor
bodies.
Cause: each strip adds its two heads, about 0.96 kOhm a strip besides the body (three
strips of 3.02 um read 11.90 kOhm; forty sense strips of 50.2 um 2.036 MOhm against
1.999 MOhm for one l=2008).
Fix: the drawing gives the sizing's resistance and the schematic gives the strips as
drawn: loads and the CMFB replicas' XRD as three strips of 3.02 um, each sense resistor
as forty strips of 49.25 um (ip/gm.spice, ip/pole*.spice, layout/pole1.py). On the
schematic f0 before trim at tt moved from -5.107 to -5.068 %, noise at tt, 85 C from
113.52 to 113.58 uVrms (`sim ac at tt --schematic`, `sim noise at tt --schematic`,
before and after).

## Light netlist: signoff extract hands back the cell's own netlist
Symptom: once pole1's cell had the `extracted` key, `signoff extract signoff/pole1.toml
pole1` wrote the light netlist back into build/extracted/pole1.spice instead of Magic's,
so the writer would have merged its own output.
Cause: signoff extract writes the netlist that the cell is simulated from.
Fix: make layout takes Magic's netlist from a copy of signoff/pole1.toml without the key
(build/light/pole1.toml), and tools/lightnet.py refuses a netlist whose MOS already carry
m (tests/test_lightnet.py).

## Light netlist: the layout fault's build stopped
Symptom: the planted layout fault of signoff/pole1.toml (build = "make layout") counted as
not caught, because its build failed: signoff extract refuses a layout that does not match
its schematic.
Fix: make layout draws the refused layout, writes no light netlist and succeeds, so
signoff's lvs judges it; a filter bench then fails loudly on the missing netlist.

## Saturation table held one code on every sample
Symptom: `make mismatch` counted 18 devices in triode at ss, 85 C, 1.7 V (load cascodes
-13 mV, output followers -26 mV).
Cause: it held code 14 on all ten samples, but samples 5, 6 and 9 search code 13; at its
own code sample 6 keeps its load cascodes saturated.
Fix: sizing/optable.py --code searched runs the trim search on each sample's own draw
(the same codes as the ac bench's samples in all 22 runs compared); make mismatch uses it.

## Output followers at ss, 85 C, 1.7 V
Symptom: with each sample at its own code, the four output followers (XM1 of ip/fvf.spice)
read -6, -5 and -1 mV under Vdsat at ss, 85 C, 1.7 V (+21 mV with no mismatch).
Cause: the follower's Vds is Vgs(XM2) + Vgs(XM1) - v(in); hot, both Vgs are lowest while
vcm is highest (1.26 to 1.29 V at codes 13 and 14). The shunt XM2 had 379 mV to spare.
First fix: XM2 at l=2 (w=4): the follower kept +42 mV in the worst sample and XM2 +47 mV
at ff, -40 C at the quiet point, but with the im3 tones both dipped over the beat (XM1
-9 mV at ss, 85 C; XM2 -6 mV at ff, -40 C), and their two margins summed to -15 mV for
any length of XM2 (design review W1, W2).
Fix: a level shift from fbi to XM2's gate (three 10 um strips carrying a copy of the
reference current, bypassed by 0.39 pF), XM2 back at l=1, XMpb 10 units: fbo rises 123 mV
at ss, 85 C, and over the beat the follower keeps +63 mV there (+42 mV in sample 9) and
XM2 +41 mV at ff, -40 C (+14 mV in sample 6). Costs: 2.8 uVrms of input noise at ss,
85 C, 23 uW, and the load for 55 deg of buffer margin falls to 1.9 pF a pin (design
review X1 to X5).

## IM3 at ff, -40 C (open)
Symptom: the im3 bench at ff, -40 C, 1.7 V reads -11.8 dBc (-12.3 dBc at 1.9 V) on the
schematic, node 1 already at -15.8 dBc, against -21.6 dBc carried at ss, -40 C (design
review W3).
Cause: the cells compress at the full tone level (halving the tones gains 14.1 dB); the
figure does not follow the supply, so headroom is not it. Not traced further.
Fix: none; the im3 row is carried as out of reach, and this case is added to its entry
in signoff/pending.

## Model's CMFB runs lost their block once pole2 was drawn
Symptom: benches/model.py placed pole2_cm, the CMFB amplifier inside ip/pole2.spice, for
its CMFB runs; a drawn section reaches the benches as one flat extracted subcircuit, so
with pole2 simulated from its layout that subcircuit was no longer given to the bench.
Fix: the amplifier is one leaf block, cmfb (ip/cmfb.spice), with the lead capacitors'
node as a port; each section places it beside its own lead capacitors, the model bench
places it with node 2's, and it is listed in every bench's cells. The model figures at tt
and at ss, 85 C were the same before and after in every printed digit.

## Planted node-2 fault on the drawn pole2
Symptom: pole2_from1_q_short patched ip/pole2.spice only; once pole2 is simulated from its
drawing, the patch changes nothing that runs, and a description held one unit count for
both cells of a pair, so the drawing could not take the fault.
Fix: a pair's units may be given as I and Q counts, the smaller cell leaving its last
places to dummies (pole1's, pole2's and pole3's GDS unchanged, KLayout XOR); the patch
changes the schematic and pole2's description alike, and the fault builds with make
layout. In a scratch tree the patched pole2 extracted (LVS matching its patched schematic)
and the reset bench read 28.75 dB at tt against 44.41 dB clean (row channel_reset, 30 dB).

## Node capacitance with three sections drawn
Symptom: with pole2 and pole3 drawn at the schematic's node halves, each section alone
read about 3 to 4.5 points lower in f0 than on its schematic (pole2 at ss -29.97 % against
the row's -30 %), and pole2's trunks added 95 fF to node 1, whose halves had been sized for
pole1's own wiring alone.
Cause: a section carries its neighbours' node trunks the full height, besides its own
wiring (doc/layout.md, "Wiring of the drawn sections on the nodes").
Fix: node halves 35.35 um (node 1), 38.71 um (node 2) and 38.80 um (node 3); the filter's
centre before trim at tt reads -6.28 % with all three drawn against -6.34 % with pole1
alone, and pole2 alone -26.43 % at ss.

## Light netlist slower than 1.5 times the schematic: attempts (open)
Symptom: the ac bench at tt with pole1 simulated from its drawing takes more than 1.5
times its time on the schematic (`signoff sim ... ac --corner tt --samples 0`, with and
without --schematic, one after the other on one machine).
Cause: two parts. First, every `signoff sim` extracts and matches each drawn cell before
its decks, and Magic takes 9.3 s of that for pole1 (file times of the run folder). Magic's
GDS input joins a cut array by closing and then opening it by 85 nm, so a single column of
0.17 um cuts, which every source/drain stripe and every tap has, is opened away and each
cut is read back as a contact of its own: the 48,820 licon and 45,136 mcon cuts leave
109,000 met1 tiles, against 11,000 in a test copy whose cuts were joined into bars, which
Magic read and extracted in 1.0 s against 9.9 s. Second, the decks: the drawing's
resistor strips are one instance a strip with their joints (the schematic merges the units'
strips with m), and the 2654 wiring capacitors raise the fill-in from 3676 to 5514; the
decks alone take about 1.3 times the schematic's.
Attempt 1, the light netlist (doc/layout.md): 29.8 s against 14.9 s, 2.0 times, from 5
times on Magic's netlist.
Attempt 2, one operating point a deck: the trim search's decks and the model bench's
block decks ran an `op` before each `ac`, which solves its own from the start, so the
circuit was solved twice (290 Newton iterations each, through gmin stepping). The
search deck now reads the temperature and supply from the instances after its sweep.
Every figure of the ac and model benches at tt was the same in every printed digit
(`signoff sim ... model ac --corner tt`). A search deck alone took 1.92 against 2.36 s on
pole1's light netlist and 1.45 against 1.71 s on the schematic (`rusage`, two runs each),
but the bench runs its six conditions side by side and the saving fell to about a tenth
there: `make speed` read 24.1 s against 10.4 s (medians of three), 2.32 times, against
25.0 and 11.1 s by hand before it. Kept, as it shortens every bench that searches the code.
Attempt 3, fewer cuts: licon and mcon at three times the minimum pitch on every
source/drain stripe, well-tap stripe and tap rail, in a scratch copy (lvs and drc passed,
`signoff run signoff/pole1.toml --only drc,lvs`): 18,066 licon and 16,658 mcon, Magic in
3.4 s, and the bench 17.7 s against 10.5 s (medians of three), 1.68 times. Not kept: it
still misses, and a stripe contacted every micron is a layout chosen for the tool.
What 1.5 times would take: with the decks at 1.3 times, 0.2 times the schematic's 10.5 s,
2.1 s, is left for signoff's flattening, extraction, match and start, which take about 1 s
besides Magic, so Magic would need about 1.1 s, near the 0.9 s that it takes on a test
copy with no cuts at all (it took about 0.085 s more a thousand cuts between 16,000 and
47,000): a contact every few microns of stripe; or two columns of cuts on every stripe,
which Magic joins, on 0.63 um stripes against 0.29 um, about twice the junction
capacitance on every filter node. Neither is a layout the filter should carry for a
simulation's speed. With all three sections drawn the bench takes 54.0 s against 10.5 s
(5.2 times, `make speed`). The row stays open in signoff/pending.
