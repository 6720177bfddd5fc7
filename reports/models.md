# Committed networks

Each network was fitted by the command it records. The figures below were computed by that fit on the sweep it names, in the nfet sense. Relative errors are taken where the foundry current is above 1 nA per square (W/L), and errors in decades below it. The cell rows hold L = 0.15 um at every trained width above threshold. Held-out points come only from the held-out grid.

## sky130_fd_pr__nfet_01v8

File `models/nfet_01v8.npz`, hidden widths [64, 64], sweep deck e98eab6724105bd3, made by

    basefetnet fit nfet_01v8 --corner tt --hidden 64,64 --evaluations 13000 --seed 1 --transfer-from build/models/nfet_01v8_stage1.npz --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out models/nfet_01v8.npz

The last stage ended at a loss of 0.084239 after 13001 evaluations, after a fall of 3.18% over the last tenth (0.087009 at evaluation 11800).

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 155734 | 66.6 | 2.85 | 95293 | 10.3 | 0.0695 |
| validation | 17052 | 59.8 | 2.87 | 10561 | 10.1 | 0.0716 |
| cells | 14835 | 49.1 | 2.84 | 0 | |  |
| cells, W = 0.42 um | 4905 | 26.4 | 2.75 | 0 | |  |
| cells, W = 0.65 um | 4965 | 34.9 | 2.66 | 0 | |  |
| cells, W = 1 um | 4965 | 49.1 | 3.16 | 0 | |  |
| held-out | 363146 | 69.3 | 2.84 | 222754 | 10.4 | 0.0732 |
| held-out, L = 0.15 um | 35635 | 62 | 3.58 | 22955 | 9.8 | 0.0834 |
| held-out, L = 0.18 um | 35434 | 44.5 | 3.37 | 23156 | 10.4 | 0.0987 |
| held-out, L = 0.22 um | 35708 | 69.3 | 3.02 | 22882 | 10.2 | 0.182 |
| held-out, L = 0.25 um | 35815 | 62.6 | 3.11 | 22775 | 10.1 | 0.0759 |
| held-out, L = 0.3 um | 36006 | 29.4 | 2.41 | 22584 | 10.2 | 0.0598 |
| held-out, L = 0.5 um | 35996 | 48.2 | 2.58 | 22594 | 10 | 0.0635 |
| held-out, L = 1 um | 36740 | 25.9 | 2.77 | 21850 | 9.72 | 0.0544 |
| held-out, L = 2 um | 37122 | 30.5 | 2.76 | 21468 | 9.34 | 0.0638 |
| held-out, L = 4 um | 37206 | 48.7 | 2.37 | 21384 | 9.07 | 0.0627 |
| held-out, L = 8 um | 37484 | 49.6 | 2.85 | 21106 | 8.96 | 0.0468 |
| held-out, extended | 227006 | 62.6 | 2.75 | 139924 | 10.4 | 0.101 |
| held-out, geometry | 35708 | 69.3 | 3.02 | 22882 | 10.2 | 0.182 |
| held-out, midpoint | 100432 | 41.5 | 3 | 59948 | 0.57 | 0.0385 |

## sky130_fd_pr__pfet_01v8_hvt

File `models/pfet_01v8_hvt.npz`, hidden widths [64, 64], sweep deck 21c700aba25abd0c, made by

    basefetnet fit pfet_01v8_hvt --corner tt --hidden 64,64 --evaluations 13000 --seed 1 --transfer-from build/models/pfet_01v8_hvt_stage1.npz --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out models/pfet_01v8_hvt.npz

The last stage ended at a loss of 0.10383 after 13001 evaluations, after a fall of 1.54% over the last tenth (0.10546 at evaluation 11800).

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 117303 | 56.1 | 4.05 | 133724 | 14.4 | 0.105 |
| validation | 12744 | 55.3 | 4.03 | 14869 | 14.4 | 0.108 |
| cells | 11655 | 35.2 | 4.47 | 0 | |  |
| cells, W = 0.42 um | 3915 | 33 | 4.54 | 0 | |  |
| cells, W = 0.65 um | 3945 | 35.2 | 4.59 | 0 | |  |
| cells, W = 1 um | 3795 | 31.2 | 4.37 | 0 | |  |
| held-out | 274197 | 55.9 | 4.07 | 311703 | 14 | 0.0998 |
| held-out, L = 0.15 um | 32448 | 55.3 | 6.11 | 26142 | 14 | 0.0786 |
| held-out, L = 0.18 um | 31026 | 52.5 | 4.54 | 27564 | 13.8 | 0.0808 |
| held-out, L = 0.22 um | 29524 | 55.9 | 3.82 | 29066 | 13.7 | 0.0978 |
| held-out, L = 0.25 um | 28746 | 49.7 | 4.15 | 29844 | 13.5 | 0.103 |
| held-out, L = 0.3 um | 27615 | 46.5 | 3.53 | 30975 | 13.3 | 0.0852 |
| held-out, L = 0.5 um | 25803 | 43.3 | 3.39 | 32787 | 12.9 | 0.0909 |
| held-out, L = 1 um | 24933 | 44 | 3.54 | 33657 | 12.8 | 0.126 |
| held-out, L = 2 um | 24654 | 42.6 | 3.95 | 33936 | 12.8 | 0.114 |
| held-out, L = 4 um | 24792 | 34.7 | 4.25 | 33798 | 13.3 | 0.162 |
| held-out, L = 8 um | 24656 | 36.9 | 3.97 | 33934 | 13.4 | 0.0964 |
| held-out, extended | 175664 | 55.3 | 3.75 | 191266 | 14 | 0.133 |
| held-out, geometry | 29524 | 55.9 | 3.82 | 29066 | 13.7 | 0.0978 |
| held-out, midpoint | 69009 | 50.4 | 5.16 | 91371 | 3.2 | 0.0672 |

Made by `basefetnet check-models models/nfet_01v8.npz models/pfet_01v8_hvt.npz --report reports/models.md`.
