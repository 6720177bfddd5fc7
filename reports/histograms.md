# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 120 delay and slew items, of which 60 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 6834 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 8 | -2.24 | -0.39 | -4.54 | -1.24 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/B2-Y/rise/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 8 | -0.842 | -0.417 | -8.98 | -1.94 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 8 | -0.613 | -0.322 | +2.97 | +1.31 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/B2-Y/rise/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 8 | -0.27 | -0.301 | -1.16 | -1.54 | sky130_fd_sc_hd__a2bb2oi_1/tt/slew/A2_N-Y/fall/between |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 16 | -1.57 | -0.439 | -8.98 | -1.94 | sky130_fd_sc_hd__a2bb2oi_1/tt/delay/A2_N-Y/fall/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | -0.168 | -0.206 | -0.231 | -0.247 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | -1.02 | -0.248 | -0.564 | -0.25 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall/between |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | +0.0816 | -0.0204 | -0.176 | -0.468 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -1.18 | -0.226 | -1.81 | -0.242 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | -0.393 | -0.229 | +0.339 | +0.428 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 8 | -0.699 | -0.255 | -2.42 | -0.944 | sky130_fd_sc_hd__mux2i_1/tt/delay/S-Y~pos/rise/between |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 8 | -0.173 | -0.0704 | -1.21 | -1.31 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 8 | -0.884 | -0.342 | -0.672 | -0.406 | sky130_fd_sc_hd__mux2i_1/tt/slew/A1-Y/rise |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 8 | -0.979 | -0.408 | -1.24 | -1.25 | sky130_fd_sc_hd__mux2i_1/tt/slew/A0-Y/fall/between |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 16 | -0.8 | -0.338 | -1.21 | -1.31 | sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 6 | -1.13 | -0.37 | -4.43 | -0.625 | sky130_fd_sc_hd__nor3_4/tt/delay/B-Y/rise/between |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 6 | -0.174 | -0.451 | -3.86 | -1.8 | sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 6 | -0.597 | -0.373 | -2.05 | -0.516 | sky130_fd_sc_hd__nor3_4/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 6 | -0.301 | -0.604 | +0.332 | +3.2 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__nor3_4 | tt | between | 12 | -1.85 | -0.511 | +0.332 | +3.2 | sky130_fd_sc_hd__nor3_4/tt/slew/C-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 6 | -0.997 | -0.315 | -1.97 | -1.17 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/rise/between |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 6 | -0.414 | -0.0986 | -2.99 | -1.37 | sky130_fd_sc_hd__o21ai_2/tt/delay/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 6 | -0.433 | -0.153 | +1.13 | +1.5 | sky130_fd_sc_hd__o21ai_2/tt/slew/A1-Y/rise/between |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 6 | -0.593 | -0.252 | -2.53 | -1.27 | sky130_fd_sc_hd__o21ai_2/tt/slew/A1-Y/fall/between |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 12 | -0.753 | -0.213 | +1.13 | +1.5 | sky130_fd_sc_hd__o21ai_2/tt/slew/A1-Y/rise/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 304 | +9.16 | +3.65 | +53.1 | +15.7 | B1-Y at index 6 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 394 | +18.4 | +10.7 | +25.7 | +36.4 | B2-Y at index 10 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 304 | +3.82 | +2.22 | +4.92 | +9.83 | B2-Y at index 2 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 394 | +5.82 | +7.17 | +4.57 | +14.9 | A2_N-Y at index 2 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -6.89 | -7.55 | -48.8 | -16.7 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -4.33 | -6.77 | -3.69 | -14.6 | A-Y at index 0 4 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -12.6 | -10.3 | -197 | -20 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -4.25 | -6.46 | -181 | -18.9 | A-Y at index 10 11 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 390 | +16.3 | +6.71 | -53.2 | -21.6 | S-Y at index 7 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 478 | -5.14 | -3.96 | +105 | +29.6 | S-Y at index 6 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 390 | +33.6 | +8.86 | +38.3 | +53.8 | A1-Y at index 3 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 478 | -1.12 | -1.68 | +59.5 | +44.9 | A0-Y at index 9 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 253 | -21.3 | -8.48 | -63.5 | -13.4 | C-Y at index 1 9 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 468 | +0.783 | +0.979 | +24.9 | +7.75e+03 | C-Y at index 12 5 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 253 | -18.5 | -10.4 | -161 | -14.8 | C-Y at index 9 10 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 468 | -4.39 | -7.01 | -3.45 | -19.1 | A-Y at index 1 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 363 | +6.17 | +2.54 | +18.3 | +8.77 | B1-Y at index 10 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 429 | +5.82 | +3.41 | +28.5 | +941 | A2-Y at index 11 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 363 | +3.29 | +1.89 | +2.96 | +12.7 | B1-Y at index 0 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 429 | -0.134 | -0.157 | -23.7 | -6.03 | A2-Y at index 7 11 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 5.137 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay rise | 0 | 0 | 0 | 0 | 1 | 6 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | delay fall | 0 | 0 | 0 | 0 | 2 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 6 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 5 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | between | 0 | 0 | 0 | 0 | 4 | 10 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 0 | 0 | 3 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | delay fall | 0 | 0 | 0 | 0 | 1 | 7 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 7 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | between | 0 | 0 | 0 | 0 | 2 | 14 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | delay fall | 0 | 0 | 0 | 0 | 1 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | slew fall | 0 | 0 | 0 | 0 | 2 | 3 | 0 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | between | 0 | 0 | 0 | 0 | 3 | 7 | 1 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay rise | 0 | 0 | 0 | 0 | 1 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | delay fall | 0 | 0 | 0 | 0 | 1 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | slew fall | 0 | 0 | 0 | 0 | 1 | 3 | 2 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | between | 0 | 0 | 0 | 0 | 3 | 5 | 2 | 2 | 0 | 0 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_rise | 0 | 0 | 0 | 5 | 2 | 1 | 10 | 89 | 104 | 75 | 18 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | cell_fall | 0 | 0 | 0 | 1 | 1 | 1 | 2 | 12 | 42 | 112 | 211 | 12 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | rise_transition | 0 | 0 | 0 | 0 | 0 | 10 | 20 | 63 | 158 | 53 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | tt | fall_transition | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 88 | 153 | 143 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 66 | 40 | 28 | 12 | 14 | 8 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 0 | 52 | 52 | 40 | 6 | 6 | 7 | 2 | 3 | 1 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 1 | 85 | 28 | 38 | 12 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 0 | 71 | 21 | 24 | 11 | 14 | 11 | 11 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_rise | 3 | 9 | 9 | 11 | 5 | 15 | 8 | 10 | 81 | 204 | 35 | 0 |
| sky130_fd_sc_hd__mux2i_1 | tt | cell_fall | 0 | 16 | 147 | 201 | 46 | 18 | 9 | 1 | 8 | 15 | 11 | 6 |
| sky130_fd_sc_hd__mux2i_1 | tt | rise_transition | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 3 | 51 | 163 | 85 | 84 |
| sky130_fd_sc_hd__mux2i_1 | tt | fall_transition | 0 | 0 | 126 | 99 | 30 | 24 | 17 | 18 | 22 | 26 | 49 | 67 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_rise | 0 | 101 | 98 | 50 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | cell_fall | 0 | 28 | 89 | 54 | 25 | 19 | 19 | 19 | 64 | 47 | 42 | 62 |
| sky130_fd_sc_hd__nor3_4 | tt | rise_transition | 0 | 135 | 79 | 29 | 6 | 4 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | tt | fall_transition | 0 | 176 | 117 | 122 | 25 | 15 | 9 | 4 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_rise | 0 | 0 | 0 | 0 | 0 | 13 | 45 | 61 | 201 | 43 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | cell_fall | 0 | 0 | 0 | 0 | 15 | 17 | 14 | 29 | 176 | 96 | 56 | 26 |
| sky130_fd_sc_hd__o21ai_2 | tt | rise_transition | 0 | 0 | 0 | 7 | 16 | 15 | 54 | 97 | 133 | 35 | 6 | 0 |
| sky130_fd_sc_hd__o21ai_2 | tt | fall_transition | 0 | 0 | 9 | 97 | 54 | 68 | 91 | 67 | 43 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
