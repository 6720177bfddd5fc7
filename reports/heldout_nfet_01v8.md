# Held-out figures of nfet_01v8

The network `models/nfet_01v8.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its sweep. Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the fit's loss floor of 1.08e-14 A per square. Points under the loss floor are counted apart. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V, nfet sense). Points at Vds = 0 carry no current in either model and are left out.

## Per length

| L (um) | trained | above floor | median % | 95th % | worst % | below floor | median dec | worst dec | under loss floor | median dec |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.15 | yes | 35635 | 5 | 20.2 | 87 | 11371 | 0.0485 | 0.287 | 11584 | 0.828 |
| 0.18 | yes | 35434 | 4.35 | 17.7 | 44.9 | 10175 | 0.055 | 0.408 | 12981 | 0.253 |
| 0.22 | no, reported only | 35708 | 3.75 | 28 | 51.2 | 10681 | 0.0986 | 0.537 | 12201 | 0.49 |
| 0.25 | yes | 35815 | 2.56 | 10.4 | 43 | 10866 | 0.0279 | 0.309 | 11909 | 0.112 |
| 0.3 | yes | 36006 | 2.76 | 10.6 | 33.7 | 10916 | 0.0224 | 0.236 | 11668 | 0.234 |
| 0.5 | yes | 35996 | 3.17 | 12.1 | 35.2 | 11111 | 0.0256 | 0.197 | 11483 | 0.261 |
| 1 | yes | 36740 | 3.47 | 10.8 | 28.2 | 10496 | 0.0232 | 0.334 | 11354 | 0.164 |
| 2 | yes | 37122 | 2.73 | 10.3 | 26 | 10489 | 0.0231 | 0.204 | 10979 | 0.198 |
| 4 | yes | 37206 | 2.57 | 9.65 | 28 | 10512 | 0.0217 | 0.155 | 10872 | 0.19 |
| 8 | yes | 37484 | 2.98 | 11.5 | 34.9 | 10452 | 0.019 | 0.261 | 10654 | 0.163 |

## Per region and Vbs band

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Scope | Region | all | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| trained lengths | subthreshold | (0) | (0) | (0) | (0) |
| trained lengths | moderate | 5.39 / 18 / 87 (113923) | 5.88 / 19.2 / 87 (41106) | 4.89 / 15.7 / 57.9 (25580) | 5.25 / 17.9 / 68 (47237) |
| trained lengths | strong | 2.54 / 8.25 / 26 (213515) | 2.69 / 8.33 / 26 (90893) | 2.28 / 7.64 / 19.2 (48049) | 2.54 / 8.48 / 20 (74573) |
| trained lengths | below the floor | 0.0266 / 0.11 / 0.408 (96388) | 0.0278 / 0.124 / 0.408 (34310) | 0.0231 / 0.088 / 0.264 (22486) | 0.0281 / 0.108 / 0.301 (39592) |
| L = 0.15 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.15 um | moderate | 8.68 / 27.5 / 87 (14633) | 8.95 / 31.9 / 87 (5269) | 7.8 / 20.5 / 57.9 (3278) | 8.92 / 27.7 / 68 (6086) |
| L = 0.15 um | strong | 3.79 / 10.3 / 26 (21002) | 4.1 / 10.3 / 26 (8699) | 3.82 / 10.2 / 16.7 (4639) | 3.28 / 10.3 / 19.2 (7664) |
| L = 0.15 um | below the floor | 0.0485 / 0.158 / 0.287 (11371) | 0.0505 / 0.166 / 0.282 (4214) | 0.0398 / 0.138 / 0.257 (2566) | 0.0512 / 0.158 / 0.287 (4591) |
| L = 0.3 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.3 um | moderate | 5.17 / 13.5 / 33.7 (12764) | 6.58 / 16.7 / 33.7 (4615) | 5.36 / 11.5 / 16.9 (2861) | 4.11 / 11.5 / 21.5 (5288) |
| L = 0.3 um | strong | 2.09 / 6.75 / 13.6 (23242) | 2.22 / 5.17 / 13.2 (9949) | 2 / 6.89 / 11.9 (5226) | 2.01 / 8.72 / 13.6 (8067) |
| L = 0.3 um | below the floor | 0.0224 / 0.0739 / 0.236 (10916) | 0.0249 / 0.106 / 0.236 (3943) | 0.0174 / 0.0568 / 0.119 (2532) | 0.024 / 0.0665 / 0.182 (4441) |

## Per width at L = 0.15 um

The figures to reach are measured at the widths that nfet_01v8 has in the cells (0.42, 0.65 um). The other widths are trained and reported.

| W (um) | in a cell | subthreshold median % | worst % | moderate median % | worst % | strong median % | worst % |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.42 | yes |  |  | 10.8 | 70 | 3.55 | 26 |
| 0.65 | yes |  |  | 8.48 | 87 | 2.98 | 19.2 |
| 1 | no |  |  | 7.28 | 78.1 | 5.16 | 16.1 |

## Histograms over the trained lengths

| Relative error (%) | subthreshold | moderate | strong |
| --- | ---: | ---: | ---: |
| 0 to 0.5 | 0 | 5921 | 22949 |
| 0.5 to 1 | 0 | 5891 | 22428 |
| 1 to 2 | 0 | 11461 | 41222 |
| 2 to 5 | 0 | 30306 | 83456 |
| 5 to 10 | 0 | 34815 | 38788 |
| 10 to 20 | 0 | 21411 | 4653 |
| 20 to 50 | 0 | 3991 | 19 |
| 50 to 100 | 0 | 127 | 0 |
| 100 and above | 0 | 0 | 0 |

| Error below the floor (decades) | points |
| --- | ---: |
| 0 to 0.01 | 19772 |
| 0.01 to 0.02 | 18051 |
| 0.02 to 0.05 | 35426 |
| 0.05 to 0.1 | 17097 |
| 0.1 to 0.2 | 5474 |
| 0.2 to 0.5 | 568 |
| 0.5 to 1 | 0 |
| 1 and above | 0 |

## Figures to reach

A missed figure stands in `signoff/pending` under the key given here.

| Key | Figure | Measured (largest over the cell widths) | Met |
| --- | --- | --- | --- |
| `models:heldout:nfet_01v8:l0.15-moderate-median` | L = 0.15 um, moderate inversion, median 0.5% at every cell width | 10.8% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.15-moderate-worst` | L = 0.15 um, moderate inversion, worst 2% at every cell width | 87% at W = 0.65 um | no |
| `models:heldout:nfet_01v8:l0.15-strong-median` | L = 0.15 um, strong inversion, median 0.3% at every cell width | 3.55% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.15-strong-worst` | L = 0.15 um, strong inversion, worst 1% at every cell width | 26% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.15-below-worst` | L = 0.15 um, worst decades below the floor, at most 0.05 | 0.285 decades at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.3-moderate-median` | L = 0.3 um, moderate inversion, median 1% at every cell width | 5.42% at W = 0.42 um | no |
| `models:heldout:nfet_01v8:l0.3-moderate-worst` | L = 0.3 um, moderate inversion, worst 5% at every cell width | 30.1% at W = 0.42 um | no |

## Gross-error gate

Every held-out point of a trained geometry at or above the floor must lie within a factor of 2 of ngspice. 0 of 327438 such points do not.


Made by `basefetnet heldout models/nfet_01v8.npz --pending signoff/pending --report reports/heldout_nfet_01v8.md`.
