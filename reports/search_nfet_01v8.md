# Width search of nfet_01v8

Written by `basefetnet search nfet_01v8 --corner tt --evaluations 6000 --seed 1 --cost-limit 4480 --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out build/search/nfet_01v8.npz --report reports/search_nfet_01v8.md`, which also wrote the network it chose. Do not edit it by hand.

The search follows the lead paper (A Physics-Informed Automatic Neural Network Generation Framework for Emerging Device Modeling, Section 3) in two steps. Equation 8 gives the centre N from the sample count n and the correlation with ln(Ids/Vds) of each network input, with base and scale factor 4. The count is the number of distinct values that the input takes on the training points, and the correlation is taken over those points (Vds > 0, positive current, validation points left out). A falling dependence counts as much as a rising one, so the magnitude of the correlation is used.

| Input | Samples | Correlation | log_b(n + b) exp(abs(corr) / s) |
| --- | ---: | ---: | ---: |
| vgx | 619 | +0.8660 | 5.764 |
| vbx | 237 | +0.1401 | 4.097 |
| ve | 15 | -0.0296 | 2.140 |
| lnl | 9 | -0.0503 | 1.874 |
| lnw | 3 | +0.0083 | 1.407 |

N is 15.281, and the half range max(0.2 N, 8) is 8.000. Layer one therefore takes 8 to 23 neurons and layer two 4 to 11. Nothing gates on the range.

Step two trains 4 candidates inside the range (both ends of layer one's range, each with both ends of layer two's) and 2 past it, at k times the top of both ranges for k = 2, 3 and so on while the cost stays within the limit of 4,480 multiply-adds per evaluation. Every candidate is trained on the training points of the whole sweep for 6,000 loss evaluations with seed 1. Each starts from a seeded random start.

A candidate meets the accuracy bar when no validation point at or above 1 nA per square is off by more than a factor of 2. The choice is the candidate with the lowest validation loss among those that meet the bar, or among all of them when none does, the cheaper on a tie. The held-out figures are reported and never used to choose.

| Hidden | Range | Start | Multiply-adds | Evaluations | Training loss | Validation loss | Validation median | Validation worst | Validation points past 2x | Held-out subthreshold | Held-out moderate | Held-out strong | L = 0.15 um moderate | Figures met | Gross errors |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 8x4 | inside | seeded | 76 | 4,400 | 0.3936 | 0.3927 | 10.26% | 485.33% | 465 | - | 23.89% | 7.20% | 31.69% | 0 of 7 | 8182 |
| 8x11 | inside | seeded | 139 | 6,001 | 0.6140 | 0.6164 | 13.63% | 481.45% | 1634 | - | 35.82% | 9.07% | 37.20% | 0 of 7 | 29634 |
| 23x4 | inside | seeded | 211 | 6,002 | 0.1966 | 0.1955 | 5.71% | 128.93% | 14 | - | 12.44% | 4.10% | 15.19% | 0 of 7 | 239 |
| 23x11 | inside | seeded | 379 | 6,001 | 0.2086 | 0.2079 | 6.36% | 134.85% | 14 | - | 14.45% | 4.59% | 16.14% | 0 of 7 | 204 |
| 46x22 | past | seeded | 1,264 | 6,001 | 0.1680 | 0.1689 | 4.37% | 101.82% | 2 | - | 10.60% | 2.96% | 13.47% | 0 of 7 | 17 |
| 69x33 (chosen) | past | seeded | 2,655 | 6,002 | 0.1149 | 0.1146 | 4.03% | 90.38% | 0 | - | 7.78% | 3.10% | 12.56% | 0 of 7 | 0 |

Validation figures are relative errors above 1 nA per square on the fixed validation points of the training grid. The held-out columns are median relative errors above 1 nA per square over every held-out point of a trained length in each region, and the L = 0.15 um column is the median in moderate inversion at the worst cell width. The figures met and the gross errors are those of `basefetnet heldout` (seven figures to reach, and points off by more than a factor of 2).

The choice is 69x33 (2,655 multiply-adds, validation loss 0.1146), the lowest validation loss of those that meet the accuracy bar. It was written to the model file named in the command.
Its loss fell 3.36% over the last tenth of its evaluations (0.1189 at 5,500, 0.1149 at 6,000).
