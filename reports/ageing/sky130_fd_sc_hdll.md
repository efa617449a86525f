# Ageing delay change of sky130_fd_sc_hdll

This report shows, for every delay and transition table of sky130_fd_sc_hdll, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hdll.md` from the fresh library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hdll.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 0 of 2208 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_rise | 132 | 0 | 4.72 | 10.14 | 1.5, 0.0005 | 9.22 | 49.80 | 4.98 | 10.98 | 1.5, 0.0005 | 9.72 | 52.50 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | cell_fall | 132 | 0 | 2.90 | 13.92 | 1.5, 0.0005 | 5.77 | 34.05 | 2.71 | 11.77 | 1.5, 0.0005 | 5.36 | 31.80 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | rise_transition | 132 | 0 | 3.74 | 4.63 | 1.5, 0.0005 | 3.14 | 58.20 | 3.86 | 4.70 | 0.988, 0.09957 | 3.31 | 61.33 |
| sky130_fd_sc_hdll__nand3_1 | A to Y | fall_transition | 132 | 0 | 2.02 | 2.83 | 1.5, 0.0005 | 2.90 | 38.14 | 1.97 | 2.84 | 1.5, 0.0005 | 2.75 | 35.72 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_rise | 132 | 0 | 4.56 | 9.20 | 1.5, 0.0005 | 9.16 | 49.70 | 4.79 | 9.79 | 1.5, 0.0005 | 9.61 | 52.05 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | cell_fall | 132 | 0 | 3.06 | 16.49 | 1.5, 0.0005 | 6.48 | 37.07 | 2.88 | 15.02 | 1.5, 0.0005 | 6.10 | 34.85 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | rise_transition | 132 | 0 | 3.17 | 4.41 | 0.988, 0.09957 | 3.24 | 57.83 | 3.40 | 4.62 | 0.988, 0.09957 | 3.38 | 60.59 |
| sky130_fd_sc_hdll__nand3_1 | B to Y | fall_transition | 132 | 0 | 1.81 | 2.61 | 0.4286, 0.09957 | 2.04 | 38.16 | 1.69 | 2.45 | 0.01, 0.09957 | 1.91 | 35.73 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_rise | 132 | 0 | 4.48 | 8.59 | 1.5, 0.0005 | 9.13 | 50.24 | 4.72 | 9.11 | 1.5, 0.0005 | 9.58 | 52.49 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | cell_fall | 132 | 0 | 3.33 | 19.96 | 1.5, 0.0005 | 6.51 | 38.83 | 3.14 | 18.54 | 1.5, 0.0005 | 6.13 | 36.53 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | rise_transition | 132 | 0 | 2.91 | 4.41 | 0.1859, 0.09957 | 2.71 | 58.17 | 3.14 | 4.61 | 0.6507, 0.09957 | 2.89 | 60.86 |
| sky130_fd_sc_hdll__nand3_1 | C to Y | fall_transition | 132 | 0 | 1.97 | 2.62 | 0.6507, 0.09957 | 1.68 | 38.18 | 1.85 | 2.45 | 0.6507, 0.09957 | 1.59 | 35.73 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_rise | 156 | 0 | 4.93 | 9.68 | 0.6507, 0.0005 | 9.13 | 45.30 | 5.21 | 10.53 | 0.6507, 0.0005 | 9.67 | 47.85 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_fall | 156 | 0 | 4.32 | 535.86 | 1.5, 0.003071 | 4.10 | 21.05 | 4.01 | 454.55 | 1.5, 0.003071 | 3.79 | 19.63 |
| sky130_fd_sc_hdll__inv_8 | A to Y | rise_transition | 156 | 0 | 3.41 | 5.51 | 1.5, 0.005624 | 3.33 | 51.14 | 3.60 | 5.57 | 1.5, 0.005624 | 3.35 | 54.06 |
| sky130_fd_sc_hdll__inv_8 | A to Y | fall_transition | 156 | 0 | 1.30 | 2.48 | 1.5, 0.00761 | 0.78 | 12.42 | 1.27 | 2.50 | 1.5, 0.00761 | 0.78 | 11.57 |
