# Knowledge transfer

Written by `basefetnet transfer-report --seeded build/search/pfet_01v8_seeded.npz --transferred build/search/pfet_01v8 --report reports/transfer.md`. Do not edit it by hand.

We fitted pfet_01v8 twice at the same hidden widths (69x33), seed, loss and evaluation count, once from a seeded random start and once from the weights of nfet_01v8 (the lead paper, A Physics-Informed Automatic Neural Network Generation Framework for Emerging Device Modeling, Section 2.4). The validation loss of each fit was recorded every 100 evaluations. The table gives the evaluations that each start needed to reach the validation loss that the seeded start had reached after a quarter, a half and all of its evaluations.

| Level | Validation loss | Seeded start | Transferred | Ratio |
| --- | ---: | ---: | ---: | ---: |
| 25% of the seeded count | 0.1894 | 1,500 | 200 | 7.5 |
| 50% of the seeded count | 0.1545 | 3,000 | 500 | 6.0 |
| 100% of the seeded count | 0.1257 | 6,000 | 1,100 | 5.5 |

At the end the seeded start had a validation loss of 0.1257 and the transferred start 0.0826, after 6,002 and 6,001 evaluations. The weights that the transferred start began from had taken 6,002 evaluations of their own, on the sweep of nfet_01v8.
