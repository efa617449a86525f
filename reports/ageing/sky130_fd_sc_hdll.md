# Ageing delay change of sky130_fd_sc_hdll

This report shows, for every delay and transition table of sky130_fd_sc_hdll, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hdll.md` from the fresh library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hdll.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 0 of 2208 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_rise | 132 | 0 | 4.42 | 9.52 | 1.5, 0.0005 | 8.67 | 46.98 | 4.79 | 10.66 | 1.5, 0.0005 | 9.38 | 50.78 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_fall | 132 | 0 | 2.63 | 12.54 | 1.5, 0.0005 | 5.23 | 30.87 | 2.41 | 9.89 | 1.5, 0.0005 | 4.75 | 28.23 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | rise_transition | 132 | 0 | 3.51 | 4.29 | 1.5, 0.0005 | 2.96 | 54.99 | 3.64 | 4.54 | 0.988, 0.09957 | 3.21 | 59.48 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | fall_transition | 132 | 0 | 1.85 | 2.62 | 1.5, 0.0005 | 2.64 | 34.59 | 1.76 | 2.66 | 1.5, 0.0005 | 2.44 | 31.78 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_rise | 132 | 0 | 4.27 | 8.59 | 1.5, 0.0005 | 8.58 | 46.74 | 4.58 | 9.38 | 1.5, 0.0005 | 9.19 | 49.96 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_fall | 132 | 0 | 2.78 | 15.07 | 1.5, 0.0005 | 5.90 | 33.68 | 2.56 | 13.26 | 1.5, 0.0005 | 5.45 | 31.06 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | rise_transition | 132 | 0 | 2.98 | 4.12 | 0.988, 0.09957 | 3.06 | 54.41 | 3.27 | 4.41 | 0.01, 0.09957 | 3.24 | 58.23 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | fall_transition | 132 | 0 | 1.64 | 2.37 | 0.05313, 0.09957 | 1.85 | 34.58 | 1.50 | 2.18 | 0.4286, 0.09957 | 1.75 | 31.76 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_rise | 132 | 0 | 4.21 | 8.05 | 1.5, 0.0005 | 8.59 | 47.30 | 4.51 | 8.72 | 1.5, 0.0005 | 9.19 | 50.40 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_fall | 132 | 0 | 3.03 | 18.22 | 1.5, 0.0005 | 5.91 | 35.25 | 2.80 | 16.50 | 1.5, 0.0005 | 5.48 | 32.54 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | rise_transition | 132 | 0 | 2.77 | 4.13 | 0.4286, 0.09957 | 2.54 | 54.88 | 3.06 | 4.41 | 0.2823, 0.09957 | 2.76 | 58.58 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | fall_transition | 132 | 0 | 1.78 | 2.37 | 0.4286, 0.09957 | 1.53 | 34.59 | 1.65 | 2.18 | 0.4286, 0.09957 | 1.46 | 31.77 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_rise | 156 | 0 | 4.60 | 9.05 | 0.6507, 0.0005 | 8.57 | 42.55 | 4.98 | 10.18 | 0.6507, 0.0005 | 9.31 | 46.09 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_fall | 156 | 0 | 3.93 | 850.42 | 1.5, 0.003071 | 3.72 | 19.20 | 3.57 | 672.99 | 1.5, 0.003071 | 3.36 | 17.50 |
| sky130_fd_sc_hdll__inv_8 | A to Y | rise_transition | 156 | 0 | 3.19 | 5.11 | 1.5, 0.005624 | 3.05 | 48.19 | 3.42 | 5.19 | 1.5, 0.005624 | 3.14 | 52.21 |
| sky130_fd_sc_hdll__inv_8 | A to Y | fall_transition | 156 | 0 | 1.19 | 2.32 | 1.5, 0.00761 | 0.72 | 11.29 | 1.16 | 2.37 | 1.5, 0.00761 | 0.73 | 10.29 |
