# Held-out figures of nfet_01v8 at L = 0.3 um, W = 0.65 um

The cell-geometry network `models/nfet_01v8/L0.3_W0.65.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 330720 points at Vds > 0, of which 223696 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 1.08e-16 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 0.992 / 3.58 / 8.22 (45834) | 1.39 / 4.66 / 8.22 (8566) | 1.04 / 3.7 / 8.22 (9049) | 1.04 / 3.59 / 6.45 (14538) | 0.929 / 3.53 / 5.31 (22247) |
| strong inversion | 0.368 / 1.04 / 2.62 (90656) | 0.429 / 1.39 / 1.91 (17390) | 0.429 / 1.12 / 2.62 (20480) | 0.347 / 1 / 1.88 (29960) | 0.361 / 1.02 / 2.14 (40216) |
| off-state current | 0.714 / 2.12 / 6.5 (4932) | 0.508 / 2.31 / 6.5 (760) | 0.696 / 2.06 / 5.5 (3569) | 0.77 / 2.23 / 6.5 (1363) | (0) |
| below the floor | 0.00483 / 0.0144 / 0.0656 (56001) | 0.00435 / 0.0328 / 0.0656 (10801) | 0.0039 / 0.0127 / 0.0333 (11736) | 0.00412 / 0.0118 / 0.04 (17957) | 0.00611 / 0.0163 / 0.0656 (26308) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.67 / 7 / 17 (16598) | 2.53 / 8.34 / 16.1 (2544) | 1.9 / 7.6 / 17 (10102) | 0.803 / 3.71 / 6.19 (725) | 1.38 / 6.15 / 8.76 (5771) |
| strong inversion | 0.605 / 2.06 / 6.89 (49444) | 0.607 / 2.1 / 3.83 (8256) | 0.58 / 2.37 / 6.89 (28738) | 0.755 / 2.05 / 2.89 (4857) | 0.599 / 1.76 / 3.22 (15849) |
| off-state current | 1.25 / 6.27 / 21.8 (6267) | 2.38 / 13.1 / 21.8 (1058) | 1.24 / 6.34 / 21.8 (6152) | 1.85 / 4.88 / 5.23 (115) | (0) |
| below the floor | 0.00802 / 0.0278 / 0.0857 (20427) | 0.00855 / 0.0466 / 0.0857 (3296) | 0.00677 / 0.0255 / 0.0857 (12864) | 0.00687 / 0.0271 / 0.0324 (877) | 0.0118 / 0.031 / 0.0654 (6686) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/nfet_01v8.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/nfet_01v8.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:nfet_01v8:L0.3_W0.65:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 0.992% over 45834 points | no | 4.56% over 45834 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 8.22% over 45834 points | no | 14.2% over 45834 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.368% over 90656 points | no | 2.05% over 90656 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:strong-worst` | inside the cell box, strong inversion, worst 1% | 2.62% over 90656 points | no | 10.7% over 90656 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:off-state-median` | inside the cell box, off-state current, median 2% | 0.714% over 4932 points | yes | 10.5% over 4932 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:off-state-worst` | inside the cell box, off-state current, worst 5% | 6.5% over 4932 points | no | 80.5% over 4932 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 1.39% over 8566 points | no | 6.57% over 8566 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 8.22% over 8566 points | no | 14.2% over 8566 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.429% over 17390 points | no | 4.52% over 17390 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 1.91% over 17390 points | no | 10.7% over 17390 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 0.508% over 760 points | yes | 47.2% over 760 points (missed) |
| `models:heldout:nfet_01v8:L0.3_W0.65:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 6.5% over 760 points | no | 80.5% over 760 points (missed) |

The worst point of each worst figure:

- moderate-worst: 8.22% at L = 0.3 um, W = 0.65 um, Vgs = 0.4875 V, Vds = 0.015 V, Vbs = 0.1 V (nfet sense): model 1.2558e-08 A, ngspice 1.3683e-08 A
- strong-worst: 2.62% at L = 0.3 um, W = 0.65 um, Vgs = 0.8375 V, Vds = 0.295 V, Vbs = 0.1 V (nfet sense): model 1.1544e-05 A, ngspice 1.1249e-05 A
- off-state-worst: 6.5% at L = 0.3 um, W = 0.65 um, Vgs = -0.0125 V, Vds = 0.005 V, Vbs = -0.35 V (nfet sense): model 2.9471e-16 A, ngspice 2.7672e-16 A
- low-vds-moderate-worst: 8.22% at L = 0.3 um, W = 0.65 um, Vgs = 0.4875 V, Vds = 0.015 V, Vbs = 0.1 V (nfet sense): model 1.2558e-08 A, ngspice 1.3683e-08 A
- low-vds-strong-worst: 1.91% at L = 0.3 um, W = 0.65 um, Vgs = 1.137 V, Vds = 0.005 V, Vbs = -1.75 V (nfet sense): model 5.1173e-07 A, ngspice 5.0215e-07 A
- low-vds-off-state-worst: 6.5% at L = 0.3 um, W = 0.65 um, Vgs = -0.0125 V, Vds = 0.005 V, Vbs = -0.35 V (nfet sense): model 2.9471e-16 A, ngspice 2.7672e-16 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 202532 such points do not, 0 of 136490 inside the cell box and 0 of 66042 outside it. The network `models/nfet_01v8.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/nfet_01v8/L0.3_W0.65.npz --report reports/heldout_nfet_01v8_L0.3_W0.65.md --compare models/nfet_01v8.npz`.
