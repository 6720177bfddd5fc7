# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 120 delay and slew items, of which 60 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 6866 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 8 | +1.19 | +0.267 | -2.07 | -1.07 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A1_N-Y/rise |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 8 | +0.303 | +0.25 | -9.93 | -2.14 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 8 | +2.31 | +0.453 | +4.05 | +1.79 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/B2-Y/rise/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 8 | +0.128 | +0.208 | +0.41 | +0.902 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/A1_N-Y/fall |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 16 | +0.0313 | +0.00741 | -9.93 | -2.14 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | -0.395 | -0.594 | -0.436 | -0.689 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | +4.19 | +1.01 | +6.16 | +1.03 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | +0.434 | +0.863 | +0.916 | +1.86 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -0.137 | -0.0183 | -0.272 | -0.0363 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | +0.458 | +0.491 | +0.916 | +1.86 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 8 | +1.27 | +0.511 | -3.23 | -1.26 | sky130_fd_sc_hd__mux2i_1/tt/delay/S-Y~pos/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 8 | +0.234 | +0.17 | -2.05 | -2.23 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 8 | +3.6 | +0.628 | +3.97 | +2.4 | sky130_fd_sc_hd__mux2i_1/tt/slew/A1-Y/rise |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 8 | -0.0873 | -0.07 | +0.728 | +0.85 | sky130_fd_sc_hd__mux2i_1/tt/slew/A1-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 16 | +0.765 | +0.456 | -2.05 | -2.23 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 6 | +0.843 | +0.224 | +2.44 | +1.44 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 6 | -0.165 | -0.178 | -4.28 | -2.13 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 6 | -0.397 | -0.125 | -1.35 | -0.667 | sky130_fd_sc_hd__nor3_4/tt/slew/B-Y/rise |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 6 | -0.22 | -0.419 | +0.336 | +3.24 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | between | 12 | -0.569 | -0.164 | +0.336 | +3.24 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 6 | +0.536 | +0.319 | +1 | +1.06 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/rise |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 6 | +0.583 | +0.171 | -6.61 | -3.31 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 6 | +1.69 | +0.514 | +1.61 | +4.75 | sky130_fd_sc_hd__o21ai_2/tt/slew/B1-Y/rise/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 6 | -0.197 | -0.0844 | -2.05 | -1.32 | sky130_fd_sc_hd__o21ai_2/tt/slew/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 12 | +0.704 | +0.304 | +1.61 | +4.75 | sky130_fd_sc_hd__o21ai_2/tt/slew/B1-Y/rise/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 304 | +11.1 | +4.53 | +55.2 | +16.3 | B1-Y at index 6 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 407 | +19.3 | +10.9 | +21.7 | +30.8 | B2-Y at index 10 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 304 | +4.98 | +3.1 | +5.41 | +10.8 | B2-Y at index 2 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 407 | +6.2 | +7.95 | +5.19 | +16.9 | A2_N-Y at index 2 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -5.8 | -6.84 | -49.4 | -16.9 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -5.15 | -7.19 | -4 | -25.4 | A-Y at index 12 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -5.68 | -8.17 | -196 | -19.9 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -4 | -5.81 | -181 | -19 | A-Y at index 10 11 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 372 | +18.8 | +7.02 | -56.3 | -22.9 | S-Y at index 7 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 478 | -5.02 | -4.08 | +104 | +29.1 | S-Y at index 6 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 372 | +39.7 | +10 | +42.8 | +60.1 | A1-Y at index 3 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 478 | -0.892 | -1.16 | +61.2 | +46.2 | A0-Y at index 9 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 253 | -20.1 | -7.88 | -61.6 | -13 | C-Y at index 1 9 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 481 | +1.28 | +1.6 | +20.9 | +6.5e+03 | C-Y at index 12 5 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 253 | -18.3 | -10.3 | -158 | -14.5 | C-Y at index 9 10 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 481 | -4.74 | -6.58 | -3.42 | -18.9 | A-Y at index 1 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 345 | +6.95 | +3.28 | +16.7 | +8.02 | B1-Y at index 9 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 455 | +5.83 | +3.91 | +27.2 | +896 | A2-Y at index 12 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 345 | +4.34 | +2.68 | +3.5 | +15.1 | B1-Y at index 0 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 455 | -0.275 | -0.453 | -22.9 | -5.81 | A2-Y at index 7 11 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 5.288 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 0 | 0 | 0 | 0 | 1 | 2 | 5 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 0 | 0 | 0 | 1 | 1 | 1 | 5 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 0 | 0 | 0 | 0 | 1 | 1 | 5 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 4 | 4 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 0 | 0 | 0 | 1 | 2 | 5 | 7 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 0 | 0 | 0 | 0 | 1 | 1 | 6 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 0 | 0 | 0 | 1 | 1 | 2 | 4 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 2 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 5 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 0 | 0 | 0 | 1 | 1 | 3 | 9 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 3 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 0 | 0 | 0 | 1 | 1 | 1 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 0 | 0 | 0 | 0 | 2 | 2 | 1 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | between | 0 | 0 | 0 | 1 | 3 | 3 | 4 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 3 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 0 | 0 | 0 | 1 | 0 | 1 | 3 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 1 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 3 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 0 | 0 | 0 | 1 | 1 | 2 | 6 | 1 | 1 | 0 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 0 | 0 | 0 | 7 | 1 | 7 | 8 | 35 | 121 | 111 | 14 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 0 | 0 | 2 | 3 | 1 | 4 | 7 | 11 | 45 | 99 | 224 | 11 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 0 | 0 | 0 | 2 | 2 | 13 | 19 | 12 | 203 | 44 | 9 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 10 | 70 | 170 | 156 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 63 | 41 | 36 | 12 | 14 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 3 | 47 | 82 | 28 | 6 | 1 | 0 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 0 | 76 | 30 | 44 | 16 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 0 | 71 | 18 | 24 | 10 | 16 | 11 | 12 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 4 | 10 | 7 | 7 | 5 | 4 | 13 | 10 | 81 | 192 | 39 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 2 | 17 | 129 | 225 | 36 | 17 | 9 | 3 | 5 | 18 | 11 | 6 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 0 | 0 | 0 | 0 | 2 | 1 | 2 | 5 | 27 | 149 | 95 | 91 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 0 | 0 | 109 | 99 | 37 | 24 | 22 | 9 | 27 | 29 | 48 | 74 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 0 | 78 | 117 | 50 | 7 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 0 | 25 | 79 | 61 | 23 | 22 | 18 | 23 | 74 | 59 | 42 | 55 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 0 | 129 | 89 | 29 | 3 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 0 | 175 | 120 | 148 | 24 | 14 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 0 | 0 | 0 | 0 | 0 | 11 | 49 | 34 | 197 | 54 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 0 | 0 | 0 | 0 | 6 | 15 | 13 | 18 | 218 | 112 | 41 | 32 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 0 | 0 | 0 | 3 | 12 | 11 | 27 | 56 | 179 | 49 | 8 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 0 | 0 | 3 | 106 | 56 | 99 | 94 | 76 | 21 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
