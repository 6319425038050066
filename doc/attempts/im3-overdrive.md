# IM3 attempt: more overdrive at the same Gm

With Gm held by the constant-gm bias, a square-law pair's overdrive is Gm / (mu Cox W/L).
It falls as mobility rises in the cold, about 1.9 times from 85 C to -40 C, which is why
the IM3 row misses most at ss, -40 C and holds at ss, 85 C (row im3_ss_hot). This
attempt spends the power that is left on overdrive.

## What was tried

The pair unit went from l=4 to l=4.2 with 5 % more unit current (the coarse trim stage
fed 21/16 of the reference over twice its diode units), which held Gm within 0.3 %. It
was run in a scratch copy at node scale 1, every block a schematic (`signoff sim` of the
copy's configuration, im3 at ss, which also runs the im3_ss_hot row's 85 C), and the
headroom with sizing/optable.py --corner ss_hot at codes 14 and 15.

| figure | before | with 5 % more overdrive |
|---|---:|---:|
| IM3 at ss, -40 C, 1.7 V | -19.98 dBc | -21.09 dBc |
| IM3 at ss, 85 C, 1.7 V, change | | 1.0 dB better |
| supply power at tt | | +0.095 mW |
| vcm at ss, 85 C, 1.7 V | | +31 mV |
| load cascode at ss, 85 C, 1.7 V, code 15 | +12 mV over Vdsat | -19 mV (triode) |
| CMFB error pair and buffer follower, same case, code 14 | saturated | in triode |

The step was not kept, since it took devices out of saturation at the hot low-supply
corner at the code that the slow corner searches.

## What -30 dBc would take

The built design reads -21.82 dBc at ss, -40 C (`signoff run signoff/cbpf.toml`,
.ci/run of commit 9798a9e, pole1 extracted), 8.2 dB from the row, and -25.35 dBc at tt and
-27.89 dBc at ff. One step of this attempt gave 1.11 dB for 5.4 % of overdrive, so 8.2 dB
needs about 1.5 times the overdrive (1.6 by the square law, where IM3 falls as the square
of the overdrive), and the same factor of cell current at the same Gm. The cells take
about 1.9 mW of the 2.05 mW at tt, so the filter would draw 2.9 to 3.2 mW against the
specification's 2.4 mW. When hot, the pairs' overdrive would rise from 0.49 V to about
0.75 V at ss, 85 C and vcm with it to about 1.55 V, on a 1.7 V supply that leaves the PMOS
stack only 0.38 V above vcm at code 15 today. The headroom is in the cold (vcm 1.00 V at
ss, -40 C against 1.29 V at 85 C), which a constant-gm bias cannot give to the pairs at a
fixed W/L. Node scaling cannot buy it either (the node-scale record). The row is out of
reach at 2.4 mW with this architecture; a high-linearity mode that raises the cells'
current at the same Gm in the cold is the way to it, and comes after the specification's
rows.
