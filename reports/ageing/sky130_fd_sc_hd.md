# Ageing delay change of sky130_fd_sc_hd

This report shows, for every delay and transition table of sky130_fd_sc_hd, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hd.md` from the fresh library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hd.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 1 of 2848 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_rise | 168 | 0 | 4.21 | 8.36 | 1.217, 0.0005 | 13.03 | 66.88 | 4.55 | 9.46 | 1.5, 0.0005 | 14.24 | 72.28 |
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_fall | 168 | 0 | 2.61 | 130.42 | 1.5, 0.0005 | 7.76 | 40.72 | 2.39 | 94.93 | 1.5, 0.0005 | 6.72 | 37.25 |
| sky130_fd_sc_hd__nand3_1 | A to Y | rise_transition | 168 | 0 | 3.45 | 4.15 | 1.5, 0.001017 | 3.96 | 61.88 | 3.65 | 4.32 | 0.988, 0.1465 | 4.29 | 66.93 |
| sky130_fd_sc_hd__nand3_1 | A to Y | fall_transition | 168 | 0 | 1.79 | 2.47 | 1.5, 0.001289 | 2.80 | 33.89 | 1.68 | 2.51 | 1.5, 0.001289 | 2.80 | 31.12 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_rise | 168 | 0 | 4.10 | 7.88 | 1.5, 0.0005 | 13.46 | 66.35 | 4.39 | 8.69 | 1.5, 0.0005 | 14.39 | 70.91 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_fall | 168 | 0 | 3.02 | 55.70 | 1.5, 0.0005 | 8.94 | 44.44 | 2.79 | 47.48 | 1.5, 0.0005 | 8.25 | 40.98 |
| sky130_fd_sc_hd__nand3_1 | B to Y | rise_transition | 168 | 0 | 2.96 | 4.00 | 1.5, 0.0005 | 3.98 | 61.20 | 3.20 | 4.21 | 0.988, 0.1465 | 4.20 | 65.48 |
| sky130_fd_sc_hd__nand3_1 | B to Y | fall_transition | 168 | 0 | 1.32 | 2.25 | 0.05313, 0.1465 | 1.66 | 33.88 | 1.27 | 2.07 | 0.6507, 0.1465 | 1.67 | 31.14 |
| sky130_fd_sc_hd__nand3_1 | C to Y | cell_rise | 168 | 0 | 4.06 | 7.62 | 1.5, 0.0005 | 13.81 | 67.04 | 4.34 | 8.33 | 1.5, 0.0005 | 14.74 | 71.45 |
| sky130_fd_sc_hd__nand3_1 | C to Y | cell_fall | 168 | 0 | 3.39 | 79.77 | 1.5, 0.0005 | 9.27 | 46.51 | 3.14 | 71.09 | 1.5, 0.0005 | 8.56 | 42.94 |
| sky130_fd_sc_hd__nand3_1 | C to Y | rise_transition | 168 | 0 | 2.60 | 3.94 | 0.988, 0.1465 | 3.13 | 61.62 | 2.86 | 4.21 | 0.6507, 0.1465 | 3.28 | 65.79 |
| sky130_fd_sc_hd__nand3_1 | C to Y | fall_transition | 168 | 0 | 1.49 | 2.25 | 0.4286, 0.1465 | 1.15 | 33.88 | 1.36 | 2.07 | 0.4286, 0.1465 | 1.13 | 31.13 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_rise | 208 | 0 | 4.56 | 7.99 | 0.2823, 0.0005 | 10.40 | 60.20 | 4.92 | 8.85 | 0.4286, 0.0005 | 11.54 | 65.19 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_fall | 208 | 1 | 5.33 | 880.05 | 1.217, 0.01204 | 5.01 | 25.64 | 4.84 | 737.24 | 1.217, 0.01204 | 4.41 | 23.38 |
| sky130_fd_sc_hd__inv_8 | A to Y | rise_transition | 208 | 0 | 3.23 | 4.98 | 1.5, 0.01204 | 2.86 | 53.63 | 3.31 | 5.06 | 1.5, 0.008761 | 2.93 | 58.15 |
| sky130_fd_sc_hd__inv_8 | A to Y | fall_transition | 208 | 0 | 1.01 | 2.15 | 1.5, 0.01655 | 0.67 | 11.08 | 1.03 | 2.19 | 1.5, 0.01655 | 0.63 | 10.10 |
