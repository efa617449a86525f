# Ageing delay change of sky130_fd_sc_hdll

This report shows, for every delay and transition table of sky130_fd_sc_hdll, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hdll.md` from the fresh library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hdll.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 0 of 2208 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_rise | 132 | 0 | 4.72 | 10.11 | 1.5, 0.0005 | 9.25 | 50.17 | 4.98 | 10.95 | 1.5, 0.0005 | 9.75 | 52.87 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_fall | 132 | 0 | 2.90 | 14.30 | 1.5, 0.0005 | 5.78 | 34.05 | 2.71 | 12.13 | 1.5, 0.0005 | 5.37 | 31.80 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | rise_transition | 132 | 0 | 3.76 | 4.64 | 1.5, 0.0005 | 3.17 | 58.76 | 3.88 | 4.72 | 0.988, 0.09957 | 3.34 | 61.95 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | fall_transition | 132 | 0 | 2.01 | 2.86 | 1.5, 0.0005 | 2.88 | 38.14 | 1.97 | 2.86 | 1.5, 0.0005 | 2.75 | 35.73 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_rise | 132 | 0 | 4.58 | 9.17 | 1.5, 0.0005 | 9.17 | 50.07 | 4.80 | 9.76 | 1.5, 0.0005 | 9.62 | 52.43 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_fall | 132 | 0 | 3.06 | 16.80 | 1.5, 0.0005 | 6.49 | 37.08 | 2.88 | 15.33 | 1.5, 0.0005 | 6.11 | 34.86 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | rise_transition | 132 | 0 | 3.18 | 4.42 | 0.6507, 0.09957 | 3.28 | 58.34 | 3.42 | 4.63 | 0.6507, 0.09957 | 3.40 | 61.14 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | fall_transition | 132 | 0 | 1.81 | 2.61 | 0.4286, 0.09957 | 2.04 | 38.15 | 1.69 | 2.45 | 0.05313, 0.09957 | 1.91 | 35.73 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_rise | 132 | 0 | 4.49 | 8.58 | 1.5, 0.0005 | 9.16 | 50.57 | 4.71 | 9.08 | 1.5, 0.0005 | 9.60 | 52.85 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_fall | 132 | 0 | 3.33 | 20.23 | 1.5, 0.0005 | 6.51 | 38.84 | 3.14 | 18.81 | 1.5, 0.0005 | 6.14 | 36.54 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | rise_transition | 132 | 0 | 2.94 | 4.42 | 0.2823, 0.09957 | 2.75 | 58.74 | 3.17 | 4.63 | 0.01, 0.09957 | 2.88 | 61.44 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | fall_transition | 132 | 0 | 1.97 | 2.61 | 0.6507, 0.09957 | 1.68 | 38.16 | 1.85 | 2.45 | 0.6507, 0.09957 | 1.58 | 35.73 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_rise | 156 | 0 | 4.93 | 9.69 | 0.6507, 0.0005 | 9.17 | 45.61 | 5.21 | 10.53 | 0.6507, 0.0005 | 9.69 | 48.18 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_fall | 156 | 0 | 4.32 | 956.13 | 1.5, 0.003071 | 4.11 | 21.06 | 4.02 | 812.49 | 1.5, 0.003071 | 3.79 | 19.64 |
| sky130_fd_sc_hdll__inv_8 | A to Y | rise_transition | 156 | 0 | 3.44 | 5.54 | 1.5, 0.005624 | 3.26 | 51.69 | 3.60 | 5.56 | 1.5, 0.005624 | 3.34 | 54.61 |
| sky130_fd_sc_hdll__inv_8 | A to Y | fall_transition | 156 | 0 | 1.29 | 2.53 | 1.5, 0.00761 | 0.77 | 12.42 | 1.25 | 2.55 | 1.5, 0.00761 | 0.78 | 11.57 |
