# Held-out figures of pfet_01v8_hvt

The network `models/pfet_01v8_hvt.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its sweep. Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the fit's loss floor of 6.86e-16 A per square. Points under the loss floor are counted apart. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V, nfet sense). Points at Vds = 0 carry no current in either model and are left out.

## Per length

| L (um) | trained | above floor | median % | 95th % | worst % | below floor | median dec | worst dec | under loss floor | median dec |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.15 | yes | 32448 | 3.34 | 13.9 | 34.5 | 13773 | 0.0371 | 0.309 | 12369 | 0.811 |
| 0.18 | yes | 31026 | 3.36 | 19.1 | 45.8 | 13816 | 0.0366 | 0.269 | 13748 | 0.971 |
| 0.22 | no, reported only | 29524 | 3.1 | 15.8 | 36.6 | 13847 | 0.0661 | 0.245 | 15219 | 1.19 |
| 0.25 | yes | 28746 | 2.99 | 14.4 | 33 | 13898 | 0.0336 | 0.209 | 15946 | 1.22 |
| 0.3 | yes | 27615 | 2.47 | 10.3 | 29.9 | 13952 | 0.0286 | 0.186 | 17023 | 1.32 |
| 0.5 | yes | 25803 | 2.98 | 10.8 | 33.3 | 14239 | 0.0285 | 0.202 | 18548 | 1.45 |
| 1 | yes | 24933 | 2.92 | 10.1 | 22.6 | 13669 | 0.0228 | 0.215 | 19988 | 1.1 |
| 2 | yes | 24654 | 3.25 | 11.2 | 28 | 13835 | 0.026 | 0.298 | 20101 | 1.15 |
| 4 | yes | 24792 | 3.3 | 13.3 | 26 | 13368 | 0.0265 | 0.285 | 20430 | 1.64 |
| 8 | yes | 24656 | 3.43 | 12.6 | 35.4 | 13550 | 0.0249 | 0.246 | 20384 | 1.85 |

## Per region and Vbs band

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Scope | Region | all | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| trained lengths | subthreshold | (0) | (0) | (0) | (0) |
| trained lengths | moderate | 5.22 / 17 / 45.8 (107744) | 4.76 / 15.5 / 37.4 (41996) | 5.25 / 17.4 / 45.8 (25479) | 5.75 / 18.1 / 44.1 (40269) |
| trained lengths | strong | 2.26 / 6.97 / 24.7 (136929) | 2.45 / 7.55 / 24.7 (61907) | 2.21 / 6.2 / 13.8 (29928) | 2.06 / 6.55 / 18.6 (45094) |
| trained lengths | below the floor | 0.0289 / 0.1 / 0.309 (124100) | 0.0304 / 0.111 / 0.298 (47305) | 0.0264 / 0.0905 / 0.235 (27571) | 0.0291 / 0.095 / 0.309 (49224) |
| L = 0.15 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.15 um | moderate | 6.25 / 17.6 / 34.5 (13642) | 5.53 / 18 / 34.5 (4837) | 6.1 / 15.3 / 21.7 (3085) | 6.9 / 18.5 / 33.2 (5720) |
| L = 0.15 um | strong | 2.16 / 7.68 / 24.7 (18806) | 2.93 / 10.2 / 24.7 (8194) | 1.59 / 5.56 / 8.2 (4225) | 1.8 / 5.72 / 9.41 (6387) |
| L = 0.15 um | below the floor | 0.0371 / 0.114 / 0.309 (13773) | 0.0408 / 0.122 / 0.243 (5127) | 0.0321 / 0.0961 / 0.235 (3100) | 0.0365 / 0.113 / 0.309 (5546) |
| L = 0.3 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.3 um | moderate | 4.2 / 12.6 / 29.9 (12392) | 3.89 / 10.8 / 27.1 (4762) | 4.3 / 11.1 / 22.4 (2971) | 4.49 / 14.8 / 29.9 (4659) |
| L = 0.3 um | strong | 1.67 / 7.39 / 18.6 (15223) | 1.73 / 6.05 / 11.8 (6962) | 1.54 / 7.66 / 12.1 (3270) | 1.69 / 9.04 / 18.6 (4991) |
| L = 0.3 um | below the floor | 0.0286 / 0.0919 / 0.186 (13952) | 0.0287 / 0.0968 / 0.186 (5351) | 0.0264 / 0.0962 / 0.177 (3096) | 0.0294 / 0.0851 / 0.163 (5505) |

## Per width at L = 0.15 um

The figures to reach are measured at the widths that pfet_01v8_hvt has in the cells (1 um). The other widths are trained and reported.

| W (um) | in a cell | subthreshold median % | worst % | moderate median % | worst % | strong median % | worst % |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.42 | no |  |  | 6.86 | 33.2 | 2.21 | 11.1 |
| 0.65 | no |  |  | 6.95 | 34.5 | 1.8 | 24.7 |
| 1 | yes |  |  | 5.4 | 22.4 | 2.5 | 15.5 |

## Histograms over the trained lengths

| Relative error (%) | subthreshold | moderate | strong |
| --- | ---: | ---: | ---: |
| 0 to 0.5 | 0 | 5432 | 16120 |
| 0.5 to 1 | 0 | 5453 | 16053 |
| 1 to 2 | 0 | 10770 | 29364 |
| 2 to 5 | 0 | 30198 | 56444 |
| 5 to 10 | 0 | 34473 | 17456 |
| 10 to 20 | 0 | 18647 | 1474 |
| 20 to 50 | 0 | 2771 | 18 |
| 50 to 100 | 0 | 0 | 0 |
| 100 and above | 0 | 0 | 0 |

| Error below the floor (decades) | points |
| --- | ---: |
| 0 to 0.01 | 23481 |
| 0.01 to 0.02 | 21852 |
| 0.02 to 0.05 | 45687 |
| 0.05 to 0.1 | 26848 |
| 0.1 to 0.2 | 6031 |
| 0.2 to 0.5 | 201 |
| 0.5 to 1 | 0 |
| 1 and above | 0 |

## Figures to reach

A missed figure stands in `signoff/pending` under the key given here.

| Key | Figure | Measured (largest over the cell widths) | Met |
| --- | --- | --- | --- |
| `models:heldout:pfet_01v8_hvt:l0.15-moderate-median` | L = 0.15 um, moderate inversion, median 0.5% at every cell width | 5.4% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-moderate-worst` | L = 0.15 um, moderate inversion, worst 2% at every cell width | 22.4% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-strong-median` | L = 0.15 um, strong inversion, median 0.3% at every cell width | 2.5% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-strong-worst` | L = 0.15 um, strong inversion, worst 1% at every cell width | 15.5% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-below-worst` | L = 0.15 um, worst decades below the floor, at most 0.05 | 0.309 decades at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.3-moderate-median` | L = 0.3 um, moderate inversion, median 1% at every cell width | 4.56% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.3-moderate-worst` | L = 0.3 um, moderate inversion, worst 5% at every cell width | 25.9% at W = 1 um | no |

## Gross-error gate

Every held-out point of a trained geometry at or above the floor must lie within a factor of 2 of ngspice. 0 of 244673 such points do not.


Made by `basefetnet heldout models/pfet_01v8_hvt.npz --pending signoff/pending --report reports/heldout_pfet_01v8_hvt.md`.
