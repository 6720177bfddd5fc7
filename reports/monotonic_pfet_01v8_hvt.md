# Monotonic counts of pfet_01v8_hvt

The network `models/pfet_01v8_hvt.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [69, 33]) is evaluated on a grid 4 times denser than the training grid of its sweep, in the nfet sense with the source at 0 V. Each voltage axis of the sweep has 3 evenly spaced values inserted between neighbours and is kept inside the voltage box (Vgs from -2.3 to 2.3 V, Vds from 0 to 2.3 V, Vbs from -2.3 to 0.5 V). This takes Vgs 43 to 169 values, Vds 16 to 61 values, Vbs 16 to 61 values. The grid is taken at every trained length (0.15, 0.18, 0.25, 0.3, 0.5, 1, 2, 4, 8 um) and width (0.42, 0.65, 1 um), 16978923 points in all. The derivatives are the analytic Jacobian of the model.

A pair of neighbouring sweep lengths is compared only when both lie in one of the kit's length bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 um at their lower edges) and more than 10% apart, because the kit's current steps at each bin edge. For each such pair, the foundry sign of dIds/dL is the sign of I(longer) - I(shorter) at every bias point of the sweep with Vds > 0 and every trained width. Where the two currents differ by no more than 1% of the larger, the sign is not compared. The model's dIds/dL is taken from the network's ln L input at 3 lengths evenly spaced in ln L strictly between the two, and 27 points at those lengths were not compared.

| Count | Violation | Points | Exactly zero | Rule | Pending key |
| --- | --- | ---: | ---: | --- | --- |
| Vgs | dIds/dVgs <= 0 at Vds > 0 | 0 of 16700580 points | 0 | must be zero |  |
| Vds | dIds/dVds <= 0, Vds = 0 included | 2619767 of 16978923 points | 0 | counted | `models:monotonic:pfet_01v8_hvt:vds` |
| Length | sign of dIds/dL differs from the foundry sweep's | 5997 of 92853 points | 0 | counted | `models:monotonic:pfet_01v8_hvt:length` |

A non-zero Vgs count fails the command. A non-zero Vds or length count stands in `signoff/pending` under its key, with the count as this table prints it.

## Per region

| Part | Vgs | Vds | Length |
| --- | ---: | ---: | ---: |
| Vds below 0.12 V | 0 of 2226744 points | 68062 of 2505087 points | 744 of 12375 points |
| Vds at or above 0.12 V | 0 of 14473836 points | 2551705 of 14473836 points | 5253 of 80478 points |
| Vbs above -0.3 V | 0 of 6023160 points | 902814 of 6123546 points | 1805 of 34812 points |
| Vbs -0.3 to -0.9 V | 0 of 3559140 points | 554896 of 3618459 points | 1110 of 17409 points |
| Vbs below -0.9 V | 0 of 7118280 points | 1162057 of 7236918 points | 3082 of 40632 points |
| Ids below 1e-09 A per square | 0 of 8968448 points | 2007004 of 9246791 points | 5997 of 48106 points |
| Ids at or above 1e-09 A per square | 0 of 7732132 points | 612763 of 7732132 points | 0 of 44747 points |

## Per length

| L (um) | Vgs | Vds |
| ---: | ---: | ---: |
| 0.15 | 0 of 1855620 points | 5551 of 1886547 points |
| 0.18 | 0 of 1855620 points | 20749 of 1886547 points |
| 0.25 | 0 of 1855620 points | 110376 of 1886547 points |
| 0.3 | 0 of 1855620 points | 180294 of 1886547 points |
| 0.5 | 0 of 1855620 points | 360830 of 1886547 points |
| 1 | 0 of 1855620 points | 386646 of 1886547 points |
| 2 | 0 of 1855620 points | 446974 of 1886547 points |
| 4 | 0 of 1855620 points | 507763 of 1886547 points |
| 8 | 0 of 1855620 points | 600584 of 1886547 points |

| Lengths (um) | Length |
| --- | ---: |
| 0.15 to 0.18 | the lengths lie in different kit bins |
| 0.18 to 0.25 | the lengths lie in different kit bins |
| 0.25 to 0.3 | 5997 of 92853 points |
| 0.3 to 0.5 | the lengths lie in different kit bins |
| 0.5 to 1 | the lengths lie in different kit bins |
| 1 to 2 | the lengths lie in different kit bins |
| 2 to 4 | the lengths lie in different kit bins |
| 4 to 8 | the lengths lie in different kit bins |

## Per width

| W (um) | Vgs | Vds | Length |
| ---: | ---: | ---: | ---: |
| 0.42 | 0 of 5566860 points | 964935 of 5659641 points | 951 of 30945 points |
| 0.65 | 0 of 5566860 points | 918533 of 5659641 points | 5036 of 30948 points |
| 1 | 0 of 5566860 points | 736299 of 5659641 points | 10 of 30960 points |

## First violating points

Points are taken in the order of L, W, Vbs, Vgs and Vds, each ascending, first over the whole grid and then where the model's Ids is at least 1e-09 A per square.

Vgs:

- none

Vgs, Ids at or above 1e-09 A per square:

- none

Vds:

- L = 0.15 um, W = 0.42 um, Vgs = -0.2375 V, Vds = 0.649 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.549e-22 S, Ids = 7.628e-21 A
- L = 0.15 um, W = 0.42 um, Vgs = -0.2375 V, Vds = 0.69 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -2.75e-22 S, Ids = 7.615e-21 A
- L = 0.15 um, W = 0.42 um, Vgs = -0.1 V, Vds = 0.567 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -9.203e-22 S, Ids = 5.307e-20 A
- L = 0.15 um, W = 0.42 um, Vgs = -0.1 V, Vds = 0.608 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -7.137e-21 S, Ids = 5.289e-20 A
- L = 0.15 um, W = 0.42 um, Vgs = -0.1 V, Vds = 0.649 V, Vbs = -2.3 V (nfet sense): dIds/dVds = -8.911e-21 S, Ids = 5.255e-20 A

Vds, Ids at or above 1e-09 A per square:

- L = 0.15 um, W = 0.42 um, Vgs = 0.45 V, Vds = 0.1709 V, Vbs = 0.375 V (nfet sense): dIds/dVds = -9.879e-12 S, Ids = 2.861e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.4375 V, Vds = 0.1709 V, Vbs = 0.4062 V (nfet sense): dIds/dVds = -1.315e-10 S, Ids = 2.814e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.4375 V, Vds = 0.2004 V, Vbs = 0.4062 V (nfet sense): dIds/dVds = -7.964e-11 S, Ids = 2.81e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.45 V, Vds = 0.1709 V, Vbs = 0.4062 V (nfet sense): dIds/dVds = -5.788e-11 S, Ids = 3.574e-09 A
- L = 0.15 um, W = 0.42 um, Vgs = 0.45 V, Vds = 0.2004 V, Vbs = 0.4062 V (nfet sense): dIds/dVds = -6.234e-11 S, Ids = 3.571e-09 A

Length:

- L = 0.2617 um, W = 0.42 um, Vgs = -0.65 V, Vds = 0.02989 V, Vbs = -1 V (nfet sense): dIds/dL = -7.782e-24 A/um, Ids = 2.7e-25 A; ngspice 1.269e-29 A at L = 0.25 um and 1.381e-29 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -0.65 V, Vds = 0.1118 V, Vbs = -1 V (nfet sense): dIds/dL = -1.864e-23 A/um, Ids = 6.188e-25 A; ngspice 1.873e-29 A at L = 0.25 um and 2.011e-29 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -0.65 V, Vds = 0.23 V, Vbs = -1 V (nfet sense): dIds/dL = -2.806e-23 A/um, Ids = 8.692e-25 A; ngspice 2.046e-29 A at L = 0.25 um and 2.15e-29 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -0.65 V, Vds = 0.371 V, Vbs = -1 V (nfet sense): dIds/dL = -3.721e-23 A/um, Ids = 1.067e-24 A; ngspice 2.219e-29 A at L = 0.25 um and 2.28e-29 A at L = 0.3 um
- L = 0.2617 um, W = 0.42 um, Vgs = -0.65 V, Vds = 0.02989 V, Vbs = -0.8 V (nfet sense): dIds/dL = -1.18e-23 A/um, Ids = 4.517e-25 A; ngspice 5.465e-29 A at L = 0.25 um and 6.517e-29 A at L = 0.3 um

Length, Ids at or above 1e-09 A per square:

- none

Made by `basefetnet monotonic models/pfet_01v8_hvt.npz --pending signoff/pending --report reports/monotonic_pfet_01v8_hvt.md`.
