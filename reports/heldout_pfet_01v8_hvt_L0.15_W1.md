# Held-out figures of pfet_01v8_hvt at L = 0.15 um, W = 1 um

The cell-geometry network `models/pfet_01v8_hvt/L0.15_W1.npz` (sky130_fd_pr__pfet_01v8_hvt, corner tt, hidden widths [69, 33]) against ngspice with the foundry models on the held-out grid of its own geometry sweep. The grid holds 213696 points at Vds > 0, of which 144320 lie inside the cell box (Vgs from -0.3 to 1.9 V, Vds from 0 to 1.9 V and Vbs from -1.9 to 0.1 V, nfet sense with the drain high). Points at Vds = 0 carry no current in either model and are left out.

Relative errors are taken where the foundry current is at least 1e-09 A per square (W/L), and errors in decades below it down to the network's floor F of 6.86e-18 A per square. Regions follow the foundry threshold vth that ngspice reports at each point (moderate inversion is -0.45 V <= Vgs - vth <= 0.2 V). The off-state class holds the points with Vgs from -0.3 V to 0 V and a foundry current of at least F per square, with its relative error. Each figure is also taken over the points below Vds = 0.12 V alone.

## Inside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 1.71 / 6.89 / 17.6 (31178) | 2.15 / 10.6 / 17.6 (8731) | 1.82 / 7.81 / 17.6 (6076) | 1.7 / 6.81 / 17.5 (9889) | 1.68 / 6.61 / 16.7 (15213) |
| strong inversion | 0.435 / 1.53 / 3.4 (46375) | 0.42 / 1.47 / 2.18 (13821) | 0.668 / 1.76 / 3.03 (10638) | 0.5 / 1.42 / 2.84 (15391) | 0.34 / 1.31 / 3.4 (20346) |
| off-state current | 1.2 / 2.86 / 9.68 (1057) | 1.08 / 3.97 / 9.68 (208) | 1.17 / 2.84 / 9.68 (975) | 1.73 / 3.02 / 3.92 (82) | (0) |
| below the floor | 0.0055 / 0.0234 / 0.096 (41928) | 0.00664 / 0.0522 / 0.096 (12827) | 0.00552 / 0.0211 / 0.096 (8577) | 0.005 / 0.0235 / 0.0952 (13396) | 0.00589 / 0.0247 / 0.0895 (19955) |

## Outside the cell box

Each cell gives the median, 95th percentile and worst relative error in percent (decades for the points below the floor) and the point count.

| Class | all | Vds below 0.12 V | above -0.3 V | -0.3 to -0.9 V | below -0.9 V |
| --- | --- | --- | --- | --- | --- |
| subthreshold | (0) | (0) | (0) | (0) | (0) |
| moderate inversion | 2.1 / 8.17 / 19.2 (11463) | 3.21 / 11.4 / 19.2 (2563) | 2.21 / 9.09 / 19.2 (6817) | 2.13 / 6.12 / 6.51 (566) | 1.96 / 6.5 / 14.1 (4080) |
| strong inversion | 0.853 / 2.56 / 5.98 (27445) | 0.871 / 2.05 / 3.15 (7128) | 0.891 / 2.31 / 4.17 (15577) | 0.972 / 2.84 / 3.79 (2977) | 0.732 / 2.82 / 5.98 (8891) |
| off-state current | 2.92 / 11.2 / 22.2 (2885) | 4.84 / 14.3 / 22.2 (707) | 2.88 / 11.2 / 22.2 (2851) | 6.38 / 10.7 / 11.4 (34) | (0) |
| below the floor | 0.00811 / 0.031 / 0.0973 (15610) | 0.0109 / 0.0535 / 0.0973 (3980) | 0.00785 / 0.0327 / 0.0973 (9897) | 0.00983 / 0.0249 / 0.0524 (647) | 0.00827 / 0.0276 / 0.0764 (5066) |

## Figures to reach

The figures hold inside the cell box. A missed figure stands in `signoff/pending` under the key given here, with the measured value as this table prints it. The network `models/pfet_01v8_hvt.npz` is measured on the same points beside it and is never gated.

| Key | Figure | Measured | Met | `models/pfet_01v8_hvt.npz` |
| --- | --- | --- | --- | --- |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:moderate-median` | inside the cell box, moderate inversion, median 0.5% | 1.71% over 31178 points | no | 5.36% over 31178 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:moderate-worst` | inside the cell box, moderate inversion, worst 2% | 17.6% over 31178 points | no | 22.7% over 31178 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:strong-median` | inside the cell box, strong inversion, median 0.3% | 0.435% over 46375 points | no | 3.94% over 46375 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:strong-worst` | inside the cell box, strong inversion, worst 1% | 3.4% over 46375 points | no | 8.59% over 46375 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:off-state-median` | inside the cell box, off-state current, median 2% | 1.2% over 1057 points | yes | 39.3% over 1057 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:off-state-worst` | inside the cell box, off-state current, worst 5% | 9.68% over 1057 points | no | 62.1% over 1057 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-moderate-median` | inside the cell box at Vds below 0.12 V, moderate inversion, median 0.5% | 2.15% over 8731 points | no | 7.66% over 8731 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-moderate-worst` | inside the cell box at Vds below 0.12 V, moderate inversion, worst 2% | 17.6% over 8731 points | no | 22.7% over 8731 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-strong-median` | inside the cell box at Vds below 0.12 V, strong inversion, median 0.3% | 0.42% over 13821 points | no | 5.97% over 13821 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-strong-worst` | inside the cell box at Vds below 0.12 V, strong inversion, worst 1% | 2.18% over 13821 points | no | 8.59% over 13821 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-off-state-median` | inside the cell box at Vds below 0.12 V, off-state current, median 2% | 1.08% over 208 points | yes | 49.7% over 208 points (missed) |
| `models:heldout:pfet_01v8_hvt:L0.15_W1:low-vds-off-state-worst` | inside the cell box at Vds below 0.12 V, off-state current, worst 5% | 9.68% over 208 points | no | 55.9% over 208 points (missed) |

The worst point of each worst figure:

- moderate-worst: 17.6% at L = 0.15 um, W = 1 um, Vgs = 0.6875 V, Vds = 0.015 V, Vbs = -0.2 V (nfet sense): model 5.6969e-09 A, ngspice 6.9125e-09 A
- strong-worst: 3.4% at L = 0.15 um, W = 1 um, Vgs = 1.337 V, Vds = 0.3355 V, Vbs = -1.85 V (nfet sense): model 1.1746e-05 A, ngspice 1.1359e-05 A
- off-state-worst: 9.68% at L = 0.15 um, W = 1 um, Vgs = -0.0375 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 7.6158e-17 A, ngspice 6.9435e-17 A
- low-vds-moderate-worst: 17.6% at L = 0.15 um, W = 1 um, Vgs = 0.6875 V, Vds = 0.015 V, Vbs = -0.2 V (nfet sense): model 5.6969e-09 A, ngspice 6.9125e-09 A
- low-vds-strong-worst: 2.18% at L = 0.15 um, W = 1 um, Vgs = 1.087 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 3.5929e-07 A, ngspice 3.5162e-07 A
- low-vds-off-state-worst: 9.68% at L = 0.15 um, W = 1 um, Vgs = -0.0375 V, Vds = 0.005 V, Vbs = 0.1 V (nfet sense): model 7.6158e-17 A, ngspice 6.9435e-17 A

## Gross-error gate

Every held-out point of a trained geometry at or above 1e-09 A per square, inside the cell box and outside it, must lie within a factor of 2 of ngspice. 0 of 116461 such points do not, 0 of 77553 inside the cell box and 0 of 38908 outside it. The network `models/pfet_01v8_hvt.npz` has 0 such points on the same grid, which are reported and not gated.

Made by `basefetnet heldout models/pfet_01v8_hvt/L0.15_W1.npz --pending signoff/pending --report reports/heldout_pfet_01v8_hvt_L0.15_W1.md --compare models/pfet_01v8_hvt.npz`.
