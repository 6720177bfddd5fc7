# Width search of pfet_01v8_hvt

Written by `basefetnet search pfet_01v8_hvt --corner tt --evaluations 6000 --seed 1 --cost-limit 4480 --transfer-from pfet_01v8 --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out build/search/pfet_01v8_hvt.npz --report reports/search_pfet_01v8_hvt.md`, which also wrote the network it chose. Do not edit it by hand.

The search follows the lead paper (A Physics-Informed Automatic Neural Network Generation Framework for Emerging Device Modeling, Section 3) in two steps. Equation 8 gives the centre N from the sample count n and the correlation with ln(Ids/Vds) of each network input, with base and scale factor 4. The count is the number of distinct values that the input takes on the training points, and the correlation is taken over those points (Vds > 0, positive current, validation points left out). A falling dependence counts as much as a rising one, so the magnitude of the correlation is used.

| Input | Samples | Correlation | log_b(n + b) exp(abs(corr) / s) |
| --- | ---: | ---: | ---: |
| vgx | 619 | +0.8784 | 5.781 |
| vbx | 237 | +0.1761 | 4.134 |
| ve | 15 | -0.0347 | 2.142 |
| lnl | 9 | -0.1450 | 1.919 |
| lnw | 3 | -0.0082 | 1.407 |

N is 15.383, and the half range max(0.2 N, 8) is 8.000. Layer one therefore takes 8 to 23 neurons and layer two 4 to 11. Nothing gates on the range.

Step two trains the candidates of pfet_01v8, worked out by the same rule from its own sweep, each from the weights of the pfet_01v8 candidate of the same shape (knowledge transfer). The Range column places each against this device's own range. The rule takes both ends of layer one's range, each with both ends of layer two's, and past the range k times the top of both ranges for k = 2, 3 and so on while the cost stays within the limit of 4,480 multiply-adds per evaluation. Every candidate is trained on the training points of the whole sweep for 6,000 loss evaluations with seed 1.

A candidate meets the accuracy bar when no validation point at or above 1 nA per square is off by more than a factor of 2. The choice is the candidate with the lowest validation loss among those that meet the bar, or among all of them when none does, the cheaper on a tie. The held-out figures are reported and never used to choose.

| Hidden | Range | Start | Multiply-adds | Evaluations | Training loss | Validation loss | Validation median | Validation worst | Validation points past 2x | Held-out subthreshold | Held-out moderate | Held-out strong | L = 0.15 um moderate | Figures met | Gross errors |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 8x4 | inside | transfer from pfet_01v8 | 76 | 2,960 | 0.2371 | 0.2373 | 9.46% | 186.79% | 44 | - | 14.26% | 7.18% | 25.70% | 0 of 7 | 1128 |
| 8x11 | inside | transfer from pfet_01v8 | 139 | 5,709 | 0.3922 | 0.3897 | 13.19% | 376.97% | 503 | - | 24.29% | 8.98% | 27.15% | 0 of 7 | 8777 |
| 23x4 | inside | transfer from pfet_01v8 | 211 | 6,001 | 0.1315 | 0.1312 | 5.57% | 76.81% | 0 | - | 9.96% | 3.96% | 11.33% | 0 of 7 | 4 |
| 23x11 | inside | transfer from pfet_01v8 | 379 | 6,001 | 0.1476 | 0.1472 | 5.92% | 92.47% | 0 | - | 10.46% | 4.11% | 16.38% | 0 of 7 | 13 |
| 46x22 | past | transfer from pfet_01v8 | 1,264 | 6,001 | 0.1105 | 0.1108 | 4.66% | 64.63% | 0 | - | 8.67% | 3.07% | 10.85% | 0 of 7 | 0 |
| 69x33 (chosen) | past | transfer from pfet_01v8 | 2,655 | 6,001 | 0.0968 | 0.0966 | 3.68% | 55.33% | 0 | - | 6.29% | 2.71% | 6.79% | 0 of 7 | 0 |

Validation figures are relative errors above 1 nA per square on the fixed validation points of the training grid. The held-out columns are median relative errors above 1 nA per square over every held-out point of a trained length in each region, and the L = 0.15 um column is the median in moderate inversion at the worst cell width. The figures met and the gross errors are those of `basefetnet heldout` (seven figures to reach, and points off by more than a factor of 2).

The choice is 69x33 (2,655 multiply-adds, validation loss 0.0966), the lowest validation loss of those that meet the accuracy bar. It was written to the model file named in the command.
Its loss fell 1.52% over the last tenth of its evaluations (0.0983 at 5,500, 0.0968 at 6,000).
