# IM3 attempt: node impedance scaling

Every node of the ladder carries about the input level at f0, and the cubic currents
of the cells that read a node reach the output through the node transimpedances. The
model of the filter (model/cbpf.py, built by the model bench from block runs at each
corner) gives each cell group's IM3 alone, and `make whatif` tries node scales and unit
counts on it, with the noise and IM3 limits corrected by the noise and im3 benches
(doc/model_scaling.md).

## What was tried

A node that swings less makes less distortion in the cells that read it and more
input-referred noise in the cells that feed it. Two scales were built and run:

| design | node scales (1, 2, 3) | cells |
|---|---|---|
| node 2 scaled | 1, 2/3, 1 | cells into node 2 from 3 to 2 units, cells reading it from 6 to 9 |
| every node at 11/12 | 11/12, 11/12, 11/12 | V-I 11 units; cells between nodes 6, 3, 3, 6 (the quieter unit, degenerated PMOS loads) |

Node 2 alone at 2/3 first gave -18.6 dBc against -14.3 dBc at tt, on the
triode-degenerated cell (scratch copy, `signoff sim` of its configuration, im3 at tt).
With the undegenerated cell the noise row then missed (135.4 uVrms at ss, 85 C), because
node 2's gmx cells carried 57 % of the noise. The search of `make whatif` found that only a
scale of 11/12 on every node meets the noise row with the quieter unit, which undoes node
2's scaling.

## Figures

| run | tt | ss (-40 C, 1.7 V) | ff (85 C, 1.9 V) | ss, 85 C, 1.7 V | noise, ss, 85 C |
|---|---:|---:|---:|---:|---:|
| node 2 at 2/3, `signoff run signoff/cbpf.toml` (.ci/run), pole1 extracted | -26.9 dBc | -23.5 dBc | -29.4 dBc | -32.38 dBc | 135.4 uVrms |
| every node at 11/12, `signoff run signoff/cbpf.toml` (.ci/run of commit 9798a9e), pole1 extracted | -25.35 dBc | -21.82 dBc | -27.89 dBc | -31.51 dBc | 111.37 uVrms |

The model of the second run gives node 2's gmx pair alone -29.7 dBc at ss, -40 C, and
node 1's and node 3's -36.8 and -35.9 dBc (doc/corners.md, Cell groups on the model). Node
scaling trades IM3 against noise: IM3 falls 40 dB a decade of the scale and the
input-referred noise rises 20 dB a decade, so the 8.2 dB that the row lacks at ss, -40 C
would cost 4.1 dB of noise, about 180 uVrms against the specification's 120 uVrms. The
noise row was met and the IM3 row moved 1.7 dB further off.
