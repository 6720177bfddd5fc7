# Held-out figures of nfet_01v8 at L = 0.15 um, W = 0.65 um

The cell-geometry network `models/nfet_01v8/L0.15_W0.65.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 330720 points at Vds > 0, of which 223696 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 1.08e-16 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 0.834 / 4.1 / 9.05 (51214) | 1.27 / 3.99 / 7.56 (9038) | 1.11 / 3.98 / 7.56 (10092) | 0.816 / 3.54 / 5.92 (16253) | 0.734 / 4.73 / 9.05 (24869) |
| strong inversion | 0.409 / 1.34 / 2.88 (83748) | 0.581 / 1.81 / 2.88 (16117) | 0.486 / 1.41 / 2.68 (18290) | 0.422 / 1.35 / 2.88 (27176) | 0.367 / 1.3 / 2.68 (38282) |
| off-state current | 0.908 / 2.77 / 11.8 (3611) | 1.62 / 5.48 / 11.8 (306) | 0.899 / 2.93 / 11.8 (2513) | 0.886 / 2.43 / 3.59 (975) | 1.36 / 2.83 / 3.1 (123) |
| below the floor | 0.00574 / 0.0207 / 0.0688 (57059) | 0.00814 / 0.0408 / 0.0688 (10783) | 0.00502 / 0.0174 / 0.0486 (11825) | 0.00499 / 0.0156 / 0.0632 (18244) | 0.00679 / 0.0261 / 0.0688 (26990) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.65 / 8 / 17.4 (18993) | 3.39 / 8.8 / 13 (2721) | 1.71 / 9.13 / 17.4 (11512) | 1.17 / 4.28 / 5.02 (875) | 1.62 / 6.35 / 10.3 (6606) |
| strong inversion | 0.649 / 2.41 / 5.01 (46418) | 1.24 / 3.31 / 5.01 (7788) | 0.709 / 2.35 / 4.87 (25910) | 0.377 / 2.85 / 4.82 (4706) | 0.635 / 2.36 / 5.01 (15802) |
| off-state current | 1.82 / 8.08 / 29.8 (5720) | 4.49 / 16.1 / 29.8 (829) | 1.85 / 8.14 / 29.8 (5441) | 0.648 / 1.59 / 1.93 (167) | 3.19 / 8.39 / 16.8 (112) |
| below the floor | 0.00814 / 0.0332 / 0.113 (21457) | 0.0187 / 0.0572 / 0.113 (3410) | 0.00834 / 0.0351 / 0.113 (13524) | 0.00466 / 0.0137 / 0.0209 (930) | 0.00868 / 0.0308 / 0.0798 (7003) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/nfet_01v8.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/nfet_01v8.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:nfet_01v8:L0.15_W0.65:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 0.834% over 51214 points | no | 7.44% over 51214 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 9.05% over 51214 points | no | 43.6% over 51214 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.409% over 83748 points | no | 2.38% over 83748 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:strong-worst` | inside the cell box, strong inversion, worst 1% | 2.88% over 83748 points | no | 14.1% over 83748 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:off-state-median` | inside the cell box, off-state current, median 2% | 0.908% over 3611 points | yes | 97.2% over 3611 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:off-state-worst` | inside the cell box, off-state current, worst 5% | 11.8% over 3611 points | no | 270% over 3611 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 1.27% over 9038 points | no | 11.7% over 9038 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 7.56% over 9038 points | no | 43.6% over 9038 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.581% over 16117 points | no | 2.92% over 16117 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 2.88% over 16117 points | no | 14.1% over 16117 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 1.62% over 306 points | yes | 21.5% over 306 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 11.8% over 306 points | no | 68.5% over 306 points (missed) |

The worst point of each worst figure:

- moderate-worst: 9.05% at L = 0.15 um, W = 0.65 um, Vgs = 0.6625 V, Vds = 0.475 V, Vbs = -1.9 V (nfet sense): model 5.6541e-09 A, ngspice 5.1847e-09 A
- strong-worst: 2.88% at L = 0.15 um, W = 0.65 um, Vgs = 1.887 V, Vds = 0.005 V, Vbs = -0.55 V (nfet sense): model 3.3693e-06 A, ngspice 3.4694e-06 A
- off-state-worst: 11.8% at L = 0.15 um, W = 0.65 um, Vgs = -0.0625 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 6.8692e-16 A, ngspice 6.1417e-16 A
- low-vds-moderate-worst: 7.56% at L = 0.15 um, W = 0.65 um, Vgs = 0.6875 V, Vds = 0.015 V, Vbs = 0.1 V (nfet sense): model 2.2787e-07 A, ngspice 2.4649e-07 A
- low-vds-strong-worst: 2.88% at L = 0.15 um, W = 0.65 um, Vgs = 1.887 V, Vds = 0.005 V, Vbs = -0.55 V (nfet sense): model 3.3693e-06 A, ngspice 3.4694e-06 A
- low-vds-off-state-worst: 11.8% at L = 0.15 um, W = 0.65 um, Vgs = -0.0625 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 6.8692e-16 A, ngspice 6.1417e-16 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 200373 such points do not, 0 of 134962 inside the cell box and 0 of 65411 outside it. The network `models/nfet_01v8.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/nfet_01v8/L0.15_W0.65.npz --report reports/heldout_nfet_01v8_L0.15_W0.65.md --compare models/nfet_01v8.npz`.
