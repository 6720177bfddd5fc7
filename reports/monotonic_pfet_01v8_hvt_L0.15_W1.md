# Monotonic counts of pfet_01v8_hvt at L = 0.15 um, W = 1 um

The network `models/pfet_01v8_hvt/L0.15_W1.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its own geometry sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 97 to 385 values, Vds 43 to 169 values, Vbs 27 to 105 values. The grid is taken at every trained length (0.15 um) and width (1 um), 6831825 points in all. The derivatives are the analytic Jacobian of the model.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 6791400 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 16813 of 6831825 points | 0 | counted | `models:monotonic:pfet_01v8_hvt:L0.15_W1:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | not applicable, a cell-geometry network has one trained length | | | |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds |
| --- | ---: | ---: |
| Vds below 0.12 V | 0 of 1899975 points | 76 of 1940400 points |
| Vds at or above 0.12 V | 0 of 4891425 points | 16737 of 4891425 points |
| Vbs above -0.3 V | 0 of 2069760 points | 725 of 2082080 points |
| Vbs -0.3 to -0.9 V | 0 of 1617000 points | 1764 of 1626625 points |
| Vbs below -0.9 V | 0 of 3104640 points | 14324 of 3123120 points |
| Ids below 1e-09 A per square | 0 of 3091342 points | 16813 of 3131767 points |
| Ids at or above 1e-09 A per square | 0 of 3700058 points | 0 of 3700058 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 1 um, Vgs = -0.5625 V, Vds = 2.162 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.462e-28 S, Ids = 2.229e-26 A
- L = 0.15 um, W = 1 um, Vgs = -0.5625 V, Vds = 2.208 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -4.69e-28 S, Ids = 2.227e-26 A
- L = 0.15 um, W = 1 um, Vgs = -0.5625 V, Vds = 2.254 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -6.982e-28 S, Ids = 2.225e-26 A
- L = 0.15 um, W = 1 um, Vgs = -0.5625 V, Vds = 2.3 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -8.271e-28 S, Ids = 2.221e-26 A
- L = 0.15 um, W = 1 um, Vgs = -0.475 V, Vds = 1.933 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.545e-27 S, Ids = 1.094e-25 A

Vds, Ids at or above 1e-09 A per square:

- none

Made by `basefetnet monotonic models/pfet_01v8_hvt/L0.15_W1.npz --pending signoff/pending --report reports/monotonic_pfet_01v8_hvt_L0.15_W1.md`.
