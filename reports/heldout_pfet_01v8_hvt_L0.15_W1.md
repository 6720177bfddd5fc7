# Held-out figures of pfet_01v8_hvt at L = 0.15 um, W = 1 um

The cell-geometry network `models/pfet_01v8_hvt/L0.15_W1.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 330720 points at Vds > 0, of which 223696 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 6.86e-18 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 0.824 / 5.62 / 20.5 (49877) | 2.15 / 11.3 / 20.5 (8731) | 0.907 / 5.38 / 20.5 (9713) | 0.823 / 6.28 / 17.7 (15799) | 0.791 / 5.32 / 15.5 (24365) |
| strong inversion | 0.246 / 1.01 / 3.7 (72239) | 0.438 / 1.78 / 3.7 (13821) | 0.311 / 1.04 / 3.7 (16551) | 0.235 / 0.978 / 3.37 (23977) | 0.226 / 1 / 2.56 (31711) |
| off-state current | 0.482 / 2.06 / 8.86 (2011) | 0.956 / 3.99 / 8.86 (208) | 0.526 / 2.11 / 8.86 (1768) | 0.303 / 1.58 / 2.72 (243) | (0) |
| below the floor | 0.0046 / 0.0175 / 0.115 (64422) | 0.00872 / 0.0514 / 0.115 (12827) | 0.00445 / 0.0172 / 0.115 (13196) | 0.00427 / 0.0177 / 0.0964 (20596) | 0.00492 / 0.0179 / 0.0811 (30630) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.25 / 6.38 / 24.7 (18085) | 2.2 / 13.1 / 24.7 (2563) | 1.45 / 7.11 / 24.7 (10797) | 1.26 / 3.93 / 4.89 (846) | 0.985 / 5.07 / 14.9 (6442) |
| strong inversion | 0.486 / 1.86 / 5.56 (42456) | 0.545 / 1.85 / 3.66 (7128) | 0.455 / 1.88 / 5.56 (24154) | 0.527 / 2.41 / 4.08 (4569) | 0.521 / 1.72 / 3.48 (13733) |
| off-state current | 1.14 / 6.41 / 19.8 (4680) | 3.33 / 11.1 / 19.8 (707) | 1.13 / 6.42 / 19.8 (4632) | 2.51 / 4.65 / 5.48 (48) | (0) |
| below the floor | 0.00814 / 0.029 / 0.142 (23888) | 0.0141 / 0.0574 / 0.142 (3980) | 0.0079 / 0.0328 / 0.142 (15185) | 0.00964 / 0.0249 / 0.0327 (970) | 0.00837 / 0.0255 / 0.078 (7733) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/pfet_01v8_hvt.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/pfet_01v8_hvt.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 0.824% over 49877 points | no | 5.28% over 49877 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 20.5% over 49877 points | no | 22.7% over 49877 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.246% over 72239 points | yes | 3.14% over 72239 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:strong-worst` | inside the cell box, strong inversion, worst 1% | 3.7% over 72239 points | no | 8.59% over 72239 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:off-state-median` | inside the cell box, off-state current, median 2% | 0.482% over 2011 points | yes | 22.3% over 2011 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:off-state-worst` | inside the cell box, off-state current, worst 5% | 8.86% over 2011 points | no | 63.7% over 2011 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 2.15% over 8731 points | no | 7.66% over 8731 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 20.5% over 8731 points | no | 22.7% over 8731 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.438% over 13821 points | no | 5.97% over 13821 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 3.7% over 13821 points | no | 8.59% over 13821 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 0.956% over 208 points | yes | 49.7% over 208 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 8.86% over 208 points | no | 55.9% over 208 points (missed) |

The worst point of each worst figure:

- moderate-worst: 20.5% at L = 0.15 um, W = 1 um, Vgs = 0.6375 V, Vds = 0.015 V, Vbs = 0.1 V (nfet sense): model 6.9768e-09 A, ngspice 8.7714e-09 A
- strong-worst: 3.7% at L = 0.15 um, W = 1 um, Vgs = 1.062 V, Vds = 0.005 V, Vbs = 0 V (nfet sense): model 3.0111e-07 A, ngspice 2.9035e-07 A
- off-state-worst: 8.86% at L = 0.15 um, W = 1 um, Vgs = -0.0125 V, Vds = 0.005 V, Vbs = 0 V (nfet sense): model 6.3911e-17 A, ngspice 5.8708e-17 A
- low-vds-moderate-worst: 20.5% at L = 0.15 um, W = 1 um, Vgs = 0.6375 V, Vds = 0.015 V, Vbs = 0.1 V (nfet sense): model 6.9768e-09 A, ngspice 8.7714e-09 A
- low-vds-strong-worst: 3.7% at L = 0.15 um, W = 1 um, Vgs = 1.062 V, Vds = 0.005 V, Vbs = 0 V (nfet sense): model 3.0111e-07 A, ngspice 2.9035e-07 A
- low-vds-off-state-worst: 8.86% at L = 0.15 um, W = 1 um, Vgs = -0.0125 V, Vds = 0.005 V, Vbs = 0 V (nfet sense): model 6.3911e-17 A, ngspice 5.8708e-17 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 182657 such points do not, 0 of 122116 inside the cell box and 0 of 60541 outside it. The network `models/pfet_01v8_hvt.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/pfet_01v8_hvt/L0.15_W1.npz --report reports/heldout_pfet_01v8_hvt_L0.15_W1.md --compare models/pfet_01v8_hvt.npz`.
