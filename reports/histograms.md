# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 8 delay and slew items, of which 4 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 676 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | +0.173 | +0.341 | +1.1 | +1.74 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | -16.3 | -3.93 | -24 | -4.02 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | -0.268 | -0.704 | -0.502 | -1.34 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -17.2 | -3.39 | -25.5 | -3.4 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | -4.72 | -2.22 | -8.69 | -3.85 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -4.41 | -6.88 | -54.9 | -18.8 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -4.03 | -7.56 | +15.8 | +100 | A-Y at index 12 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -6.31 | -9.61 | -211 | -21.5 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -8.28 | -10.9 | -204 | -21.4 | A-Y at index 10 11 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 9.487 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 2 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 66 | 29 | 23 | 6 | 12 | 15 | 10 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 0 | 64 | 36 | 16 | 5 | 3 | 3 | 3 | 11 | 5 | 11 | 12 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 6 | 75 | 37 | 28 | 12 | 7 | 4 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 7 | 82 | 48 | 21 | 5 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
