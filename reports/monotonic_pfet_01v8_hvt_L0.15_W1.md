# Monotonic counts of pfet_01v8_hvt at L = 0.15 um, W = 1 um

The network `models/pfet_01v8_hvt/L0.15_W1.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its own geometry sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 97 to 385 values, Vds 66 to 261 values, Vbs 27 to 105 values. The grid is taken at every trained length (0.15 um) and width (1 um), 10550925 points in all. The derivatives are the analytic Jacobian of the model.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 10510500 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 112472 of 10550925 points | 0 | counted | `models:monotonic:pfet_01v8_hvt:L0.15_W1:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | not applicable, a cell-geometry network has one trained length | | | |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds |
| --- | ---: | ---: |
| Vds below 0.12 V | 0 of 1899975 points | 6565 of 1940400 points |
| Vds at or above 0.12 V | 0 of 8610525 points | 105907 of 8610525 points |
| Vbs above -0.3 V | 0 of 3203200 points | 21590 of 3215520 points |
| Vbs -0.3 to -0.9 V | 0 of 2502500 points | 26562 of 2512125 points |
| Vbs below -0.9 V | 0 of 4804800 points | 64320 of 4823280 points |
| Ids below 1e-09 A per square | 0 of 4709866 points | 112472 of 4750291 points |
| Ids at or above 1e-09 A per square | 0 of 5800634 points | 0 of 5800634 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 1 um, Vgs = -2.3 V, Vds = 0.875 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -6.644e-41 S, Ids = 1.818e-36 A
- L = 0.15 um, W = 1 um, Vgs = -2.3 V, Vds = 0.8875 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -8.078e-38 S, Ids = 1.818e-36 A
- L = 0.15 um, W = 1 um, Vgs = -2.3 V, Vds = 0.9 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.532e-37 S, Ids = 1.816e-36 A
- L = 0.15 um, W = 1 um, Vgs = -2.3 V, Vds = 0.9125 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.179e-37 S, Ids = 1.814e-36 A
- L = 0.15 um, W = 1 um, Vgs = -2.3 V, Vds = 0.925 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.755e-37 S, Ids = 1.811e-36 A

Vds, Ids at or above 1e-09 A per square:

- none

Made by `basefetnet monotonic models/pfet_01v8_hvt/L0.15_W1.npz --report reports/monotonic_pfet_01v8_hvt_L0.15_W1.md`.
