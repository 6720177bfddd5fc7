# Committed networks

Each network was fitted by the command it records. The figures below were computed by that fit on the sweep it names, in the nfet sense. Relative errors are taken where the foundry current is above 1 nA per square (W/L), and errors in decades below it. The cell rows hold L = 0.15 um and W = 0.42, 0.65 and 1 um above threshold. Held-out points come only from the held-out grid.

## sky130_fd_pr__nfet_01v8

File `models/nfet_01v8.npz`, hidden widths [64, 64], sweep deck b52ebe5caa266976, made by

    basefetnet fit nfet_01v8 --corner tt --hidden 64,64 --evaluations 3000 --seed 1 --transfer-from build/models/nfet_01v8_focus.npz --focus-lengths 0.15 --focus-widths 0.42,0.65,1 --focus-body 0,-0.6,0.25 --focus-weight 10.0 --on-weight 3.0 --share 0.1 --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --precision 64 --out build/models/nfet_01v8_focus2.npz

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 96958 | 3.47e+03 | 5.58 | 61459 | 4.81 | 0.277 |
| validation | 10515 | 2.76e+03 | 5.47 | 6838 | 4.31 | 0.284 |
| cells | 4260 | 67.4 | 1.13 | 0 | |  |
| cells, W = 0.42 um | 1410 | 67.4 | 1.2 | 0 | |  |
| cells, W = 0.65 um | 1425 | 61.9 | 1.28 | 0 | |  |
| cells, W = 1 um | 1425 | 54.3 | 0.957 | 0 | |  |
| held-out | 123666 | 4.56e+03 | 5.76 | 80724 | 5.24 | 0.294 |
| held-out, L = 0.15 um | 13297 | 488 | 3.8 | 8753 | 3.79 | 0.174 |
| held-out, L = 0.18 um | 13151 | 2.15e+03 | 6.67 | 8899 | 5.18 | 0.537 |
| held-out, L = 0.22 um | 3545 | 74.9 | 4.67 | 2395 | 1.73 | 0.172 |
| held-out, L = 0.25 um | 13127 | 4.56e+03 | 5.3 | 8923 | 4.66 | 0.335 |
| held-out, L = 0.3 um | 13206 | 2.5e+03 | 5.79 | 8844 | 5.24 | 0.46 |
| held-out, L = 0.5 um | 13251 | 320 | 6.36 | 8799 | 4.02 | 0.369 |
| held-out, L = 1 um | 13356 | 127 | 5.19 | 8694 | 2.42 | 0.179 |
| held-out, L = 2 um | 13496 | 134 | 5.24 | 8554 | 2.13 | 0.144 |
| held-out, L = 4 um | 13588 | 158 | 5.76 | 8462 | 2.62 | 0.268 |
| held-out, L = 8 um | 13649 | 125 | 7.95 | 8401 | 3.85 | 0.598 |
| held-out, extended | 48470 | 4.56e+03 | 6.88 | 44140 | 5.24 | 0.393 |
| held-out, geometry | 3545 | 74.9 | 4.67 | 2395 | 1.73 | 0.172 |
| held-out, midpoint | 71651 | 957 | 5.21 | 34189 | 3.15 | 0.225 |

## sky130_fd_pr__pfet_01v8_hvt

File `models/pfet_01v8_hvt.npz`, hidden widths [64, 64], sweep deck 927129ed66b994d0, made by

    basefetnet fit pfet_01v8_hvt --corner tt --hidden 64,64 --evaluations 3000 --seed 1 --transfer-from build/models/pfet_01v8_hvt_focus.npz --focus-lengths 0.15 --focus-widths 0.42,0.65,1 --focus-body 0,-0.6,0.25 --focus-weight 10.0 --on-weight 3.0 --share 0.1 --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --precision 64 --out build/models/pfet_01v8_hvt_focus2.npz

| Points | Above floor | Worst % | Median % | Below floor | Worst decades | Median decades |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| training | 78873 | 853 | 7.27 | 79544 | 4.91 | 0.259 |
| validation | 8561 | 783 | 7.26 | 8792 | 3.58 | 0.262 |
| cells | 3675 | 40.2 | 1.37 | 0 | |  |
| cells, W = 0.42 um | 1230 | 28.3 | 1.39 | 0 | |  |
| cells, W = 0.65 um | 1245 | 40.2 | 1.49 | 0 | |  |
| cells, W = 1 um | 1200 | 24.1 | 1.2 | 0 | |  |
| held-out | 99016 | 924 | 7.63 | 105374 | 4.17 | 0.274 |
| held-out, L = 0.15 um | 12175 | 90 | 2.94 | 9875 | 2.07 | 0.211 |
| held-out, L = 0.18 um | 11776 | 317 | 8.04 | 10274 | 3.29 | 0.273 |
| held-out, L = 0.22 um | 3106 | 86.5 | 6.21 | 2834 | 2.13 | 0.294 |
| held-out, L = 0.25 um | 11090 | 924 | 15.2 | 10960 | 2.86 | 0.399 |
| held-out, L = 0.3 um | 10738 | 737 | 13.9 | 11312 | 2.42 | 0.362 |
| held-out, L = 0.5 um | 10305 | 194 | 7.71 | 11745 | 4.17 | 0.302 |
| held-out, L = 1 um | 10045 | 125 | 5.76 | 12005 | 2.17 | 0.206 |
| held-out, L = 2 um | 9930 | 84.9 | 6.36 | 12120 | 3.16 | 0.23 |
| held-out, L = 4 um | 9939 | 109 | 6.93 | 12111 | 2.9 | 0.231 |
| held-out, L = 8 um | 9912 | 170 | 9.77 | 12138 | 3.66 | 0.313 |
| held-out, extended | 37663 | 924 | 9.47 | 54947 | 4.17 | 0.325 |
| held-out, geometry | 3106 | 86.5 | 6.21 | 2834 | 2.13 | 0.294 |
| held-out, midpoint | 58247 | 660 | 6.66 | 47593 | 2.96 | 0.226 |

Made by `basefetnet check-models models/nfet_01v8.npz models/pfet_01v8_hvt.npz --report reports/models.md`.
