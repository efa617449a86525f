# Ageing delay change of sky130_fd_sc_hdll

This report shows, for every delay and transition table of sky130_fd_sc_hdll, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hdll.md` from the fresh library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hdll.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 0 of 2208 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_rise | 132 | 0 | 4.93 | 12.13 | 1.5, 0.0005 | 9.63 | 51.75 | 5.21 | 12.93 | 1.5, 0.0005 | 10.17 | 54.69 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_fall | 132 | 0 | 1.03 | -2.03 | 1.5, 0.0005 | 1.54 | 12.30 | 0.95 | -3.21 | 1.5, 0.0005 | 1.39 | 11.44 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | rise_transition | 132 | 0 | 3.22 | 4.64 | 0.988, 0.09957 | 3.25 | 60.43 | 3.34 | 4.90 | 0.1859, 0.09957 | 3.44 | 63.91 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | fall_transition | 132 | 0 | 0.82 | 2.10 | 1.5, 0.0005 | 1.39 | 13.94 | 0.76 | 2.18 | 1.5, 0.0005 | 1.35 | 13.05 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_rise | 132 | 0 | 4.79 | 10.57 | 1.5, 0.0005 | 9.69 | 51.64 | 5.03 | 11.16 | 1.5, 0.0005 | 10.18 | 54.23 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_fall | 132 | 0 | 1.11 | 3.16 | 0.988, 0.0005 | 2.24 | 13.46 | 1.04 | 2.86 | 0.6507, 0.0005 | 2.06 | 12.63 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | rise_transition | 132 | 0 | 3.24 | 4.58 | 0.988, 0.09957 | 3.06 | 60.16 | 3.43 | 4.82 | 0.6507, 0.09957 | 3.17 | 63.23 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | fall_transition | 132 | 0 | 0.70 | 1.15 | 1.5, 0.0007773 | 0.84 | 13.91 | 0.65 | 1.21 | 1.5, 0.0007773 | 0.86 | 13.00 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_rise | 132 | 0 | 4.82 | 9.75 | 1.5, 0.0005 | 9.76 | 52.27 | 5.05 | 10.25 | 1.5, 0.0005 | 10.23 | 54.76 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_fall | 132 | 0 | 1.22 | 4.78 | 1.5, 0.0005 | 2.36 | 14.13 | 1.15 | 4.14 | 1.5, 0.0005 | 2.21 | 13.27 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | rise_transition | 132 | 0 | 3.61 | 4.60 | 0.6507, 0.09957 | 2.93 | 60.73 | 3.83 | 4.83 | 0.988, 0.09957 | 3.09 | 63.79 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | fall_transition | 132 | 0 | 0.71 | 0.95 | 0.1859, 0.09957 | 0.74 | 13.90 | 0.67 | 0.89 | 0.05313, 0.09957 | 0.69 | 13.00 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_rise | 156 | 0 | 5.11 | 12.39 | 1.5, 0.0005 | 9.81 | 47.03 | 5.41 | 13.39 | 1.5, 0.0005 | 10.38 | 49.86 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_fall | 156 | 0 | 1.26 | -61.88 | 1.5, 0.003071 | 0.84 | 7.67 | 1.07 | -107.36 | 1.5, 0.003071 | 0.71 | 7.12 |
| sky130_fd_sc_hdll__inv_8 | A to Y | rise_transition | 156 | 0 | 3.27 | 4.58 | 0.1859, 0.7114 | 2.79 | 53.08 | 3.43 | 4.86 | 0.4286, 0.7114 | 2.91 | 56.33 |
| sky130_fd_sc_hdll__inv_8 | A to Y | fall_transition | 156 | 0 | 0.70 | 1.88 | 1.5, 0.00761 | 0.54 | 4.54 | 0.69 | 1.95 | 1.5, 0.0103 | 0.53 | 4.22 |
