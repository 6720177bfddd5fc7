# Held-out figures of nfet_01v8 at L = 0.15 um, W = 0.65 um

The cell-geometry network `models/nfet_01v8/L0.15_W0.65.npz` (sky130_fd_pr__nfet_01v8, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 213696 points at Vds > 0, of which 144320 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 1.08e-16 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.82 / 5.18 / 8.67 (32036) | 2.52 / 5.58 / 8.6 (9038) | 1.81 / 5.69 / 8.6 (6322) | 1.67 / 5.09 / 6.5 (10177) | 1.92 / 4.96 / 8.67 (15537) |
| strong inversion | 0.698 / 1.85 / 5.43 (53893) | 0.778 / 1.72 / 3.77 (16117) | 0.895 / 1.94 / 5.43 (11800) | 0.743 / 1.76 / 2.87 (17504) | 0.583 / 1.92 / 3.77 (24589) |
| off-state current | 1.07 / 4.34 / 9.48 (1771) | 1.69 / 3.88 / 9.48 (306) | 1.06 / 3.83 / 9.48 (1384) | 0.994 / 3.46 / 5.49 (347) | 4.48 / 6.72 / 7.02 (40) |
| below the floor | 0.00441 / 0.0193 / 0.0616 (36388) | 0.00519 / 0.0332 / 0.0616 (10783) | 0.0043 / 0.0168 / 0.0393 (7580) | 0.00351 / 0.0137 / 0.0435 (11650) | 0.00522 / 0.0227 / 0.0616 (17158) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 2.82 / 9.01 / 15.4 (12046) | 3.8 / 9.18 / 15.3 (2721) | 3.34 / 9.78 / 15.4 (7263) | 2.3 / 10.9 / 11.6 (586) | 2.25 / 6.36 / 10.8 (4197) |
| strong inversion | 0.912 / 3.46 / 13.2 (30046) | 1.01 / 3.55 / 5.92 (7788) | 0.982 / 3.65 / 13.2 (16760) | 0.626 / 2.62 / 5.14 (3068) | 0.887 / 3.42 / 6.01 (10218) |
| off-state current | 3.42 / 13 / 29 (3581) | 7.27 / 17.5 / 29 (829) | 3.35 / 13.2 / 29 (3381) | 3.34 / 6.43 / 7.94 (115) | 5.59 / 9.15 / 17.2 (85) |
| below the floor | 0.00841 / 0.0381 / 0.142 (13910) | 0.0113 / 0.0541 / 0.11 (3410) | 0.00792 / 0.0413 / 0.142 (8799) | 0.00531 / 0.0199 / 0.0332 (621) | 0.00994 / 0.0328 / 0.0818 (4490) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/nfet_01v8.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/nfet_01v8.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:nfet_01v8:L0.15_W0.65:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 1.82% over 32036 points | no | 7.64% over 32036 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 8.67% over 32036 points | no | 43.6% over 32036 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.698% over 53893 points | no | 1.93% over 53893 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:strong-worst` | inside the cell box, strong inversion, worst 1% | 5.43% over 53893 points | no | 14.1% over 53893 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:off-state-median` | inside the cell box, off-state current, median 2% | 1.07% over 1771 points | yes | 77.4% over 1771 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:off-state-worst` | inside the cell box, off-state current, worst 5% | 9.48% over 1771 points | no | 267% over 1771 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 2.52% over 9038 points | no | 11.7% over 9038 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 8.6% over 9038 points | no | 43.6% over 9038 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.778% over 16117 points | no | 2.92% over 16117 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 3.77% over 16117 points | no | 14.1% over 16117 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 1.69% over 306 points | yes | 21.5% over 306 points (missed) |
| `models:heldout:nfet_01v8:L0.15_W0.65:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 9.48% over 306 points | no | 68.5% over 306 points (missed) |

The worst point of each worst figure:

- moderate-worst: 8.67% at L = 0.15 um, W = 0.65 um, Vgs = 0.6375 V, Vds = 0.608 V, Vbs = -1.7 V (nfet sense): model 4.7581e-09 A, ngspice 4.3783e-09 A
- strong-worst: 5.43% at L = 0.15 um, W = 0.65 um, Vgs = 0.9625 V, Vds = 0.7749 V, Vbs = 0.1 V (nfet sense): model 3.6760e-05 A, ngspice 3.4866e-05 A
- off-state-worst: 9.48% at L = 0.15 um, W = 0.65 um, Vgs = -0.0625 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 6.7238e-16 A, ngspice 6.1417e-16 A
- low-vds-moderate-worst: 8.6% at L = 0.15 um, W = 0.65 um, Vgs = 0.7375 V, Vds = 0.025 V, Vbs = 0.1 V (nfet sense): model 7.4205e-07 A, ngspice 8.1184e-07 A
- low-vds-strong-worst: 3.77% at L = 0.15 um, W = 0.65 um, Vgs = 1.887 V, Vds = 0.005 V, Vbs = -1.9 V (nfet sense): model 3.1306e-06 A, ngspice 3.2532e-06 A
- low-vds-off-state-worst: 9.48% at L = 0.15 um, W = 0.65 um, Vgs = -0.0625 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 6.7238e-16 A, ngspice 6.1417e-16 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 128021 such points do not, 0 of 85929 inside the cell box and 0 of 42092 outside it. The network `models/nfet_01v8.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/nfet_01v8/L0.15_W0.65.npz --pending signoff/pending --report reports/heldout_nfet_01v8_L0.15_W0.65.md --compare models/nfet_01v8.npz`.
