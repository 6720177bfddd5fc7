# Committed networks

Each network was fitted by the command it records. The figures below were computed by that fit on the sweep it names, in the nfet sense. Relative errors are taken where the foundry current is above 1 nA per square (W/L), and errors in decades below it. The cell rows hold L = 0.15 um at every trained width above threshold. Held-out points come only from the held-out grid.

## sky130_fd_pr__nfet_01v8

File `models/nfet_01v8.npz`, hidden widths [69, 33], sweep deck e98eab6724105bd3, made by

    basefetnet fit nfet_01v8 --corner tt --hidden 69,33 --evaluations 10000 --seed 1 --transfer-from build/search/nfet_01v8.npz --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out models/nfet_01v8.npz

The last stage ended at a loss of 0.0785 after 10001 evaluations, after a fall of 2.28% over the last tenth (0.080336 at evaluation 9100).

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 155734 | 80.4 | 3.18 | 95293 | 11.1 | 0.062 |
| validation | 17052 | 80.9 | 3.15 | 10561 | 11 | 0.0632 |
| cells | 14835 | 43.2 | 4.3 | 0 | |  |
| cells, W = 0.42 um | 4905 | 26.4 | 4.41 | 0 | |  |
| cells, W = 0.65 um | 4965 | 41.4 | 3.35 | 0 | |  |
| cells, W = 1 um | 4965 | 43.2 | 5.3 | 0 | |  |
| held-out | 363146 | 87 | 3.23 | 222754 | 11.2 | 0.0666 |
| held-out, L = 0.15 um | 35635 | 87 | 5 | 22955 | 11.2 | 0.124 |
| held-out, L = 0.18 um | 35434 | 44.9 | 4.35 | 23156 | 9.45 | 0.11 |
| held-out, L = 0.22 um | 35708 | 51.2 | 3.75 | 22882 | 6.94 | 0.182 |
| held-out, L = 0.25 um | 35815 | 43 | 2.56 | 22775 | 6.52 | 0.0502 |
| held-out, L = 0.3 um | 36006 | 33.7 | 2.76 | 22584 | 7.03 | 0.0476 |
| held-out, L = 0.5 um | 35996 | 35.2 | 3.17 | 22594 | 7.81 | 0.0648 |
| held-out, L = 1 um | 36740 | 28.2 | 3.47 | 21850 | 6.76 | 0.0475 |
| held-out, L = 2 um | 37122 | 26 | 2.73 | 21468 | 7.98 | 0.0498 |
| held-out, L = 4 um | 37206 | 28 | 2.57 | 21384 | 8.25 | 0.0442 |
| held-out, L = 8 um | 37484 | 34.9 | 2.98 | 21106 | 8.78 | 0.0345 |
| held-out, extended | 227006 | 87 | 3.12 | 139924 | 11.2 | 0.0906 |
| held-out, geometry | 35708 | 51.2 | 3.75 | 22882 | 6.94 | 0.182 |
| held-out, midpoint | 100432 | 68 | 3.32 | 59948 | 1.14 | 0.0332 |

## sky130_fd_pr__pfet_01v8

File `models/pfet_01v8.npz`, hidden widths [69, 33], sweep deck 1927385df7a95a53, made by

    basefetnet fit pfet_01v8 --corner tt --hidden 69,33 --evaluations 10000 --seed 1 --transfer-from build/search/pfet_01v8.npz --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out models/pfet_01v8.npz

The last stage ended at a loss of 0.064297 after 10001 evaluations, after a fall of 2.01% over the last tenth (0.065622 at evaluation 9100).

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 133333 | 76.2 | 3.03 | 117694 | 17.5 | 0.322 |
| validation | 14468 | 79.7 | 3.02 | 13145 | 17.4 | 0.328 |
| cells | 13815 | 24.3 | 2.7 | 0 | |  |
| cells, W = 0.42 um | 4635 | 22.5 | 3.36 | 0 | |  |
| cells, W = 0.65 um | 4635 | 22.8 | 2.61 | 0 | |  |
| cells, W = 1 um | 4545 | 24.3 | 2.13 | 0 | |  |
| held-out | 312111 | 128 | 3.07 | 273789 | 17.3 | 0.281 |
| held-out, L = 0.15 um | 38802 | 56.5 | 3.37 | 19788 | 13.4 | 0.0824 |
| held-out, L = 0.18 um | 35870 | 71.9 | 2.87 | 22720 | 13.3 | 0.11 |
| held-out, L = 0.22 um | 33546 | 128 | 3.87 | 25044 | 13.5 | 0.165 |
| held-out, L = 0.25 um | 32636 | 37.2 | 3.54 | 25954 | 14.1 | 0.158 |
| held-out, L = 0.3 um | 31326 | 36 | 3.2 | 27264 | 14.8 | 0.27 |
| held-out, L = 0.5 um | 29140 | 31.9 | 2.52 | 29450 | 15.8 | 0.31 |
| held-out, L = 1 um | 28013 | 31.1 | 2.34 | 30577 | 16.4 | 0.407 |
| held-out, L = 2 um | 27596 | 30.2 | 2.74 | 30994 | 16.7 | 0.507 |
| held-out, L = 4 um | 27668 | 35.4 | 3.09 | 30922 | 16.7 | 0.522 |
| held-out, L = 8 um | 27514 | 32.5 | 3.4 | 31076 | 17.3 | 0.42 |
| held-out, extended | 197333 | 71.9 | 2.86 | 169597 | 17.3 | 0.384 |
| held-out, geometry | 33546 | 128 | 3.87 | 25044 | 13.5 | 0.165 |
| held-out, midpoint | 81232 | 56.5 | 3.4 | 79148 | 2.57 | 0.18 |

## sky130_fd_pr__pfet_01v8_hvt

File `models/pfet_01v8_hvt.npz`, hidden widths [69, 33], sweep deck 21c700aba25abd0c, made by

    basefetnet fit pfet_01v8_hvt --corner tt --hidden 69,33 --evaluations 10000 --seed 1 --transfer-from build/search/pfet_01v8_hvt.npz --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --out models/pfet_01v8_hvt.npz

The last stage ended at a loss of 0.072711 after 10001 evaluations, after a fall of 1.14% over the last tenth (0.073553 at evaluation 9100).

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 117303 | 45.1 | 3.12 | 133724 | 13.6 | 0.14 |
| validation | 12744 | 38.8 | 3.15 | 14869 | 13.6 | 0.149 |
| cells | 11655 | 26.7 | 2.49 | 0 | |  |
| cells, W = 0.42 um | 3915 | 14.3 | 2.51 | 0 | |  |
| cells, W = 0.65 um | 3945 | 26.7 | 2.09 | 0 | |  |
| cells, W = 1 um | 3795 | 17.2 | 2.81 | 0 | |  |
| held-out | 274197 | 45.8 | 3.12 | 311703 | 14.2 | 0.129 |
| held-out, L = 0.15 um | 32448 | 34.5 | 3.34 | 26142 | 12.3 | 0.0742 |
| held-out, L = 0.18 um | 31026 | 45.8 | 3.36 | 27564 | 12.7 | 0.0899 |
| held-out, L = 0.22 um | 29524 | 36.6 | 3.1 | 29066 | 13.5 | 0.14 |
| held-out, L = 0.25 um | 28746 | 33 | 2.99 | 29844 | 13.5 | 0.1 |
| held-out, L = 0.3 um | 27615 | 29.9 | 2.47 | 30975 | 13.2 | 0.105 |
| held-out, L = 0.5 um | 25803 | 33.3 | 2.98 | 32787 | 11.6 | 0.143 |
| held-out, L = 1 um | 24933 | 22.6 | 2.92 | 33657 | 8.6 | 0.166 |
| held-out, L = 2 um | 24654 | 28 | 3.25 | 33936 | 8.27 | 0.183 |
| held-out, L = 4 um | 24792 | 26 | 3.3 | 33798 | 11.1 | 0.273 |
| held-out, L = 8 um | 24656 | 35.4 | 3.43 | 33934 | 14.2 | 0.289 |
| held-out, extended | 175664 | 37.4 | 2.89 | 191266 | 14.2 | 0.252 |
| held-out, geometry | 29524 | 36.6 | 3.1 | 29066 | 13.5 | 0.14 |
| held-out, midpoint | 69009 | 45.8 | 3.83 | 91371 | 5.02 | 0.0632 |

## sky130_fd_pr__nfet_01v8 at L = 0.15 um, W = 0.42 um

File `models/nfet_01v8/L0.15_W0.42.npz`, hidden widths [69, 33], sweep deck 1022fe4fbe1f2b55, made by

    basefetnet refine nfet_01v8 --geometry 0.15,0.42 --corner tt --config timing --evaluations 20000 --source-folder models --out models/nfet_01v8/L0.15_W0.42.npz --floor-factor 0.01

The last stage ended at a loss of 0.0097745 after 20001 evaluations, after a fall of 4.10% over the last tenth (0.010192 at evaluation 18100).

A cell-geometry network at L = 0.15 um, W = 0.42 um, refined from `models/nfet_01v8.npz sha256 978ec8e4382809c5b0635699aa49bfc3cca31623c6aac08a69abf0cd66c94b0f` with the timing configuration (loss terms {'drain': 0.0, 'gate': 0.0, 'linear': 0.0, 'log': 1.0, 'penalty': 0.0}, points outside the cell box at weight 0.1, points of at least 1e-07 A per square at 10.0 times their weight, points with Vgs <= 0 at 10.0 times their weight, L-BFGS-B memory 100) and a floor of 1.08e-16 A per square, on 170235 points. Its held-out figures are in its heldout report.

## sky130_fd_pr__nfet_01v8 at L = 0.15 um, W = 0.65 um

File `models/nfet_01v8/L0.15_W0.65.npz`, hidden widths [69, 33], sweep deck 9982cd49aff3afc9, made by

    basefetnet refine nfet_01v8 --geometry 0.15,0.65 --corner tt --config timing --evaluations 20000 --source-folder models --out models/nfet_01v8/L0.15_W0.65.npz --floor-factor 0.01

The last stage ended at a loss of 0.010116 after 20002 evaluations, after a fall of 2.61% over the last tenth (0.010388 at evaluation 18100).

A cell-geometry network at L = 0.15 um, W = 0.65 um, refined from `models/nfet_01v8.npz sha256 978ec8e4382809c5b0635699aa49bfc3cca31623c6aac08a69abf0cd66c94b0f` with the timing configuration (loss terms {'drain': 0.0, 'gate': 0.0, 'linear': 0.0, 'log': 1.0, 'penalty': 0.0}, points outside the cell box at weight 0.1, points of at least 1e-07 A per square at 10.0 times their weight, points with Vgs <= 0 at 10.0 times their weight, L-BFGS-B memory 100) and a floor of 1.08e-16 A per square, on 170235 points. Its held-out figures are in its heldout report.

## sky130_fd_pr__nfet_01v8 at L = 0.3 um, W = 0.65 um

File `models/nfet_01v8/L0.3_W0.65.npz`, hidden widths [69, 33], sweep deck c6c9e9c9805f98d4, made by

    basefetnet refine nfet_01v8 --geometry 0.3,0.65 --corner tt --config timing --evaluations 20000 --source-folder models --out models/nfet_01v8/L0.3_W0.65.npz --floor-factor 0.01

The last stage ended at a loss of 0.0084828 after 20001 evaluations, after a fall of 3.05% over the last tenth (0.0087504 at evaluation 18100).

A cell-geometry network at L = 0.3 um, W = 0.65 um, refined from `models/nfet_01v8.npz sha256 978ec8e4382809c5b0635699aa49bfc3cca31623c6aac08a69abf0cd66c94b0f` with the timing configuration (loss terms {'drain': 0.0, 'gate': 0.0, 'linear': 0.0, 'log': 1.0, 'penalty': 0.0}, points outside the cell box at weight 0.1, points of at least 1e-07 A per square at 10.0 times their weight, points with Vgs <= 0 at 10.0 times their weight, L-BFGS-B memory 100) and a floor of 1.08e-16 A per square, on 170235 points. Its held-out figures are in its heldout report.

## sky130_fd_pr__pfet_01v8_hvt at L = 0.15 um, W = 1 um

File `models/pfet_01v8_hvt/L0.15_W1.npz`, hidden widths [69, 33], sweep deck 9b7e41ddeae759cd, made by

    basefetnet refine pfet_01v8_hvt --geometry 0.15,1 --corner tt --config timing --evaluations 20000 --source-folder models --out models/pfet_01v8_hvt/L0.15_W1.npz --floor-factor 0.01

The last stage ended at a loss of 0.0088245 after 20001 evaluations, after a fall of 2.57% over the last tenth (0.0090578 at evaluation 18100).

A cell-geometry network at L = 0.15 um, W = 1 um, refined from `models/pfet_01v8_hvt.npz sha256 b819c701208130c351a9aeb0fb3bfbdb16d061bbf9ea2ad8f3e1acacd792a700` with the timing configuration (loss terms {'drain': 0.0, 'gate': 0.0, 'linear': 0.0, 'log': 1.0, 'penalty': 0.0}, points outside the cell box at weight 0.1, points of at least 1e-07 A per square at 10.0 times their weight, points with Vgs <= 0 at 10.0 times their weight, L-BFGS-B memory 100) and a floor of 6.86e-18 A per square, on 170235 points. Its held-out figures are in its heldout report.

Made by `basefetnet check-models models/nfet_01v8.npz models/pfet_01v8.npz models/pfet_01v8_hvt.npz models/nfet_01v8/L0.15_W0.42.npz models/nfet_01v8/L0.15_W0.65.npz models/nfet_01v8/L0.3_W0.65.npz models/pfet_01v8_hvt/L0.15_W1.npz --report reports/models.md`.
