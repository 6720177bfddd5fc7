# Monotonic counts of nfet_01v8 at L = 0.15 um, W = 0.42 um

The network `models/nfet_01v8/L0.15_W0.42.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its own geometry sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 97 to 385 values, Vds 43 to 169 values, Vbs 27 to 105 values. The grid is taken at every trained length (0.15 um) and width (0.42 um), 6831825 points in all. The derivatives are the analytic Jacobian of the model.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 6791400 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 5012 of 6831825 points | 0 | counted | `models:monotonic:nfet_01v8:L0.15_W0.42:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | not applicable, a cell-geometry network has one trained length | | | |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds |
| --- | ---: | ---: |
| Vds below 0.12 V | 0 of 1899975 points | 0 of 1940400 points |
| Vds at or above 0.12 V | 0 of 4891425 points | 5012 of 4891425 points |
| Vbs above -0.3 V | 0 of 2069760 points | 3891 of 2082080 points |
| Vbs -0.3 to -0.9 V | 0 of 1617000 points | 771 of 1626625 points |
| Vbs below -0.9 V | 0 of 3104640 points | 350 of 3123120 points |
| Ids below 1e-09 A per square | 0 of 2783889 points | 4407 of 2824314 points |
| Ids at or above 1e-09 A per square | 0 of 4007511 points | 605 of 4007511 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 0.42 um, Vgs = 0.6188 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.42e-13 S, Ids = 3.46e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.625 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -5.187e-11 S, Ids = 4.101e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.6312 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.198e-10 S, Ids = 4.859e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.6375 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.075e-10 S, Ids = 5.755e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.6438 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -3.191e-10 S, Ids = 6.815e-09 A

Vds, Ids at or above 1e-09 A per square:

- L = 0.15 um, W = 0.42 um, Vgs = 0.6188 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.42e-13 S, Ids = 3.46e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.625 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -5.187e-11 S, Ids = 4.101e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.6312 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.198e-10 S, Ids = 4.859e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.6375 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.075e-10 S, Ids = 5.755e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.6438 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -3.191e-10 S, Ids = 6.815e-09 A

Made by `basefetnet monotonic models/nfet_01v8/L0.15_W0.42.npz --pending signoff/pending --report reports/monotonic_nfet_01v8_L0.15_W0.42.md`.
