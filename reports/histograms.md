# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 8 delay and slew items, of which 4 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 676 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | -0.395 | -0.594 | -0.436 | -0.689 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | +4.19 | +1.01 | +6.16 | +1.03 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | +0.434 | +0.863 | +0.916 | +1.86 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -0.137 | -0.0183 | -0.272 | -0.0363 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | +0.458 | +0.491 | +0.916 | +1.86 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -5.8 | -6.84 | -49.4 | -16.9 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -5.15 | -7.19 | -4 | -25.4 | A-Y at index 12 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -5.68 | -8.17 | -196 | -19.9 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -4 | -5.81 | -181 | -19 | A-Y at index 10 11 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 7.214 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 1 | 0 | 0 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 63 | 41 | 36 | 12 | 14 | 3 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 3 | 47 | 82 | 28 | 6 | 1 | 0 | 2 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 0 | 76 | 30 | 44 | 16 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 0 | 71 | 18 | 24 | 10 | 16 | 11 | 12 | 7 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
