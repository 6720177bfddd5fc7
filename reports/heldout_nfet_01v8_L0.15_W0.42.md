# Held-out figures of nfet_01v8 at L = 0.15 um, W = 0.42 um

The cell-geometry network `models/nfet_01v8/L0.15_W0.42.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 330720 points at Vds > 0, of which 223696 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 1.08e-16 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 0.902 / 3.96 / 7.99 (51004) | 1.31 / 3.17 / 7.99 (9005) | 1 / 4.22 / 7.16 (10083) | 0.912 / 3.21 / 5.47 (16138) | 0.857 / 4.51 / 7.99 (24783) |
| strong inversion | 0.425 / 1.13 / 2.1 (81468) | 0.524 / 1.56 / 2.1 (15742) | 0.506 / 1.24 / 2.1 (17983) | 0.342 / 1.07 / 1.86 (26514) | 0.448 / 1.09 / 1.99 (36971) |
| off-state current | 1.27 / 3.22 / 13.6 (2062) | 2.1 / 7.54 / 13.6 (157) | 1.27 / 3.38 / 13.6 (1737) | 1.29 / 2.28 / 3.44 (325) | (0) |
| below the floor | 0.00668 / 0.0224 / 0.0889 (55217) | 0.00969 / 0.0543 / 0.0889 (10428) | 0.00536 / 0.0181 / 0.0623 (11354) | 0.00571 / 0.019 / 0.0696 (17623) | 0.00817 / 0.0255 / 0.0889 (26240) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.7 / 6.83 / 15.9 (18846) | 1.98 / 8.26 / 11.6 (2710) | 1.63 / 7.56 / 15.9 (11369) | 1.46 / 5.29 / 6.45 (868) | 1.85 / 6.11 / 10.8 (6609) |
| strong inversion | 0.698 / 2.47 / 6.12 (45981) | 0.568 / 2.37 / 5.57 (7740) | 0.75 / 2.69 / 6.12 (25895) | 0.564 / 1.55 / 2.5 (4667) | 0.663 / 2.39 / 5.48 (15419) |
| off-state current | 1.82 / 7.87 / 35.6 (4958) | 3.51 / 18.8 / 35.6 (720) | 1.82 / 7.9 / 35.6 (4862) | 1.48 / 4.5 / 5.32 (92) | 5.06 / 5.27 / 5.28 (4) |
| below the floor | 0.0101 / 0.0369 / 0.132 (20828) | 0.0157 / 0.0599 / 0.132 (3297) | 0.00903 / 0.0348 / 0.132 (13102) | 0.0117 / 0.05 / 0.0546 (901) | 0.0124 / 0.0445 / 0.107 (6825) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/nfet_01v8.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/nfet_01v8.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:nfet_01v8:L0.15_W0.42:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 0.902% over 51004 points | no | 9.5% over 51004 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 7.99% over 51004 points | no | 69.3% over 51004 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.425% over 81468 points | no | 3.36% over 81468 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:strong-worst` | inside the cell box, strong inversion, worst 1% | 2.1% over 81468 points | no | 19.2% over 81468 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:off-state-median` | inside the cell box, off-state current, median 2% | 1.27% over 2062 points | yes | 92.3% over 2062 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:off-state-worst` | inside the cell box, off-state current, worst 5% | 13.6% over 2062 points | no | 238% over 2062 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 1.31% over 9005 points | no | 17% over 9005 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 7.99% over 9005 points | no | 69.3% over 9005 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.524% over 15742 points | no | 2.87% over 15742 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 2.1% over 15742 points | no | 19.2% over 15742 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 2.1% over 157 points | no | 30% over 157 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 13.6% over 157 points | no | 62% over 157 points (missed) |

The worst point of each worst figure:

- moderate-worst: 7.99% at L = 0.15 um, W = 0.42 um, Vgs = 0.7625 V, Vds = 0.015 V, Vbs = -1.9 V (nfet sense): model 3.6534e-09 A, ngspice 3.3830e-09 A
- strong-worst: 2.1% at L = 0.15 um, W = 0.42 um, Vgs = 1.887 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 2.2484e-06 A, ngspice 2.2967e-06 A
- off-state-worst: 13.6% at L = 0.15 um, W = 0.42 um, Vgs = -0.0375 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 3.5398e-16 A, ngspice 3.1171e-16 A
- low-vds-moderate-worst: 7.99% at L = 0.15 um, W = 0.42 um, Vgs = 0.7625 V, Vds = 0.015 V, Vbs = -1.9 V (nfet sense): model 3.6534e-09 A, ngspice 3.3830e-09 A
- low-vds-strong-worst: 2.1% at L = 0.15 um, W = 0.42 um, Vgs = 1.887 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 2.2484e-06 A, ngspice 2.2967e-06 A
- low-vds-off-state-worst: 13.6% at L = 0.15 um, W = 0.42 um, Vgs = -0.0375 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 3.5398e-16 A, ngspice 3.1171e-16 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 197299 such points do not, 0 of 132472 inside the cell box and 0 of 64827 outside it. The network `models/nfet_01v8.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/nfet_01v8/L0.15_W0.42.npz --report reports/heldout_nfet_01v8_L0.15_W0.42.md --compare models/nfet_01v8.npz`.
