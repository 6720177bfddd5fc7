# Held-out figures of nfet_01v8 at L = 0.15 um, W = 0.42 um

The cell-geometry network `models/nfet_01v8/L0.15_W0.42.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 213696 points at Vds > 0, of which 144320 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 1.08e-16 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.88 / 5.19 / 9.85 (31920) | 2.13 / 5.15 / 7.86 (9005) | 1.97 / 6.05 / 9.85 (6321) | 1.91 / 4.81 / 6.07 (10118) | 1.84 / 4.93 / 6.52 (15481) |
| strong inversion | 0.759 / 2.1 / 6.54 (52515) | 0.744 / 1.94 / 3.71 (15742) | 0.911 / 2.32 / 6.54 (11603) | 0.678 / 2.17 / 3.75 (17091) | 0.763 / 1.87 / 3.75 (23821) |
| off-state current | 1.66 / 5.23 / 8.71 (991) | 1.57 / 4.76 / 8.71 (157) | 1.63 / 5.31 / 8.71 (895) | 2.26 / 4.73 / 4.96 (96) | (0) |
| below the floor | 0.00483 / 0.0214 / 0.0709 (35201) | 0.00566 / 0.0384 / 0.0709 (10428) | 0.00593 / 0.0176 / 0.0363 (7278) | 0.00394 / 0.0163 / 0.0504 (11251) | 0.0051 / 0.0258 / 0.0709 (16672) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 2.93 / 9.33 / 18.3 (11975) | 4.04 / 10.7 / 14.6 (2710) | 3.42 / 10.3 / 18.3 (7180) | 2.89 / 5.28 / 5.94 (580) | 2.49 / 7.01 / 10.7 (4215) |
| strong inversion | 1.44 / 4.84 / 13.7 (29764) | 1.19 / 5.34 / 8.09 (7740) | 1.2 / 4.86 / 13.7 (16750) | 2.31 / 4.7 / 7.05 (3042) | 1.66 / 4.88 / 8.09 (9972) |
| off-state current | 3.92 / 13.1 / 23.5 (3055) | 7.19 / 13.6 / 22.3 (720) | 3.96 / 13.2 / 23.5 (2987) | 3.11 / 5.68 / 6.28 (64) | 3.98 / 4.48 / 4.56 (4) |
| below the floor | 0.0102 / 0.04 / 0.116 (13475) | 0.014 / 0.0448 / 0.0874 (3297) | 0.00926 / 0.0411 / 0.116 (8497) | 0.00744 / 0.0179 / 0.0282 (602) | 0.0126 / 0.0387 / 0.0701 (4376) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/nfet_01v8.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/nfet_01v8.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:nfet_01v8:L0.15_W0.42:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 1.88% over 31920 points | no | 10.3% over 31920 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 9.85% over 31920 points | no | 69.3% over 31920 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.759% over 52515 points | no | 2.99% over 52515 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:strong-worst` | inside the cell box, strong inversion, worst 1% | 6.54% over 52515 points | no | 19.2% over 52515 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:off-state-median` | inside the cell box, off-state current, median 2% | 1.66% over 991 points | yes | 70.1% over 991 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:off-state-worst` | inside the cell box, off-state current, worst 5% | 8.71% over 991 points | no | 223% over 991 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 2.13% over 9005 points | no | 17% over 9005 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 7.86% over 9005 points | no | 69.3% over 9005 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.744% over 15742 points | no | 2.87% over 15742 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 3.71% over 15742 points | no | 19.2% over 15742 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 1.57% over 157 points | yes | 30% over 157 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.42:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 8.71% over 157 points | no | 62% over 157 points (missed) |

The worst point of each worst figure:

- moderate-worst: 9.85% at L = 0.15 um, W = 0.42 um, Vgs = 0.6125 V, Vds = 1.3 V, Vbs = 0.1 V (nfet sense): model 3.5533e-07 A, ngspice 3.9415e-07 A
- strong-worst: 6.54% at L = 0.15 um, W = 0.42 um, Vgs = 0.9625 V, Vds = 0.9467 V, Vbs = 0.1 V (nfet sense): model 2.5316e-05 A, ngspice 2.3762e-05 A
- off-state-worst: 8.71% at L = 0.15 um, W = 0.42 um, Vgs = -0.0125 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 6.8097e-16 A, ngspice 6.2643e-16 A
- low-vds-moderate-worst: 7.86% at L = 0.15 um, W = 0.42 um, Vgs = 0.7625 V, Vds = 0.025 V, Vbs = 0.1 V (nfet sense): model 6.5125e-07 A, ngspice 7.0680e-07 A
- low-vds-strong-worst: 3.71% at L = 0.15 um, W = 0.42 um, Vgs = 1.887 V, Vds = 0.005 V, Vbs = -1.9 V (nfet sense): model 1.8091e-06 A, ngspice 1.8789e-06 A
- low-vds-off-state-worst: 8.71% at L = 0.15 um, W = 0.42 um, Vgs = -0.0125 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 6.8097e-16 A, ngspice 6.2643e-16 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 126174 such points do not, 0 of 84435 inside the cell box and 0 of 41739 outside it. The network `models/nfet_01v8.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/nfet_01v8/L0.15_W0.42.npz --pending signoff/pending --report reports/heldout_nfet_01v8_L0.15_W0.42.md --compare models/nfet_01v8.npz`.
