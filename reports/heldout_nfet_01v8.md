# Held-out figures of nfet_01v8

The network `models/nfet_01v8.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [64, 64]) against ngspice with the foundry models on the held-out grid of its sweep. Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the fit's loss floor of 1.08e-14 A per square. Points under the loss floor are counted apart. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V, nfet sense). Points at Vds = 0 carry no current in either model and are left out.

## Per length

| L (um) | trained | above floor | median % | 95th % | worst % | below floor | median dec | worst dec | under loss floor | median dec |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.15 | yes | 35635 | 3.58 | 21.1 | 62 | 11371 | 0.0454 | 0.383 | 11584 | 0.25 |
| 0.18 | yes | 35434 | 3.37 | 18.7 | 44.5 | 10175 | 0.0472 | 0.602 | 12981 | 0.239 |
| 0.22 | no, reported only | 35708 | 3.02 | 20.1 | 69.3 | 10681 | 0.0735 | 0.409 | 12201 | 0.366 |
| 0.25 | yes | 35815 | 3.11 | 17.3 | 62.6 | 10866 | 0.035 | 0.254 | 11909 | 0.217 |
| 0.3 | yes | 36006 | 2.41 | 12.5 | 29.4 | 10916 | 0.0365 | 0.161 | 11668 | 0.158 |
| 0.5 | yes | 35996 | 2.58 | 14 | 48.2 | 11111 | 0.0321 | 0.204 | 11483 | 0.188 |
| 1 | yes | 36740 | 2.77 | 12.1 | 25.9 | 10496 | 0.0276 | 0.378 | 11354 | 0.197 |
| 2 | yes | 37122 | 2.76 | 9.6 | 30.5 | 10489 | 0.0224 | 0.409 | 10979 | 0.362 |
| 4 | yes | 37206 | 2.37 | 11 | 48.7 | 10512 | 0.0223 | 0.344 | 10872 | 0.392 |
| 8 | yes | 37484 | 2.85 | 14.6 | 49.6 | 10452 | 0.0281 | 0.261 | 10654 | 0.155 |

## Per region and Vbs band

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Scope | Region | all | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| trained lengths | subthreshold | (0) | (0) | (0) | (0) |
| trained lengths | moderate | 6.36 / 21 / 62.6 (113923) | 6.7 / 23 / 62 (41106) | 5.22 / 18.5 / 40.1 (25580) | 6.72 / 20.8 / 62.6 (47237) |
| trained lengths | strong | 2.02 / 6.84 / 21.1 (213515) | 2.07 / 6.49 / 18 (90893) | 1.81 / 6.77 / 16.3 (48049) | 2.12 / 7.25 / 21.1 (74573) |
| trained lengths | below the floor | 0.0315 / 0.117 / 0.602 (96388) | 0.0331 / 0.132 / 0.602 (34310) | 0.0284 / 0.092 / 0.208 (22486) | 0.0322 / 0.116 / 0.412 (39592) |
| L = 0.15 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.15 um | moderate | 8.52 / 27.4 / 62 (14633) | 9.25 / 30.7 / 62 (5269) | 6.29 / 22.2 / 40.1 (3278) | 9.34 / 26.5 / 38.3 (6086) |
| L = 0.15 um | strong | 2.29 / 7.83 / 21.1 (21002) | 2.35 / 6.91 / 15.9 (8699) | 1.67 / 5.25 / 9.93 (4639) | 2.77 / 10.1 / 21.1 (7664) |
| L = 0.15 um | below the floor | 0.0454 / 0.157 / 0.383 (11371) | 0.0519 / 0.147 / 0.297 (4214) | 0.0368 / 0.108 / 0.198 (2566) | 0.0469 / 0.193 / 0.383 (4591) |
| L = 0.3 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.3 um | moderate | 6.34 / 16.5 / 29.4 (12764) | 6.96 / 15.9 / 29.4 (4615) | 5.28 / 15 / 23.2 (2861) | 6.37 / 17.5 / 26.3 (5288) |
| L = 0.3 um | strong | 1.6 / 5.65 / 17.3 (23242) | 1.58 / 5.3 / 17.3 (9949) | 1.29 / 4.69 / 9.71 (5226) | 1.88 / 6.18 / 12.2 (8067) |
| L = 0.3 um | below the floor | 0.0365 / 0.0952 / 0.161 (10916) | 0.0378 / 0.099 / 0.161 (3943) | 0.0313 / 0.0846 / 0.133 (2532) | 0.0388 / 0.0971 / 0.143 (4441) |

## Per width at L = 0.15 um

The figures to reach are measured at the widths that nfet_01v8 has in the cells (0.42, 0.65 um). The other widths are trained and reported.

| W (um) | in a cell | subthreshold median % | worst % | moderate median % | worst % | strong median % | worst % |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.42 | yes |  |  | 8.26 | 40.9 | 2.26 | 17 |
| 0.65 | yes |  |  | 8.19 | 43.1 | 2.16 | 21.1 |
| 1 | no |  |  | 9.13 | 62 | 2.49 | 20.2 |

## Histograms over the trained lengths

| Relative error (%) | subthreshold | moderate | strong |
| --- | ---: | ---: | ---: |
| 0 to 0.5 | 0 | 4876 | 29063 |
| 0.5 to 1 | 0 | 4674 | 28063 |
| 1 to 2 | 0 | 9474 | 48667 |
| 2 to 5 | 0 | 26686 | 80602 |
| 5 to 10 | 0 | 34617 | 25188 |
| 10 to 20 | 0 | 26907 | 1928 |
| 20 to 50 | 0 | 6646 | 4 |
| 50 to 100 | 0 | 43 | 0 |
| 100 and above | 0 | 0 | 0 |

| Error below the floor (decades) | points |
| --- | ---: |
| 0 to 0.01 | 16810 |
| 0.01 to 0.02 | 15480 |
| 0.02 to 0.05 | 35487 |
| 0.05 to 0.1 | 21171 |
| 0.1 to 0.2 | 6604 |
| 0.2 to 0.5 | 826 |
| 0.5 to 1 | 10 |
| 1 and above | 0 |

## Figures to reach

A missed figure stands in `signoff/pending` under the key given here.

| Key | Figure | Measured (largest over the cell widths) | Met |
| --- | --- | --- | --- |
| `models:heldout:nfet_01v8:l0.15-moderate-median` | L = 0.15 um, moderate inversion, median 0.5% at every cell width | 8.26% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.15-moderate-worst` | L = 0.15 um, moderate inversion, worst 2% at every cell width | 43.1% at W = 0.65 um | no |
| `models:heldout:nfet_01v8:l0.15-strong-median` | L = 0.15 um, strong inversion, median 0.3% at every cell width | 2.26% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.15-strong-worst` | L = 0.15 um, strong inversion, worst 1% at every cell width | 21.1% at W = 0.65 um | no |
| `models:heldout:nfet_01v8:l0.15-below-worst` | L = 0.15 um, worst decades below the floor, at most 0.05 | 0.362 decades at W = 0.65 um | no |
| `models:heldout:nfet_01v8:l0.3-moderate-median` | L = 0.3 um, moderate inversion, median 1% at every cell width | 7.27% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.3-moderate-worst` | L = 0.3 um, moderate inversion, worst 5% at every cell width | 26.3% at W = 0.42 um | no |

## Gross-error gate

Every held-out point of a trained geometry at or above the floor must lie within a factor of 2 of ngspice. 0 of 327438 such points do not.


Made by `basefetnet heldout models/nfet_01v8.npz --pending signoff/pending --report reports/heldout_nfet_01v8.md`.
