# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 112 delay and slew items, of which 56 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 6278 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 8 | -1.86 | -0.346 | -3.05 | -0.836 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/B2-Y/rise/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 8 | -0.658 | -0.334 | -8.96 | -1.93 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 8 | -1.72 | -0.355 | -1.91 | -1.25 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/B1-Y/rise/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 8 | -0.348 | -0.329 | -0.73 | -0.971 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 16 | -1.17 | -0.454 | -8.96 | -1.93 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | -0.168 | -0.206 | -0.231 | -0.247 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | -1.02 | -0.248 | -0.564 | -0.25 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall/between |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | +0.0816 | -0.0204 | -0.176 | -0.468 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -1.18 | -0.226 | -1.81 | -0.242 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | -0.393 | -0.229 | +0.339 | +0.428 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 8 | -0.54 | -0.201 | -1.67 | -0.652 | sky130_fd_sc_hd__mux2i_1/tt/delay/S-Y~pos/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 8 | +0.0711 | +0.00407 | -1.21 | -1.31 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 8 | -0.38 | -0.195 | +3.06 | +1.85 | sky130_fd_sc_hd__mux2i_1/tt/slew/A1-Y/rise |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 8 | -0.256 | -0.307 | +1.65 | +1.16 | sky130_fd_sc_hd__mux2i_1/tt/slew/A1-Y/fall |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 16 | -0.501 | -0.268 | -1.21 | -1.31 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 6 | +0.134 | -0.0397 | +1.55 | +0.915 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 6 | -0.174 | -0.451 | -3.88 | -1.81 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 6 | -1.15 | -0.459 | -1.71 | -0.842 | sky130_fd_sc_hd__nor3_4/tt/slew/B-Y/rise |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 6 | -0.301 | -0.604 | +0.332 | +3.2 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | between | 12 | -1.31 | -0.473 | +0.332 | +3.2 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 4 | -0.14 | -0.0825 | -1.17 | -0.7 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/rise/between |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 4 | -0.414 | -0.0986 | -2.93 | -1.47 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 4 | +0.817 | +0.727 | +0.788 | +2.34 | sky130_fd_sc_hd__o21ai_2/tt/slew/B1-Y/rise/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 4 | -1.33 | -0.303 | -3.07 | -1.98 | sky130_fd_sc_hd__o21ai_2/tt/slew/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 8 | -0.268 | -0.0841 | +0.788 | +2.34 | sky130_fd_sc_hd__o21ai_2/tt/slew/B1-Y/rise/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 304 | +9.87 | +4.03 | +56 | +16.6 | B1-Y at index 6 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 394 | +18.5 | +10.8 | +25.7 | +36.4 | B2-Y at index 10 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 304 | +3.76 | +2.22 | +4.93 | +9.84 | B2-Y at index 2 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 394 | +5.94 | +7.55 | +5.03 | +16.4 | A2_N-Y at index 2 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -6.89 | -7.55 | -48.8 | -16.7 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -4.33 | -6.77 | -3.69 | -14.6 | A-Y at index 0 4 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -12.6 | -10.3 | -197 | -20 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -4.25 | -6.46 | -181 | -18.9 | A-Y at index 10 11 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 390 | +17.1 | +6.89 | -52.4 | -21.3 | S-Y at index 7 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 478 | -4.93 | -3.95 | +107 | +29.9 | S-Y at index 6 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 390 | +36.7 | +9.04 | +42.2 | +59.2 | A1-Y at index 3 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 478 | -1.36 | -1.63 | +62.7 | +47.3 | A0-Y at index 9 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 253 | -20.1 | -8.2 | -63.5 | -13.4 | C-Y at index 1 9 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 468 | +0.783 | +0.979 | +24.9 | +7.75e+03 | C-Y at index 12 5 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 253 | -18.7 | -10.6 | -161 | -14.8 | C-Y at index 9 10 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 468 | -4.39 | -7.01 | -3.45 | -19.1 | A-Y at index 1 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 228 | +5.2 | +2.48 | +18.3 | +8.8 | B1-Y at index 10 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 286 | +5.52 | +3.52 | +17.8 | +20.7 | A1-Y at index 9 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 228 | +3.43 | +2.06 | +3.28 | +14.1 | B1-Y at index 0 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 286 | -0.184 | -0.161 | -1.35 | -5.34 | A1-Y at index 3 0 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 5.597 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 6 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 0 | 0 | 0 | 0 | 2 | 4 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 0 | 0 | 0 | 0 | 1 | 6 | 0 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 5 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 0 | 0 | 0 | 0 | 3 | 10 | 2 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 0 | 0 | 3 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 6 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 0 | 0 | 0 | 0 | 1 | 3 | 4 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 5 | 2 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 0 | 0 | 0 | 0 | 1 | 9 | 5 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 3 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 0 | 0 | 0 | 0 | 1 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 0 | 0 | 0 | 0 | 2 | 3 | 0 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | between | 0 | 0 | 0 | 0 | 3 | 6 | 2 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 3 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 0 | 0 | 0 | 0 | 1 | 2 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 2 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 0 | 0 | 0 | 0 | 2 | 3 | 1 | 1 | 1 | 0 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 0 | 0 | 0 | 5 | 2 | 1 | 8 | 83 | 99 | 88 | 18 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 0 | 0 | 0 | 0 | 1 | 2 | 1 | 5 | 44 | 117 | 212 | 12 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 0 | 0 | 0 | 1 | 2 | 23 | 17 | 54 | 156 | 51 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 9 | 83 | 150 | 147 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 66 | 40 | 28 | 12 | 14 | 8 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 0 | 52 | 52 | 40 | 6 | 6 | 7 | 2 | 3 | 1 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 1 | 85 | 28 | 38 | 12 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 0 | 71 | 21 | 24 | 11 | 14 | 11 | 11 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 3 | 9 | 9 | 9 | 6 | 10 | 14 | 7 | 84 | 202 | 37 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 0 | 12 | 134 | 215 | 47 | 18 | 10 | 2 | 6 | 17 | 10 | 7 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 0 | 0 | 0 | 0 | 0 | 4 | 5 | 5 | 44 | 161 | 81 | 90 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 0 | 0 | 121 | 104 | 34 | 13 | 23 | 9 | 24 | 29 | 46 | 75 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 0 | 87 | 106 | 50 | 7 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 0 | 28 | 89 | 54 | 25 | 19 | 19 | 19 | 64 | 47 | 42 | 62 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 0 | 136 | 82 | 29 | 3 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 0 | 176 | 117 | 122 | 25 | 15 | 9 | 4 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 0 | 0 | 0 | 0 | 0 | 12 | 43 | 36 | 92 | 45 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 166 | 72 | 32 | 1 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 0 | 0 | 0 | 4 | 12 | 9 | 26 | 59 | 79 | 31 | 8 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 0 | 0 | 2 | 59 | 41 | 56 | 62 | 40 | 26 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
