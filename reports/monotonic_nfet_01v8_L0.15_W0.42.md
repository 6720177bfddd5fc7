# Monotonic counts of nfet_01v8 at L = 0.15 um, W = 0.42 um

The network `models/nfet_01v8/L0.15_W0.42.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its own geometry sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 97 to 385 values, Vds 66 to 261 values, Vbs 27 to 105 values. The grid is taken at every trained length (0.15 um) and width (0.42 um), 10550925 points in all. The derivatives are the analytic Jacobian of the model.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 10510500 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 61295 of 10550925 points | 0 | counted | `models:monotonic:nfet_01v8:L0.15_W0.42:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | not applicable, a cell-geometry network has one trained length | | | |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds |
| --- | ---: | ---: |
| Vds below 0.12 V | 0 of 1899975 points | 2066 of 1940400 points |
| Vds at or above 0.12 V | 0 of 8610525 points | 59229 of 8610525 points |
| Vbs above -0.3 V | 0 of 3203200 points | 35698 of 3215520 points |
| Vbs -0.3 to -0.9 V | 0 of 2502500 points | 12027 of 2512125 points |
| Vbs below -0.9 V | 0 of 4804800 points | 13570 of 4823280 points |
| Ids below 1e-09 A per square | 0 of 4244502 points | 61295 of 4284927 points |
| Ids at or above 1e-09 A per square | 0 of 6265998 points | 0 of 6265998 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.2175 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.069e-31 S, Ids = 1.03e-29 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.22 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -5.222e-31 S, Ids = 1.03e-29 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.2225 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -8.118e-31 S, Ids = 1.03e-29 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.225 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.076e-30 S, Ids = 1.03e-29 A
- L = 0.15 um, W = 0.42 um, Vgs = -2.3 V, Vds = 0.2275 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -1.316e-30 S, Ids = 1.029e-29 A

Vds, Ids at or above 1e-09 A per square:

- none

Made by `basefetnet monotonic models/nfet_01v8/L0.15_W0.42.npz --report reports/monotonic_nfet_01v8_L0.15_W0.42.md`.
