# Held-out figures of pfet_01v8_hvt

The network `models/pfet_01v8_hvt.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [64, 64]) against ngspice with the foundry models on the held-out grid of its sweep. Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the fit's loss floor of 6.86e-16 A per square. Points under the loss floor are counted apart. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V, nfet sense). Points at Vds = 0 carry no current in either model and are left out.

## Per length

| L (um) | trained | above floor | median % | 95th % | worst % | below floor | median dec | worst dec | under loss floor | median dec |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.15 | yes | 32448 | 6.11 | 25.3 | 55.3 | 13773 | 0.0455 | 0.341 | 12369 | 0.528 |
| 0.18 | yes | 31026 | 4.54 | 35.1 | 52.5 | 13816 | 0.0453 | 0.292 | 13748 | 0.437 |
| 0.22 | no, reported only | 29524 | 3.82 | 25.3 | 55.9 | 13847 | 0.0521 | 0.371 | 15219 | 0.382 |
| 0.25 | yes | 28746 | 4.15 | 20.6 | 49.7 | 13898 | 0.0619 | 0.368 | 15946 | 0.332 |
| 0.3 | yes | 27615 | 3.53 | 17.4 | 46.5 | 13952 | 0.0454 | 0.244 | 17023 | 0.386 |
| 0.5 | yes | 25803 | 3.39 | 16.3 | 43.3 | 14239 | 0.0359 | 0.413 | 18548 | 0.498 |
| 1 | yes | 24933 | 3.54 | 16.3 | 44 | 13669 | 0.037 | 0.204 | 19988 | 0.821 |
| 2 | yes | 24654 | 3.95 | 18.8 | 42.6 | 13835 | 0.0411 | 0.359 | 20101 | 0.617 |
| 4 | yes | 24792 | 4.25 | 19.4 | 34.7 | 13368 | 0.0485 | 0.344 | 20430 | 0.906 |
| 8 | yes | 24656 | 3.97 | 16.4 | 36.9 | 13550 | 0.0298 | 0.289 | 20384 | 0.702 |

## Per region and Vbs band

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Scope | Region | all | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| trained lengths | subthreshold | (0) | (0) | (0) | (0) |
| trained lengths | moderate | 8.21 / 26.9 / 55.3 (107744) | 6.79 / 22.5 / 46.9 (41996) | 7.78 / 28.3 / 50 (25479) | 10.4 / 31.5 / 55.3 (40269) |
| trained lengths | strong | 2.72 / 9.65 / 30.3 (136929) | 2.86 / 9.39 / 25.1 (61907) | 2.44 / 8.42 / 19.4 (29928) | 2.74 / 11.6 / 30.3 (45094) |
| trained lengths | below the floor | 0.0423 / 0.134 / 0.413 (124100) | 0.0463 / 0.158 / 0.413 (47305) | 0.0387 / 0.115 / 0.23 (27571) | 0.041 / 0.128 / 0.294 (49224) |
| L = 0.15 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.15 um | moderate | 12.3 / 30.3 / 55.3 (13642) | 9.3 / 27.8 / 46.9 (4837) | 11 / 27.2 / 37 (3085) | 16.4 / 32.5 / 55.3 (5720) |
| L = 0.15 um | strong | 3.95 / 15.8 / 30.3 (18806) | 4.69 / 13.9 / 25.1 (8194) | 3 / 11.9 / 19.4 (4225) | 3.6 / 19.7 / 30.3 (6387) |
| L = 0.15 um | below the floor | 0.0455 / 0.126 / 0.341 (13773) | 0.0471 / 0.141 / 0.341 (5127) | 0.0488 / 0.112 / 0.17 (3100) | 0.0431 / 0.124 / 0.288 (5546) |
| L = 0.3 um | subthreshold | (0) | (0) | (0) | (0) |
| L = 0.3 um | moderate | 6.76 / 20.8 / 46.5 (12392) | 5.36 / 17.8 / 38.2 (4762) | 6.89 / 23.8 / 46.5 (2971) | 8.72 / 21.1 / 44.3 (4659) |
| L = 0.3 um | strong | 2.34 / 8.13 / 20.7 (15223) | 2.08 / 7.78 / 20.7 (6962) | 2.59 / 7.79 / 12.5 (3270) | 2.7 / 8.68 / 18.3 (4991) |
| L = 0.3 um | below the floor | 0.0454 / 0.116 / 0.244 (13952) | 0.0536 / 0.127 / 0.244 (5351) | 0.0449 / 0.109 / 0.171 (3096) | 0.0391 / 0.0925 / 0.211 (5505) |

## Per width at L = 0.15 um

The figures to reach are measured at the widths that pfet_01v8_hvt has in the cells (1 um). The other widths are trained and reported.

| W (um) | in a cell | subthreshold median % | worst % | moderate median % | worst % | strong median % | worst % |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.42 | no |  |  | 14.2 | 39.1 | 3.76 | 29.8 |
| 0.65 | no |  |  | 12.2 | 46.9 | 3.96 | 30.3 |
| 1 | yes |  |  | 10.9 | 55.3 | 4.03 | 27.7 |

## Histograms over the trained lengths

| Relative error (%) | subthreshold | moderate | strong |
| --- | ---: | ---: | ---: |
| 0 to 0.5 | 0 | 3698 | 13765 |
| 0.5 to 1 | 0 | 3695 | 13566 |
| 1 to 2 | 0 | 7376 | 25005 |
| 2 to 5 | 0 | 20752 | 51862 |
| 5 to 10 | 0 | 26935 | 26601 |
| 10 to 20 | 0 | 31144 | 5698 |
| 20 to 50 | 0 | 14102 | 432 |
| 50 to 100 | 0 | 42 | 0 |
| 100 and above | 0 | 0 | 0 |

| Error below the floor (decades) | points |
| --- | ---: |
| 0 to 0.01 | 15637 |
| 0.01 to 0.02 | 15568 |
| 0.02 to 0.05 | 39928 |
| 0.05 to 0.1 | 36733 |
| 0.1 to 0.2 | 14939 |
| 0.2 to 0.5 | 1295 |
| 0.5 to 1 | 0 |
| 1 and above | 0 |

## Figures to reach

A missed figure stands in `signoff/pending` under the key given here.

| Key | Figure | Measured (largest over the cell widths) | Met |
| --- | --- | --- | --- |
| `models:heldout:pfet_01v8_hvt:l0.15-moderate-median` | L = 0.15 um, moderate inversion, median 0.5% at every cell width | 10.9% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-moderate-worst` | L = 0.15 um, moderate inversion, worst 2% at every cell width | 55.3% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-strong-median` | L = 0.15 um, strong inversion, median 0.3% at every cell width | 4.03% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-strong-worst` | L = 0.15 um, strong inversion, worst 1% at every cell width | 27.7% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.15-below-worst` | L = 0.15 um, worst decades below the floor, at most 0.05 | 0.323 decades at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.3-moderate-median` | L = 0.3 um, moderate inversion, median 1% at every cell width | 4.99% at W = 1 um | no |
| `models:heldout:pfet_01v8_hvt:l0.3-moderate-worst` | L = 0.3 um, moderate inversion, worst 5% at every cell width | 34.8% at W = 1 um | no |

## Gross-error gate

Every held-out point of a trained geometry at or above the floor must lie within a factor of 2 of ngspice. 0 of 244673 such points do not.


Made by `basefetnet heldout models/pfet_01v8_hvt.npz --pending signoff/pending --report reports/heldout_pfet_01v8_hvt.md`.
