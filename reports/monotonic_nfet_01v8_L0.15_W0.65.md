# Monotonic counts of nfet_01v8 at L = 0.15 um, W = 0.65 um

The network `models/nfet_01v8/L0.15_W0.65.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its own geometry sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 97 to 385 values, Vds 43 to 169 values, Vbs 27 to 105 values. The grid is taken at every trained length (0.15 um) and width (0.65 um), 6831825 points in all. The derivatives are the analytic Jacobian of the model.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 6791400 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 28455 of 6831825 points | 0 | counted | `models:monotonic:nfet_01v8:L0.15_W0.65:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | not applicable, a cell-geometry network has one trained length | | | |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds |
| --- | ---: | ---: |
| Vds below 0.12 V | 0 of 1899975 points | 0 of 1940400 points |
| Vds at or above 0.12 V | 0 of 4891425 points | 28455 of 4891425 points |
| Vbs above -0.3 V | 0 of 2069760 points | 14101 of 2082080 points |
| Vbs -0.3 to -0.9 V | 0 of 1617000 points | 6887 of 1626625 points |
| Vbs below -0.9 V | 0 of 3104640 points | 7467 of 3123120 points |
| Ids below 1e-09 A per square | 0 of 2725384 points | 18383 of 2765809 points |
| Ids at or above 1e-09 A per square | 0 of 4066016 points | 10072 of 4066016 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 0.65 um, Vgs = -2.3 V, Vds = 2.116 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -3.288e-29 S, Ids = 2.448e-26 A
- L = 0.15 um, W = 0.65 um, Vgs = -2.3 V, Vds = 2.162 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -5.065e-28 S, Ids = 2.447e-26 A
- L = 0.15 um, W = 0.65 um, Vgs = -2.3 V, Vds = 2.208 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -9.407e-28 S, Ids = 2.443e-26 A
- L = 0.15 um, W = 0.65 um, Vgs = -2.3 V, Vds = 2.254 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.333e-27 S, Ids = 2.438e-26 A
- L = 0.15 um, W = 0.65 um, Vgs = -2.3 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.681e-27 S, Ids = 2.431e-26 A

Vds, Ids at or above 1e-09 A per square:

- L = 0.15 um, W = 0.65 um, Vgs = 2 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -7.576e-07 S, Ids = 0.0003244 A
- L = 0.15 um, W = 0.65 um, Vgs = 2.025 V, Vds = 2.208 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -7.722e-07 S, Ids = 0.0003319 A
- L = 0.15 um, W = 0.65 um, Vgs = 2.025 V, Vds = 2.254 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.109e-06 S, Ids = 0.0003318 A
- L = 0.15 um, W = 0.65 um, Vgs = 2.025 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -3.026e-06 S, Ids = 0.0003317 A
- L = 0.15 um, W = 0.65 um, Vgs = 2.05 V, Vds = 2.162 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.006e-06 S, Ids = 0.0003395 A

Made by `basefetnet monotonic models/nfet_01v8/L0.15_W0.65.npz --pending signoff/pending --report reports/monotonic_nfet_01v8_L0.15_W0.65.md`.
