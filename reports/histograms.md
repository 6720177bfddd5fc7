# Timing errors of the library

These figures are read from the report of `signoff run` and from the kit comparison it writes beside that report. Nothing here is simulated again. For each delay and slew item of the arcs check, the error is our table's value less the slowest side state that ngspice gave, in ps and in percent of that ngspice value. For the kit, the error is our table entry less the kit's shipped entry at the same point, in percent of the kit's. The worst error of a group is the one of largest magnitude in percent.

The arcs check holds 8 delay and slew items, of which 4 lie between grid points. Those are counted in their own kind and again in the row named between. The kit comparison holds 676 entries.

## Against ngspice

| Cell | Corner | Kind | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at item |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 2 | -0.749 | -0.662 | -2.03 | -2.16 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/rise/between |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 2 | -16.7 | -4.02 | -24.6 | -4.13 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 2 | -1.68 | -3.21 | -1.55 | -4.13 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/rise |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 2 | -15.8 | -3.11 | -23.5 | -3.13 | sky130_fd_sc_hd__clkinv_8/tt/slew/A-Y/fall |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 4 | -5.07 | -2.69 | -8.82 | -3.91 | sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall/between |

## Against the kit

| Cell | Corner | Table | Points | Median error (ps) | Median error (%) | Worst error (ps) | Worst error (%) | Worst at arc and index |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 169 | -7.58 | -8.52 | -57.4 | -19.6 | A-Y at index 0 10 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 169 | -4.77 | -7.37 | -179 | -17.1 | A-Y at index 0 12 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 169 | -14.6 | -12.7 | -218 | -22.1 | A-Y at index 10 11 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 169 | -4.86 | -6.27 | -201 | -21 | A-Y at index 10 11 |

Signoff takes the median of the magnitude of these errors over every entry of a corner and judges it itself. We copy its figure here without a limit of our own.

| Corner | Netlists | Median magnitude of error (%) |
| --- | --- | ---: |
| tt | extracted | 8.837 |

## Histograms

Each column counts the errors in percent that fall in its bin, and a bin holds its lower edge.

| Cell | Corner | Kind | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | tt | delay rise | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | delay fall | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew rise | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | slew fall | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | between | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| Cell | Corner | Table | below -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | 20 and above |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_rise | 0 | 74 | 34 | 19 | 10 | 8 | 4 | 5 | 14 | 1 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | cell_fall | 0 | 64 | 48 | 36 | 4 | 7 | 7 | 1 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | rise_transition | 38 | 62 | 46 | 15 | 5 | 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | tt | fall_transition | 5 | 71 | 15 | 25 | 16 | 15 | 11 | 5 | 6 | 0 | 0 | 0 |

Made by `basefetnet histograms build/signoff/basefetnet/report.json` from the report of `signoff run` 1.6c (verdict PASS).
