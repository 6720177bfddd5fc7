# Monotonic counts of nfet_01v8

The network `models/nfet_01v8.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 43 to 169 values, Vds 16 to 61 values, Vbs 16 to 61 values. The grid is taken at every trained length (0.15, 0.18, 0.25, 0.3, 0.5, 1, 2, 4, 8 um) and width (0.42, 0.65, 1 um), 16978923 points in all. The derivatives are the analytic Jacobian of the model.

A pair of neighbouring sweep lengths is compared only when both lie in one of the kit's length bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 um at their lower edges) and more than 10% apart, because the kit's current steps at each bin edge. For each such pair, the foundry sign of dIds/dL is the sign of I(longer) - I(shorter) at every bias point of the sweep with Vds > 0 and every trained width. Where the two currents differ by no more than 1% of the larger, the sign is not compared. The model's dIds/dL is taken from the network's ln L input at 3 lengths evenly spaced in ln L strictly between the two, and 1656 points at those lengths were not compared.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 16700580 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 1132164 of 16978923 points | 0 | counted | `models:monotonic:nfet_01v8:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | 10198 of 91224 points | 0 | counted | `models:monotonic:nfet_01v8:length` |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds | Length |
| --- | ---: | ---: | ---: |
| Vds below 0.12 V | 0 of 2226744 points | 65317 of 2505087 points | 1257 of 12147 points |
| Vds at or above 0.12 V | 0 of 14473836 points | 1066847 of 14473836 points | 8941 of 79077 points |
| Vbs above -0.3 V | 0 of 6023160 points | 398688 of 6123546 points | 2786 of 34110 points |
| Vbs -0.3 to -0.9 V | 0 of 3559140 points | 218408 of 3618459 points | 1859 of 17022 points |
| Vbs below -0.9 V | 0 of 7118280 points | 515068 of 7236918 points | 5553 of 40092 points |
| Ids below 1e-09 A per square | 0 of 6340593 points | 888934 of 6618936 points | 7627 of 35223 points |
| Ids at or above 1e-09 A per square | 0 of 10359987 points | 243230 of 10359987 points | 2571 of 56001 points |

## Per length

| L (um) | Vgs | Vds |
| ---: | ---: | ---: |
| 0.15 | 0 of 1855620 points | 2735 of 1886547 points |
| 0.18 | 0 of 1855620 points | 14396 of 1886547 points |
| 0.25 | 0 of 1855620 points | 31450 of 1886547 points |
| 0.3 | 0 of 1855620 points | 40391 of 1886547 points |
| 0.5 | 0 of 1855620 points | 154945 of 1886547 points |
| 1 | 0 of 1855620 points | 174466 of 1886547 points |
| 2 | 0 of 1855620 points | 180588 of 1886547 points |
| 4 | 0 of 1855620 points | 264531 of 1886547 points |
| 8 | 0 of 1855620 points | 268662 of 1886547 points |

| Lengths (um) | Length |
| --- | ---: |
| 0.15 to 0.18 | the lengths lie in different kit bins |
| 0.18 to 0.25 | the lengths lie in different kit bins |
| 0.25 to 0.3 | 10198 of 91224 points |
| 0.3 to 0.5 | the lengths lie in different kit bins |
| 0.5 to 1 | the lengths lie in different kit bins |
| 1 to 2 | the lengths lie in different kit bins |
| 2 to 4 | the lengths lie in different kit bins |
| 4 to 8 | the lengths lie in different kit bins |

## Per width

| W (um) | Vgs | Vds | Length |
| ---: | ---: | ---: | ---: |
| 0.42 | 0 of 5566860 points | 332223 of 5659641 points | 4034 of 30591 points |
| 0.65 | 0 of 5566860 points | 391766 of 5659641 points | 3003 of 30249 points |
| 1 | 0 of 5566860 points | 408175 of 5659641 points | 3161 of 30384 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 1.434 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.752e-30 S, Ids = 2.308e-28 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 1.479 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.362e-29 S, Ids = 2.304e-28 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 1.524 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.543e-29 S, Ids = 2.298e-28 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 1.569 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -9.816e-30 S, Ids = 2.292e-28 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.162 V, Vds = 1.434 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.637e-29 S, Ids = 4.943e-28 A

Vds, Ids at or above 1e-09 A per square:

- L = 0.15 um, W = 0.42 um, Vgs = 0.4625 V, Vds = 0.1118 V, Vbs = 0.09375 V (nfet sense): dIds/dVds = -1.349e-10 S, Ids = 2.867e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.475 V, Vds = 0.1118 V, Vbs = 0.09375 V (nfet sense): dIds/dVds = -1.026e-11 S, Ids = 4.043e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.4625 V, Vds = 0.1118 V, Vbs = 0.125 V (nfet sense): dIds/dVds = -2.88e-10 S, Ids = 3.727e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.4625 V, Vds = 0.1413 V, Vbs = 0.125 V (nfet sense): dIds/dVds = -9.867e-11 S, Ids = 3.716e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.475 V, Vds = 0.1118 V, Vbs = 0.125 V (nfet sense): dIds/dVds = -1.177e-10 S, Ids = 5.229e-09 A

Length:

- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.02989 V, Vbs = -2.3 V (nfet sense): dIds/dL = 1.349e-34 A/um, Ids = 1.224e-34 A; ngspice 9.109e-38 A at L = 0.25 um and 7.213e-38 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.1118 V, Vbs = -2.3 V (nfet sense): dIds/dL = 5.558e-34 A/um, Ids = 3.763e-34 A; ngspice 1.421e-37 A at L = 0.25 um and 1.096e-37 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.23 V, Vbs = -2.3 V (nfet sense): dIds/dL = 1.939e-33 A/um, Ids = 6.48e-34 A; ngspice 1.561e-37 A at L = 0.25 um and 1.184e-37 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.371 V, Vbs = -2.3 V (nfet sense): dIds/dL = 4.095e-33 A/um, Ids = 8.52e-34 A; ngspice 1.67e-37 A at L = 0.25 um and 1.249e-37 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.526 V, Vbs = -2.3 V (nfet sense): dIds/dL = 5.2e-33 A/um, Ids = 9.077e-34 A; ngspice 1.772e-37 A at L = 0.25 um and 1.306e-37 A at L = 0.3 um

Length, Ids at or above 1e-09 A per square:

- L = 0.2617 um, W = 0.42 um, Vgs = 0.7 V, Vds = 0.02989 V, Vbs = -1.625 V (nfet sense): dIds/dL = 1.822e-09 A/um, Ids = 3.922e-09 A; ngspice 3.711e-09 A at L = 0.25 um and 3.32e-09 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = 0.7 V, Vds = 0.1118 V, Vbs = -1.625 V (nfet sense): dIds/dL = 1.225e-09 A/um, Ids = 6.271e-09 A; ngspice 5.958e-09 A at L = 0.25 um and 5.166e-09 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = 0.65 V, Vds = 0.02989 V, Vbs = -1.4 V (nfet sense): dIds/dL = 3.088e-09 A/um, Ids = 1.983e-09 A; ngspice 1.819e-09 A at L = 0.25 um and 1.707e-09 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = 0.65 V, Vds = 0.1118 V, Vbs = -1.4 V (nfet sense): dIds/dL = 4.119e-09 A/um, Ids = 3.1e-09 A; ngspice 2.9e-09 A at L = 0.25 um and 2.64e-09 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = 0.65 V, Vds = 0.23 V, Vbs = -1.4 V (nfet sense): dIds/dL = 1.35e-09 A/um, Ids = 3.485e-09 A; ngspice 3.371e-09 A at L = 0.25 um and 2.986e-09 A at L = 0.3 um

Made by `basefetnet monotonic models/nfet_01v8.npz --pending signoff/pending --report reports/monotonic_nfet_01v8.md`.
