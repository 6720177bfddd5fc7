# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 96 delay and slew items, of which 48 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 5692 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 8 | +2.8 | +0.571 | -2.07 | -1.07 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A1_N-Y/rise |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 8 | +0.206 | +0.28 | -9.95 | -2.15 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 8 | +2.31 | +0.449 | -3.14 | -2.06 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/B1-Y/rise/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 8 | -0.00644 | +0.0285 | -0.818 | -1.09 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 16 | +0.269 | +0.239 | -9.95 | -2.15 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | -0.395 | -0.594 | -0.436 | -0.689 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | +4.19 | +1.01 | +6.16 | +1.03 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | +0.434 | +0.863 | +0.916 | +1.86 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -0.137 | -0.0183 | -0.272 | -0.0363 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | +0.458 | +0.491 | +0.916 | +1.86 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 2 | +2.35 | +0.536 | +3.29 | +0.613 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/rise |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 2 | -1.17 | -1.15 | -2.05 | -2.23 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 2 | +6.38 | +1.38 | +5.4 | +1.72 | sky130_fd_sc_hd__mux2i_1/tt/slew/A0-Y/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 2 | -1.15 | -0.706 | -1.02 | -1.02 | sky130_fd_sc_hd__mux2i_1/tt/slew/A0-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 4 | +0.199 | -0.282 | -2.05 | -2.23 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 6 | +1.19 | +0.32 | +6.36 | +3.76 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 6 | -0.165 | -0.178 | -4.28 | -2.13 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 6 | -0.375 | -0.125 | -1.74 | -0.859 | sky130_fd_sc_hd__nor3_4/tt/slew/B-Y/rise |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 6 | -0.22 | -0.419 | +0.336 | +3.24 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | between | 12 | -0.569 | -0.158 | +0.336 | +3.24 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 6 | +0.751 | +0.325 | +1.43 | +1.52 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/rise |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 6 | +0.471 | +0.171 | -7.19 | -3.6 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 6 | +2.15 | +0.654 | +1.95 | +5.74 | sky130_fd_sc_hd__o21ai_2/tt/slew/B1-Y/rise/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 6 | -0.196 | -0.0844 | -1.6 | -1.03 | sky130_fd_sc_hd__o21ai_2/tt/slew/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 12 | +0.757 | +0.31 | +1.95 | +5.74 | sky130_fd_sc_hd__o21ai_2/tt/slew/B1-Y/rise/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 304 | +11.3 | +4.81 | +58 | +17.2 | B1-Y at index 6 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 407 | +19.5 | +10.9 | +21.7 | +30.8 | B2-Y at index 10 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 304 | +4.75 | +3.08 | +5.41 | +10.8 | B2-Y at index 2 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 407 | +6.09 | +7.61 | +4.82 | +15.7 | A2_N-Y at index 2 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -5.8 | -6.84 | -49.4 | -16.9 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -5.15 | -7.19 | -4 | -25.4 | A-Y at index 12 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -5.68 | -8.17 | -196 | -19.9 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -4 | -5.81 | -181 | -19 | A-Y at index 10 11 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 120 | +29.1 | +8.81 | +46.8 | +14 | A0-Y at index 8 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 143 | -4.86 | -3.66 | -22.9 | -22.7 | A0-Y at index 10 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 120 | +42.9 | +15.2 | +26.6 | +37.9 | A0-Y at index 3 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 143 | +6.41 | +9.35 | +58.7 | +44.3 | A0-Y at index 9 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 253 | -19.4 | -7.3 | -61.6 | -13 | C-Y at index 1 9 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 481 | +1.28 | +1.6 | +20.9 | +6.5e+03 | C-Y at index 12 5 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 253 | -19.9 | -10.4 | -158 | -14.5 | C-Y at index 9 10 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 481 | -4.74 | -6.58 | -3.42 | -18.9 | A-Y at index 1 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 345 | +7.22 | +3.4 | +16.8 | +8.05 | B1-Y at index 9 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 455 | +5.59 | +3.54 | +25.8 | +850 | A2-Y at index 12 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 345 | +4.66 | +2.89 | +3.79 | +16.3 | B1-Y at index 0 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 455 | -0.0199 | -0.0174 | -22.8 | -5.8 | A2-Y at index 7 11 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 5.155 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 0 | 0 | 0 | 0 | 1 | 1 | 6 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 0 | 0 | 0 | 1 | 2 | 0 | 4 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 0 | 0 | 0 | 1 | 1 | 0 | 5 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 3 | 4 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 0 | 0 | 0 | 2 | 3 | 2 | 8 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 0 | 0 | 0 | 1 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 1 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 0 | 0 | 0 | 1 | 1 | 1 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 0 | 0 | 0 | 0 | 2 | 2 | 1 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | between | 0 | 0 | 0 | 1 | 3 | 3 | 3 | 1 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 1 | 4 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 0 | 0 | 0 | 1 | 0 | 1 | 4 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 1 | 0 | 1 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 3 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 0 | 0 | 0 | 1 | 1 | 1 | 6 | 2 | 0 | 1 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 0 | 0 | 0 | 7 | 1 | 7 | 8 | 35 | 106 | 125 | 15 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 0 | 0 | 3 | 2 | 1 | 4 | 8 | 12 | 46 | 96 | 224 | 11 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 0 | 0 | 0 | 5 | 8 | 15 | 12 | 10 | 201 | 44 | 9 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 71 | 172 | 153 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 63 | 41 | 36 | 12 | 14 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 3 | 47 | 82 | 28 | 6 | 1 | 0 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 0 | 76 | 30 | 44 | 16 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 0 | 71 | 18 | 24 | 10 | 16 | 11 | 12 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 98 | 22 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 2 | 6 | 19 | 90 | 13 | 9 | 3 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 25 | 51 | 44 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 0 | 0 | 1 | 27 | 6 | 4 | 6 | 6 | 10 | 16 | 27 | 40 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 0 | 72 | 117 | 50 | 7 | 2 | 2 | 2 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 0 | 25 | 79 | 61 | 23 | 22 | 18 | 23 | 74 | 59 | 42 | 55 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 0 | 130 | 92 | 25 | 3 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 0 | 175 | 120 | 148 | 24 | 14 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 0 | 0 | 0 | 0 | 0 | 11 | 49 | 34 | 195 | 56 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 0 | 0 | 0 | 0 | 7 | 16 | 14 | 21 | 219 | 106 | 44 | 28 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 0 | 0 | 0 | 3 | 9 | 16 | 27 | 52 | 168 | 57 | 13 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 0 | 0 | 3 | 100 | 46 | 80 | 113 | 92 | 21 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
