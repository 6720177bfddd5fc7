# Liberty against ngspice

We simulate every grid point of every delay and transition table of `build/lib/tt` in ngspice-45 with the foundry models of corner tt, on the netlists in `netlists/c`, at 25 C and 1.8 V with the library's own thresholds and a straight-ramp input. A table without `when` is compared with the slowest side state at each point. Errors are the library's value less ngspice's, and a point passes when it lies within 5% or 2 ps of ngspice, whichever is larger.

676 timing points were judged. Every point passes.

## Delay and transition

| Cell | Table | Points | Median error (%) | Median error (ps) | Worst error (%) | Worst error (ps) | Worst at slew (ps) | Worst at load (fF) | Misses |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate cell_rise | 169 | -0.0831 | -0.0923 | +1.37 | +2.65 | 1500 | 0.5 | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate cell_fall | 169 | -0.0627 | -0.0191 | -2.9 | -1.18 | 1500 | 4.445 | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate rise_transition | 169 | -0.0988 | -0.203 | -1.79 | -1.21 | 466.5 | 1.873 | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y negative_unate fall_transition | 169 | +0.401 | +0.0681 | -2.34 | -3.01 | 1500 | 0.5 | 0 |

## Power and capacitance

Capacitance, leakage and internal power must agree with ngspice within a factor of 2. Internal power is the energy drawn from the primary power pin over the edge's window, less the leakage over the window and half of C_load Vdd^2, where the window runs from the start of the input ramp until the output stays within 0.1% of the supply of its final rail. An edge also passes when the library's value differs from ngspice's by less than 10% of ngspice's internal energy of the cycle (rise plus fall), because a ratio means little near zero. Without `when`, internal power is the mean over the side states and leakage the mean over the matching input states. Capacitance is the charge of the input source over the swing at the first slew and load of the kit's delay table from the pin, the largest over its arcs.

| Cell | Figure | Points | Median ratio | Worst ratio | Worst at slew (ps) | Worst at load (fF) | Misses |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | A->Y rise_power | 49 | 1 | 0.996 | 1500 | 0.5 | 0 |
| sky130_fd_sc_hd__clkinv_8 | A->Y fall_power | 49 | 1 | 1.04 | 1500 | 0.5 | 0 |
| sky130_fd_sc_hd__clkinv_8 | A rise_capacitance | 1 | 1 | 1 |  |  | 0 |
| sky130_fd_sc_hd__clkinv_8 | A fall_capacitance | 1 | 1 | 1 |  |  | 0 |
| sky130_fd_sc_hd__clkinv_8 | leakage when !A | 1 | 1.05 | 1.05 |  |  | 0 |
| sky130_fd_sc_hd__clkinv_8 | leakage when A | 1 | 1 | 1 |  |  | 0 |
| sky130_fd_sc_hd__clkinv_8 | cell_leakage_power (mean of states) | 1 | 1 | 1 |  |  | 0 |

The comparison ran 26 ngspice sessions in 17 s on 8 workers.

Made by `basefetnet accept --cells cells.txt --corner tt`.
