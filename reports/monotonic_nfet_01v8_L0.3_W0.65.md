# Monotonic counts of nfet_01v8 at L = 0.3 um, W = 0.65 um

The network `models/nfet_01v8/L0.3_W0.65.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its own geometry sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 97 to 385 values, Vds 43 to 169 values, Vbs 27 to 105 values. The grid is taken at every trained length (0.3 um) and width (0.65 um), 6831825 points in all. The derivatives are the analytic Jacobian of the model.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 6791400 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 86992 of 6831825 points | 0 | counted | `models:monotonic:nfet_01v8:L0.3_W0.65:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | not applicable, a cell-geometry network has one trained length | | | |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds |
| --- | ---: | ---: |
| Vds below 0.12 V | 0 of 1899975 points | 5325 of 1940400 points |
| Vds at or above 0.12 V | 0 of 4891425 points | 81667 of 4891425 points |
| Vbs above -0.3 V | 0 of 2069760 points | 52370 of 2082080 points |
| Vbs -0.3 to -0.9 V | 0 of 1617000 points | 13662 of 1626625 points |
| Vbs below -0.9 V | 0 of 3104640 points | 20960 of 3123120 points |
| Ids below 1e-09 A per square | 0 of 2654948 points | 16089 of 2695373 points |
| Ids at or above 1e-09 A per square | 0 of 4136452 points | 70903 of 4136452 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.3 um, W = 0.65 um, Vgs = -0.7875 V, Vds = 1.166 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -3.37e-30 S, Ids = 1.397e-28 A
- L = 0.3 um, W = 0.65 um, Vgs = -0.7875 V, Vds = 1.21 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.778e-29 S, Ids = 1.392e-28 A
- L = 0.3 um, W = 0.65 um, Vgs = -0.7875 V, Vds = 1.255 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.168e-29 S, Ids = 1.383e-28 A
- L = 0.3 um, W = 0.65 um, Vgs = -0.7875 V, Vds = 1.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.663e-29 S, Ids = 1.374e-28 A
- L = 0.3 um, W = 0.65 um, Vgs = -0.7875 V, Vds = 1.344 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -4.342e-30 S, Ids = 1.369e-28 A

Vds, Ids at or above 1e-09 A per square:

- L = 0.3 um, W = 0.65 um, Vgs = 1.512 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.291e-07 S, Ids = 7.459e-05 A
- L = 0.3 um, W = 0.65 um, Vgs = 1.519 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.666e-07 S, Ids = 7.585e-05 A
- L = 0.3 um, W = 0.65 um, Vgs = 1.525 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -4.106e-07 S, Ids = 7.711e-05 A
- L = 0.3 um, W = 0.65 um, Vgs = 1.531 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -5.611e-07 S, Ids = 7.838e-05 A
- L = 0.3 um, W = 0.65 um, Vgs = 1.538 V, Vds = 2.254 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.443e-07 S, Ids = 7.967e-05 A

Made by `basefetnet monotonic models/nfet_01v8/L0.3_W0.65.npz --pending signoff/pending --report reports/monotonic_nfet_01v8_L0.3_W0.65.md`.
