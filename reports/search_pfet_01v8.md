# Width search of pfet_01v8

Written by `basefetnet search pfet_01v8 --corner tt --evaluations 6000 --seed 1 --cost-limit 4480 --transfer-from nfet_01v8 --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out build/search/pfet_01v8.npz --report reports/search_pfet_01v8.md`, which also wrote the network it chose. Do not edit it by hand.

The search follows the lead paper (A Physics-Informed Automatic Neural Network Generation Framework for Emerging Device Modeling, Section 3) in two steps. Equation 8 gives the centre N from the sample count n and the correlation with ln(Ids/Vds) of each network input, with base and scale factor 4. The count is the number of distinct values that the input takes on the training points, and the correlation is taken over those points (Vds > 0, positive current, validation points left out). A falling dependence counts as much as a rising one, so the magnitude of the correlation is used.

| Input | Samples | Correlation | log_b(n + b) exp(abs(corr) / s) |
| --- | ---: | ---: | ---: |
| vgx | 619 | +0.8607 | 5.756 |
| vbx | 237 | +0.1534 | 4.111 |
| ve | 15 | -0.0306 | 2.140 |
| lnl | 9 | -0.1818 | 1.936 |
| lnw | 3 | -0.0080 | 1.406 |

N is 15.350, and the half range max(0.2 N, 8) is 8.000. Layer one therefore takes 8 to 23 neurons and layer two 4 to 11. Nothing gates on the range.

Step two trains the candidates of nfet_01v8, worked out by the same rule from its own sweep, each from the weights of the nfet_01v8 candidate of the same shape (knowledge transfer). The Range column places each against this device's own range. The rule takes both ends of layer one's range, each with both ends of layer two's, and past the range k times the top of both ranges for k = 2, 3 and so on while the cost stays within the limit of 4,480 multiply-adds per evaluation. Every candidate is trained on the training points of the whole sweep for 6,000 loss evaluations with seed 1.

A candidate meets the accuracy bar when no validation point at or above 1 nA per square is off by more than a factor of 2. The choice is the candidate with the lowest validation loss among those that meet the bar, or among all of them when none does, the cheaper on a tie. The held-out figures are reported and never used to choose.

| Hidden | Range | Start | Multiply-adds | Evaluations | Training loss | Validation loss | Validation median | Validation worst | Validation points past 2x | Held-out subthreshold | Held-out moderate | Held-out strong | L = 0.15 um moderate | Figures met | Gross errors |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 8x4 | inside | transfer from nfet_01v8 | 76 | 6,001 | 0.2132 | 0.2102 | 9.89% | 254.81% | 163 | - | 16.83% | 7.35% | 45.75% | 0 of 7 | 2951 |
| 8x11 | inside | transfer from nfet_01v8 | 139 | 6,001 | 0.3279 | 0.3253 | 14.54% | 644.78% | 664 | - | 25.48% | 10.17% | 72.64% | 0 of 7 | 12073 |
| 23x4 | inside | transfer from nfet_01v8 | 211 | 6,001 | 0.1122 | 0.1105 | 5.10% | 107.02% | 2 | - | 8.18% | 3.92% | 18.34% | 0 of 7 | 19 |
| 23x11 | inside | transfer from nfet_01v8 | 379 | 6,001 | 0.1400 | 0.1398 | 6.76% | 148.20% | 13 | - | 11.31% | 4.88% | 20.71% | 0 of 7 | 165 |
| 46x22 | past | transfer from nfet_01v8 | 1,264 | 6,001 | 0.1226 | 0.1213 | 5.75% | 114.23% | 9 | - | 9.91% | 4.11% | 22.35% | 0 of 7 | 69 |
| 69x33 (chosen) | past | transfer from nfet_01v8 | 2,655 | 6,001 | 0.0833 | 0.0826 | 4.23% | 102.91% | 1 | - | 6.76% | 3.10% | 10.07% | 0 of 7 | 2 |

Validation figures are relative errors above 1 nA per square on the fixed validation points of the training grid. The held-out columns are median relative errors above 1 nA per square over every held-out point of a trained length in each region, and the L = 0.15 um column is the median in moderate inversion at the worst cell width. The figures met and the gross errors are those of `basefetnet heldout` (seven figures to reach, and points off by more than a factor of 2).

The choice is 69x33 (2,655 multiply-adds, validation loss 0.0826), the lowest validation loss, since no candidate meets the accuracy bar. It was written to the model file named in the command.
Its loss fell 2.18% over the last tenth of its evaluations (0.0852 at 5,500, 0.0833 at 6,000).
