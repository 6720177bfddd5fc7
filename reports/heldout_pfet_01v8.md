# Held-out figures of pfet_01v8

The network `models/pfet_01v8.npz` (sky130_fd_pr__pfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its sweep. Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the fit's loss floor of 4.1e-12 A per square. Points under the loss floor are counted apart. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V, nfet sense). Points at Vds = 0 carry no current in either model and are left out.

## Per length

| L (um) | trained | above floor | median % | 95th % | worst % | below floor | median dec | worst dec | under loss floor | median dec |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.15 | yes | 38802 | 3.37 | 15.9 | 56.5 | 8273 | 0.0309 | 0.222 | 11515 | 0.313 |
| 0.18 | yes | 35870 | 2.87 | 13.2 | 71.9 | 8302 | 0.034 | 0.324 | 14418 | 0.313 |
| 0.22 | no, reported only | 33546 | 3.87 | 26.3 | 128 | 7724 | 0.0553 | 0.447 | 17320 | 0.298 |
| 0.25 | yes | 32636 | 3.54 | 16.7 | 37.2 | 7418 | 0.0304 | 0.299 | 18536 | 0.442 |
| 0.3 | yes | 31326 | 3.2 | 13 | 36 | 6961 | 0.025 | 0.37 | 20303 | 0.554 |
| 0.5 | yes | 29140 | 2.52 | 11 | 31.9 | 6032 | 0.034 | 0.284 | 23418 | 0.465 |
| 1 | yes | 28013 | 2.34 | 12.6 | 31.1 | 6192 | 0.0247 | 0.181 | 24385 | 0.579 |
| 2 | yes | 27596 | 2.74 | 11.2 | 30.2 | 5853 | 0.0258 | 0.224 | 25141 | 0.69 |
| 4 | yes | 27668 | 3.09 | 12.8 | 35.4 | 5807 | 0.0279 | 0.215 | 25115 | 0.728 |
| 8 | yes | 27514 | 3.4 | 12.1 | 32.5 | 6040 | 0.0276 | 0.186 | 25036 | 0.627 |

## Per region and Vbs band

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Scope | Region | all | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| trained lengths | subthreshold | (0) | (0) | (0) | (0) |
| trained lengths | moderate | 5.37 / 17.5 / 71.9 (117839) | 5.06 / 16.2 / 38 (44840) | 5.23 / 18.7 / 56.5 (27443) | 5.75 / 18.1 / 71.9 (45556) |
| trained lengths | strong | 2.1 / 7.59 / 24.8 (160726) | 2.03 / 7.22 / 22 (70957) | 1.97 / 6.26 / 15.4 (35216) | 2.31 / 8.71 / 24.8 (54553) |
| trained lengths | below the floor | 0.0291 / 0.112 / 0.37 (60878) | 0.0283 / 0.11 / 0.37 (21833) | 0.0244 / 0.0954 / 0.219 (13728) | 0.0328 / 0.119 / 0.324 (25317) |
| L = 0.15 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.15 um | moderate | 6.23 / 21.8 / 56.5 (14098) | 6.45 / 19.9 / 38 (5330) | 5.81 / 25.2 / 56.5 (3200) | 6.27 / 22.4 / 46.8 (5568) |
| L = 0.15 um | strong | 2.5 / 10.8 / 24.8 (24704) | 2.74 / 10.6 / 22 (10049) | 1.67 / 4.57 / 15.4 (5387) | 3.23 / 12.1 / 24.8 (9268) |
| L = 0.15 um | below the floor | 0.0309 / 0.113 / 0.222 (8273) | 0.0339 / 0.117 / 0.222 (2783) | 0.0186 / 0.109 / 0.182 (1935) | 0.0355 / 0.111 / 0.181 (3555) |
| L = 0.3 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.3 um | moderate | 5.74 / 16.7 / 36 (13762) | 5.67 / 15.5 / 36 (5154) | 5.94 / 17.7 / 31.6 (3154) | 5.7 / 16.9 / 26.6 (5454) |
| L = 0.3 um | strong | 2.09 / 7.37 / 13.7 (17564) | 2.54 / 7.51 / 12.2 (7905) | 1.81 / 6.68 / 13.7 (3876) | 1.82 / 7.44 / 12.8 (5783) |
| L = 0.3 um | below the floor | 0.025 / 0.111 / 0.37 (6961) | 0.0294 / 0.131 / 0.37 (2510) | 0.0233 / 0.0833 / 0.142 (1558) | 0.0238 / 0.107 / 0.253 (2893) |

## Per width at L = 0.15 um

The figures to reach are measured at the widths that pfet_01v8 has in the cells (0.42, 0.65, 1 um). The other widths are trained and reported.

| W (um) | in a cell | subthreshold median % | worst % | moderate median % | worst % | strong median % | worst % |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.42 | yes |  |  | 5.56 | 36.4 | 3.03 | 20.1 |
| 0.65 | yes |  |  | 5.23 | 34.3 | 2.43 | 22 |
| 1 | yes |  |  | 8.68 | 56.5 | 2.04 | 24.8 |

## Histograms over the trained lengths

| Relative error (%) | subthreshold | moderate | strong |
| --- | ---: | ---: | ---: |
| 0 to 0.5 | 0 | 5742 | 20807 |
| 0.5 to 1 | 0 | 5684 | 20332 |
| 1 to 2 | 0 | 11599 | 36136 |
| 2 to 5 | 0 | 32373 | 59595 |
| 5 to 10 | 0 | 36984 | 21012 |
| 10 to 20 | 0 | 21854 | 2820 |
| 20 to 50 | 0 | 3546 | 24 |
| 50 to 100 | 0 | 57 | 0 |
| 100 and above | 0 | 0 | 0 |

| Error below the floor (decades) | points |
| --- | ---: |
| 0 to 0.01 | 11722 |
| 0.01 to 0.02 | 10461 |
| 0.02 to 0.05 | 22219 |
| 0.05 to 0.1 | 12294 |
| 0.1 to 0.2 | 4026 |
| 0.2 to 0.5 | 156 |
| 0.5 to 1 | 0 |
| 1 and above | 0 |

## Figures to reach

A missed figure stands in `signoff/pending` under the key given here. No cell uses this device, so every trained width counts as a cell width.

| Key | Figure | Measured (largest over the cell widths) | Met |
| --- | --- | --- | --- |
| `models:heldout:pfet_01v8:l0.15-moderate-median` | L = 0.15 um, moderate inversion, median 0.5% at every cell width | 8.68% at W = 1 um | no |
| `models:heldout:pfet_01v8:l0.15-moderate-worst` | L = 0.15 um, moderate inversion, worst 2% at every cell width | 56.5% at W = 1 um | no |
| `models:heldout:pfet_01v8:l0.15-strong-median` | L = 0.15 um, strong inversion, median 0.3% at every cell width | 3.03% at W = 0.42 um | no |
| `models:heldout:pfet_01v8:l0.15-strong-worst` | L = 0.15 um, strong inversion, worst 1% at every cell width | 24.8% at W = 1 um | no |
| `models:heldout:pfet_01v8:l0.15-below-worst` | L = 0.15 um, worst decades below the floor, at most 0.05 | 0.222 decades at W = 0.65 um | no |
| `models:heldout:pfet_01v8:l0.3-moderate-median` | L = 0.3 um, moderate inversion, median 1% at every cell width | 6.32% at W = 1 um | no |
| `models:heldout:pfet_01v8:l0.3-moderate-worst` | L = 0.3 um, moderate inversion, worst 5% at every cell width | 36% at W = 0.65 um | no |

## Gross-error gate

Every held-out point of a trained geometry at or above the floor must lie within a factor of 2 of ngspice. 0 of 278565 such points do not.


Made by `basefetnet heldout models/pfet_01v8.npz --pending signoff/pending --report reports/heldout_pfet_01v8.md`.
