# Held-out figures of nfet_01v8 at L = 0.3 um, W = 0.65 um

The cell-geometry network `models/nfet_01v8/L0.3_W0.65.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 213696 points at Vds > 0, of which 144320 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 1.08e-16 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.42 / 4.4 / 8.28 (29314) | 1.98 / 4.81 / 7.11 (8566) | 1.36 / 5.22 / 8.28 (5792) | 1.44 / 4.42 / 6.29 (9297) | 1.43 / 3.95 / 5.73 (14225) |
| strong inversion | 0.59 / 1.84 / 6.19 (58268) | 0.569 / 1.54 / 2.89 (17390) | 0.642 / 1.95 / 6.19 (13170) | 0.578 / 1.8 / 3.55 (19264) | 0.573 / 1.82 / 3.76 (25834) |
| off-state current | 1.4 / 3.37 / 9.5 (2968) | 0.723 / 3.39 / 7.77 (760) | 1.36 / 3.37 / 8.28 (2209) | 1.51 / 3.37 / 9.5 (759) | (0) |
| below the floor | 0.00527 / 0.0171 / 0.0678 (36065) | 0.00329 / 0.028 / 0.0678 (10801) | 0.00485 / 0.0138 / 0.0345 (7567) | 0.00473 / 0.0145 / 0.0419 (11570) | 0.00608 / 0.0211 / 0.0678 (16928) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 2.4 / 8.05 / 12.5 (10702) | 3.81 / 9.12 / 12.5 (2544) | 2.8 / 8.5 / 12.5 (6497) | 4.17 / 9.93 / 11.6 (483) | 1.81 / 6.02 / 10.4 (3722) |
| strong inversion | 0.74 / 3.83 / 10.2 (31977) | 0.675 / 1.83 / 3 (8256) | 0.731 / 3.71 / 10.2 (18546) | 0.895 / 4.67 / 7.33 (3170) | 0.717 / 3.69 / 6.82 (10261) |
| off-state current | 2.62 / 11.1 / 22.4 (4026) | 4.3 / 13.1 / 21.6 (1058) | 2.61 / 11.2 / 22.4 (3948) | 2.99 / 4.34 / 4.58 (78) | (0) |
| below the floor | 0.00867 / 0.0356 / 0.213 (13291) | 0.0107 / 0.0479 / 0.085 (3296) | 0.00872 / 0.0379 / 0.213 (8370) | 0.00891 / 0.026 / 0.0368 (585) | 0.0086 / 0.0331 / 0.0811 (4336) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/nfet_01v8.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/nfet_01v8.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:nfet_01v8:L0.3_W0.65:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 1.42% over 29314 points | no | 4.26% over 29314 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 8.28% over 29314 points | no | 14.2% over 29314 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.59% over 58268 points | no | 3% over 58268 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:strong-worst` | inside the cell box, strong inversion, worst 1% | 6.19% over 58268 points | no | 10.7% over 58268 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:off-state-median` | inside the cell box, off-state current, median 2% | 1.4% over 2968 points | yes | 16.5% over 2968 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:off-state-worst` | inside the cell box, off-state current, worst 5% | 9.5% over 2968 points | no | 80.5% over 2968 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 1.98% over 8566 points | no | 6.57% over 8566 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 7.11% over 8566 points | no | 14.2% over 8566 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.569% over 17390 points | no | 4.52% over 17390 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 2.89% over 17390 points | no | 10.7% over 17390 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 0.723% over 760 points | yes | 47.2% over 760 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 7.77% over 760 points | no | 80.5% over 760 points (missed) |

The worst point of each worst figure:

- moderate-worst: 8.28% at L = 0.3 um, W = 0.65 um, Vgs = 0.6625 V, Vds = 0.4485 V, Vbs = 0.1 V (nfet sense): model 1.3496e-06 A, ngspice 1.4715e-06 A
- strong-worst: 6.19% at L = 0.3 um, W = 0.65 um, Vgs = 0.8875 V, Vds = 0.7749 V, Vbs = 0.1 V (nfet sense): model 1.9542e-05 A, ngspice 1.8403e-05 A
- off-state-worst: 9.5% at L = 0.3 um, W = 0.65 um, Vgs = -0.0125 V, Vds = 0.9467 V, Vbs = -0.75 V (nfet sense): model 2.6374e-16 A, ngspice 2.4085e-16 A
- low-vds-moderate-worst: 7.11% at L = 0.3 um, W = 0.65 um, Vgs = 0.5375 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 1.4209e-08 A, ngspice 1.5297e-08 A
- low-vds-strong-worst: 2.89% at L = 0.3 um, W = 0.65 um, Vgs = 1.137 V, Vds = 0.005 V, Vbs = -1.75 V (nfet sense): model 5.1666e-07 A, ngspice 5.0215e-07 A
- low-vds-off-state-worst: 7.77% at L = 0.3 um, W = 0.65 um, Vgs = -0.1625 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 2.6529e-16 A, ngspice 2.4616e-16 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 130261 such points do not, 0 of 87582 inside the cell box and 0 of 42679 outside it. The network `models/nfet_01v8.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/nfet_01v8/L0.3_W0.65.npz --pending signoff/pending --report reports/heldout_nfet_01v8_L0.3_W0.65.md --compare models/nfet_01v8.npz`.
