# Solver speed against ngspice

Written by `scripts/bench_solver --core 6 --repeat 3 --step-study --status build/lib/tt/sky130_fd_sc_hd__clkinv_8.status.json --report reports/speed.md`. Do not edit it by hand.

We run the delay tables of sky130_fd_sc_hd__clkinv_8 (arc A to Y, corner tt) with our solver and with ngspice, one after the other on the same core, and compare the CPU time that a point takes. Each table is one output edge on the kit's own grid of input slew and load. Each side runs each table 3 times, and the median CPU time is reported.

Our solver steps the table's points together as one batch in this process with one BLAS thread. Its networks and charge tables are loaded before the clock starts. Each point of the batch ends once its output has settled, as characterisation runs it, and a point still unsettled 48 ns after its ramp fails. Every run is counted.

ngspice runs the same points with the foundry models on the same netlist in one batch session with one thread. Each point first runs to its own ramp plus 0.2 ns plus 20 kohm times its load, and the stop time is doubled until the output has settled, as the reference timing deck does. The CPU time of that process is taken less the median CPU time of 3 sessions that read the same deck and run no analysis, so the figure is the transient time alone.

| Machine | |
| --- | --- |
| CPU | Intel(R) Xeon(R) Processor @ 2.00GHz |
| Cores | 8 |
| Core used | 6 |
| ngspice | ngspice-45 |
| Date | 2026-12-20 |

## Figures

| Output edge | Points | Our runs | ngspice runs | Our CPU (s a point) | ngspice CPU (s a point) | Ratio |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| rise | 49 | 49 | 49 | 0.097 | 0.148 | 0.65 |
| fall | 49 | 49 | 49 | 0.111 | 0.139 | 0.80 |
| total | 98 | 98 | 98 | 0.104 | 0.144 | 0.72 |

The ratio is our CPU time over ngspice's. A run is one transient of one point, so a point that was run again counts more than once. Times a point are over the table's points.

The sessions without a transient took 0.182, 0.183, 0.183 s of CPU time, and 0.183 s was subtracted from each timed session. The whole run took 102 s of wall time.

## Step accuracy

Our tables were run again with both step limits halved (step_dv 0.01, trtol 0.125, that is half the largest voltage change a step and an eighth of the truncation tolerance, since the trapezoidal local error grows with the cube of the step). The table gives the largest change of any point. A simulator's own step error may take 0.2% of the delay, inside the error budget's 0.3% share for time step and measurement.

| Output edge | Delay (%) | Delay (ps) | Transition (%) | Transition (ps) | Within the share |
| --- | ---: | ---: | ---: | ---: | --- |
| rise | 0.00293 | 0.0196 | 0.0286 | 0.0703 | yes |
| fall | 0.0228 | 0.0123 | 0.013 | 0.0894 | yes |

Tables that reached 13 points, from the status file given with `--status`, against the largest step change above (0.0894 ps). A centre miss more than 10 times that is curvature of the table, not step noise.

| Table | Worst centre miss (ps) | (%) | Cause |
| --- | ---: | ---: | --- |
| A->Y negative_unate cell_fall | -12.9 | 3 | curvature |
| A->Y negative_unate cell_rise | -13.4 | 2.32 | curvature |
| A->Y negative_unate fall_transition | -8.6 | 2.28 | curvature |
| A->Y negative_unate rise_transition | 12.9 | 2.14 | curvature |
