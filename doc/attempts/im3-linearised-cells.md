# IM3 attempt: linearised cells

The first gm cell was a triode-degenerated l=2 pair (Vov 0.21 V, T 0.57), and the
filter read -14.3 dBc at tt against the specification's -30 dBc (`signoff sim
signoff/cbpf.toml im3 --corner tt`). Node by node the complex spectrum read -20.6, -16.1
and -14.3 dBc, and one cell alone gave -33 dBc at 0.1 V a tone. The degeneration ratio
was tried first (T from 0.25 to 1.3 at the same current), which moved one cell only
between -33 and -34 dBc.

## What was tried

The plan names linearised differential pairs as the second remedy ('Circuits that make
use of symmetry', section 4.2.1, the unbalanced cross-coupled pairs). Two cells were
compared in a unit deck at the same current per unit of Gm:

| cell | IM3 of one cell, 0.1 V a tone | Gm against trim code |
|---|---|---|
| two unbalanced 1:K pairs, cross-coupled | -26 to -41 dBc, best at K = 1 in strong inversion | leaves the common law in weak inversion |
| undegenerated lvt pair, w=1 l=4, Vov about 0.3 V | -46 dBc | one law at every code (`make gmcode`) |

The unbalanced pairs lost to K = 1, where they are a plain pair, so the undegenerated
l=4 pair was built (with node 2 scaled by 2/3 and the vcm replica moved to the new pair
unit, commit "Undegenerated l=4 pair and node-2 scaling for IM3").

## Figures

| run | tt | ss (-40 C, 1.7 V) | ff (85 C, 1.9 V) | ss, 85 C, 1.7 V |
|---|---:|---:|---:|---:|
| `signoff sim signoff/cbpf.toml im3 --corner tt`, schematic, first build of the pair | -27.5 dBc | | | |
| `signoff sim signoff/cbpf.toml im3 --corner tt,ss`, every block a schematic | -26.93 dBc | -23.45 dBc | | -32.57 dBc |
| `signoff run signoff/cbpf.toml` (.ci/run), pole1 extracted | -26.9 dBc | -23.5 dBc | -29.4 dBc | -32.38 dBc |

The cell itself is no longer the limit: at ss, -40 C, 1.7 V the complex spectrum of each
node read -39.1, -28.8 and -23.5 dBc (pole1 extracted), so the distortion grows along the
ladder through the gmx cells of nodes 2 and 3. The row missed at tt by 3.1 dB and at ss,
-40 C by 6.5 dB. The remaining 2.5 dB at tt needed about 1.3 times the overdrive, and so
1.3 times the cell current, which the next attempts weighed.
