# Extraction and the kit tables

Liberty is characterised on the capacitance-only netlists, and signoff takes the median error of our delays and slews against the kit's tt tables. This study measures how far ngspice with the foundry models already lies from those tables on each netlist, before any error of our own models. It reports figures only and judges nothing.

We simulate each cell in ngspice-45 with the foundry models of corner tt at 25 C and 1.8 V, on each of its netlists, at every grid point of the kit's shipped delay and transition tables. The input is a straight ramp whose 20% to 80% time is the table's slew, and a table without `when` takes the slowest side state at each point. Errors are ngspice's value less the kit's, over the kit's value.

| Netlist | Source |
| --- | --- |
| rc | `netlists/rc/{cell}.spice` |
| c | `netlists/c/{cell}.spice` |
| plain | `kit SPICE library` |

## Medians

| Cell | Netlist | Median abs. error (%) | Worst error (%) | Worst error (ps) | Table | At slew (ps) | At load (fF) |
| --- | --- | ---: | ---: | ---: | --- | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | rc | 3.59 | +191 | +30.1 | cell_fall | 1500 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | c | 8.72 | -18.1 | -269 | rise_transition | 122.5 | 1382 |
| sky130_fd_sc_hd__clkinv_8 | plain | 18.3 | -248 | -39 | cell_fall | 1500 | 0.5 |

Over all 196 table points, the rc netlist lies a median 3.59% from the kit, the c netlist lies a median 8.72% from the kit, the plain netlist lies a median 18.3% from the kit.

## Against the c netlist

The same points compared between netlists, as each netlist's value less the c netlist's, over the c netlist's.

| Cell | Netlist | Median difference (%) | Largest difference (%) | Table | At slew (ps) | At load (fF) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | rc | +17.1 | +192 | cell_fall | 1500 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | plain | -8.85 | -248 | cell_fall | 1500 | 0.5 |

## Tables

| Cell | Netlist | Arc | Table | Median error (%) | Median abs. error (%) | Worst error (%) | Worst error (ps) | Worst at slew (ps) | Worst at load (fF) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | rc | A->Y negative_unate | cell_rise | 1.79 | 2.13 | +15.8 | +18.7 | 650.7 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | rc | A->Y negative_unate | cell_fall | 1.45 | 2.52 | +191 | +30.1 | 1500 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | rc | A->Y negative_unate | rise_transition | 5.35 | 5.35 | +29.2 | +2.91 | 10 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | rc | A->Y negative_unate | fall_transition | 6.79 | 6.79 | +35.1 | +3.16 | 10 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | c | A->Y negative_unate | cell_rise | -9.24 | 9.24 | -16.6 | -48.6 | 10 | 368.8 |
| sky130_fd_sc_hd__clkinv_8 | c | A->Y negative_unate | cell_fall | -8.18 | 8.18 | -13.9 | -3.53 | 10 | 7.016 |
| sky130_fd_sc_hd__clkinv_8 | c | A->Y negative_unate | rise_transition | -9.48 | 9.48 | -18.1 | -269 | 122.5 | 1382 |
| sky130_fd_sc_hd__clkinv_8 | c | A->Y negative_unate | fall_transition | -8.33 | 8.33 | -17.5 | -67.7 | 53.13 | 368.8 |
| sky130_fd_sc_hd__clkinv_8 | plain | A->Y negative_unate | cell_rise | -17.1 | 17.1 | -37.6 | -6.68 | 10 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | plain | A->Y negative_unate | cell_fall | -18.1 | 18.1 | -248 | -39 | 1500 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | plain | A->Y negative_unate | rise_transition | -18.8 | 18.8 | -50.1 | -4.99 | 10 | 0.5 |
| sky130_fd_sc_hd__clkinv_8 | plain | A->Y negative_unate | fall_transition | -17.8 | 17.8 | -52.1 | -4.7 | 10 | 0.5 |

## Time step and run time

Each run limits its time step to the stop time over 1000. On the c netlist of sky130_fd_sc_hd__clkinv_8, halving that limit moved no delay or transition by more than 0.0451% at nine points that span the grid (its first, middle and last slew and load), against the 0.2% allowed.

The study ran 21 ngspice sessions in 36 s on 3 workers.

Made by `basefetnet study-extraction sky130_fd_sc_hd__clkinv_8 --netlists 'rc=netlists/rc/{cell}.spice' 'c=netlists/c/{cell}.spice' plain=kit`.
