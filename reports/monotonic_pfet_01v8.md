# Monotonic counts of pfet_01v8

The network `models/pfet_01v8.npz` (sky130_fd_pr__pfet_01v8, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 43 to 169 values, Vds 16 to 61 values, Vbs 16 to 61 values. The grid is taken at every trained length (0.15, 0.18, 0.25, 0.3, 0.5, 1, 2, 4, 8 um) and width (0.42, 0.65, 1 um), 16978923 points in all. The derivatives are the analytic Jacobian of the model.

A pair of neighbouring sweep lengths is compared only when both lie in one of the kit's length bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 um at their lower edges) and more than 10% apart, because the kit's current steps at each bin edge. For each such pair, the foundry sign of dIds/dL is the sign of I(longer) - I(shorter) at every bias point of the sweep with Vds > 0 and every trained width. Where the two currents differ by no more than 1% of the larger, the sign is not compared. The model's dIds/dL is taken from the network's ln L input at 3 lengths evenly spaced in ln L strictly between the two, and 0 points at those lengths were not compared.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 16700580 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 1934415 of 16978923 points | 0 | counted | `models:monotonic:pfet_01v8:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | 6577 of 92880 points | 0 | counted | `models:monotonic:pfet_01v8:length` |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds | Length |
| --- | ---: | ---: | ---: |
| Vds below 0.12 V | 0 of 2226744 points | 157257 of 2505087 points | 1066 of 12384 points |
| Vds at or above 0.12 V | 0 of 14473836 points | 1777158 of 14473836 points | 5511 of 80496 points |
| Vbs above -0.3 V | 0 of 6023160 points | 898971 of 6123546 points | 2244 of 34830 points |
| Vbs -0.3 to -0.9 V | 0 of 3559140 points | 421422 of 3618459 points | 1241 of 17415 points |
| Vbs below -0.9 V | 0 of 7118280 points | 614022 of 7236918 points | 3092 of 40635 points |
| Ids below 1e-09 A per square | 0 of 7889413 points | 1289173 of 8167756 points | 6577 of 42028 points |
| Ids at or above 1e-09 A per square | 0 of 8811167 points | 645242 of 8811167 points | 0 of 50852 points |

## Per length

| L (um) | Vgs | Vds |
| ---: | ---: | ---: |
| 0.15 | 0 of 1855620 points | 4113 of 1886547 points |
| 0.18 | 0 of 1855620 points | 15871 of 1886547 points |
| 0.25 | 0 of 1855620 points | 106464 of 1886547 points |
| 0.3 | 0 of 1855620 points | 143732 of 1886547 points |
| 0.5 | 0 of 1855620 points | 186627 of 1886547 points |
| 1 | 0 of 1855620 points | 341261 of 1886547 points |
| 2 | 0 of 1855620 points | 369923 of 1886547 points |
| 4 | 0 of 1855620 points | 366241 of 1886547 points |
| 8 | 0 of 1855620 points | 400183 of 1886547 points |

| Lengths (um) | Length |
| --- | ---: |
| 0.15 to 0.18 | the lengths lie in different kit bins |
| 0.18 to 0.25 | the lengths lie in different kit bins |
| 0.25 to 0.3 | 6577 of 92880 points |
| 0.3 to 0.5 | the lengths lie in different kit bins |
| 0.5 to 1 | the lengths lie in different kit bins |
| 1 to 2 | the lengths lie in different kit bins |
| 2 to 4 | the lengths lie in different kit bins |
| 4 to 8 | the lengths lie in different kit bins |

## Per width

| W (um) | Vgs | Vds | Length |
| ---: | ---: | ---: | ---: |
| 0.42 | 0 of 5566860 points | 626569 of 5659641 points | 1075 of 30960 points |
| 0.65 | 0 of 5566860 points | 637208 of 5659641 points | 2425 of 30960 points |
| 1 | 0 of 5566860 points | 670638 of 5659641 points | 3077 of 30960 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 0.42 um, Vgs = 0.0625 V, Vds = 0.09132 V, Vbs = -1.794 V (nfet sense): dIds/dVds = -1.73e-18 S, Ids = 1.12e-15 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.075 V, Vds = 0.09132 V, Vbs = -1.794 V (nfet sense): dIds/dVds = -7.873e-18 S, Ids = 1.865e-15 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.0375 V, Vds = 0.09132 V, Vbs = -1.738 V (nfet sense): dIds/dVds = -7.363e-18 S, Ids = 4.74e-16 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.05 V, Vds = 0.09132 V, Vbs = -1.738 V (nfet sense): dIds/dVds = -4.242e-17 S, Ids = 7.959e-16 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.0625 V, Vds = 0.09132 V, Vbs = -1.738 V (nfet sense): dIds/dVds = -9.327e-17 S, Ids = 1.331e-15 A

Vds, Ids at or above 1e-09 A per square:

- L = 0.18 um, W = 0.42 um, Vgs = 0.6875 V, Vds = 0.23 V, Vbs = -0.05 V (nfet sense): dIds/dVds = -1.828e-10 S, Ids = 7.809e-08 A
- L = 0.18 um, W = 0.42 um, Vgs = 0.7 V, Vds = 0.23 V, Vbs = -0.05 V (nfet sense): dIds/dVds = -7.914e-10 S, Ids = 9.474e-08 A
- L = 0.18 um, W = 0.42 um, Vgs = 0.7125 V, Vds = 0.23 V, Vbs = -0.05 V (nfet sense): dIds/dVds = -7.599e-10 S, Ids = 1.149e-07 A
- L = 0.18 um, W = 0.42 um, Vgs = 0.6625 V, Vds = 0.23 V, Vbs = 0 V (nfet sense): dIds/dVds = -2.665e-10 S, Ids = 6.407e-08 A
- L = 0.18 um, W = 0.42 um, Vgs = 0.675 V, Vds = 0.23 V, Vbs = 0 V (nfet sense): dIds/dVds = -1.381e-09 S, Ids = 7.755e-08 A

Length:

- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.02989 V, Vbs = -2.3 V (nfet sense): dIds/dL = 1.648e-27 A/um, Ids = 3.498e-28 A; ngspice 2.051e-38 A at L = 0.25 um and 1.935e-38 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.1118 V, Vbs = -2.3 V (nfet sense): dIds/dL = 5.671e-27 A/um, Ids = 1.254e-27 A; ngspice 2.84e-38 A at L = 0.25 um and 2.735e-38 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.23 V, Vbs = -2.3 V (nfet sense): dIds/dL = 1.062e-26 A/um, Ids = 2.597e-27 A; ngspice 2.99e-38 A at L = 0.25 um and 2.87e-38 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.371 V, Vbs = -2.3 V (nfet sense): dIds/dL = 1.455e-26 A/um, Ids = 4.869e-27 A; ngspice 3.117e-38 A at L = 0.25 um and 2.982e-38 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.526 V, Vbs = -2.3 V (nfet sense): dIds/dL = 6.706e-27 A/um, Ids = 1.013e-26 A; ngspice 3.239e-38 A at L = 0.25 um and 3.088e-38 A at L = 0.3 um

Length, Ids at or above 1e-09 A per square:

- none

Made by `basefetnet monotonic models/pfet_01v8.npz --pending signoff/pending --report reports/monotonic_pfet_01v8.md`.
