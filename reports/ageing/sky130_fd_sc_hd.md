# Ageing delay change of sky130_fd_sc_hd

This report shows, for every delay and transition table of sky130_fd_sc_hd, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hd.md` from the fresh library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hd.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 1 of 2848 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_rise | 168 | 0 | 4.67 | 11.12 | 1.5, 0.0005 | 14.77 | 74.20 | 4.94 | 11.89 | 1.5, 0.0005 | 15.61 | 78.40 |
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_fall | 168 | 0 | 1.02 | -54.34 | 1.5, 0.0005 | 1.81 | 16.28 | 0.95 | -71.05 | 1.5, 0.0005 | 1.66 | 15.16 |
| sky130_fd_sc_hd__nand3_1 | A to Y | rise_transition | 168 | 0 | 3.32 | 4.44 | 0.988, 0.1465 | 4.19 | 68.70 | 3.43 | 4.69 | 0.988, 0.1465 | 4.39 | 72.65 |
| sky130_fd_sc_hd__nand3_1 | A to Y | fall_transition | 168 | 0 | 0.82 | 2.01 | 1.5, 0.001289 | 1.55 | 13.62 | 0.77 | 2.07 | 1.5, 0.001289 | 1.56 | 12.74 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_rise | 168 | 0 | 4.57 | 10.06 | 1.5, 0.0005 | 15.01 | 73.81 | 4.81 | 10.65 | 1.5, 0.0005 | 15.76 | 77.52 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_fall | 168 | 0 | 1.21 | 4.79 | 0.988, 0.0005 | 2.88 | 17.81 | 1.13 | 4.20 | 0.6507, 0.0005 | 2.60 | 16.71 |
| sky130_fd_sc_hd__nand3_1 | B to Y | rise_transition | 168 | 0 | 3.05 | 4.39 | 0.988, 0.1465 | 3.84 | 68.23 | 3.15 | 4.61 | 0.988, 0.1465 | 3.98 | 71.71 |
| sky130_fd_sc_hd__nand3_1 | B to Y | fall_transition | 168 | 0 | 0.70 | 1.36 | 1.5, 0.001289 | 1.07 | 13.65 | 0.67 | 1.41 | 1.5, 0.001017 | 1.09 | 12.78 |
| sky130_fd_sc_hd__nand3_1 | C to Y | cell_rise | 168 | 0 | 4.57 | 9.49 | 1.5, 0.0005 | 15.44 | 74.56 | 4.79 | 10.01 | 1.5, 0.0005 | 16.18 | 78.13 |
| sky130_fd_sc_hd__nand3_1 | C to Y | cell_fall | 168 | 0 | 1.38 | 15.03 | 1.5, 0.0005 | 3.55 | 18.65 | 1.30 | 11.64 | 1.5, 0.0005 | 3.22 | 17.51 |
| sky130_fd_sc_hd__nand3_1 | C to Y | rise_transition | 168 | 0 | 3.01 | 4.40 | 0.6507, 0.1465 | 3.40 | 68.79 | 3.14 | 4.62 | 0.6507, 0.1465 | 3.54 | 72.12 |
| sky130_fd_sc_hd__nand3_1 | C to Y | fall_transition | 168 | 0 | 0.61 | 0.90 | 0.4286, 0.1465 | 0.66 | 13.64 | 0.58 | 0.85 | 0.4286, 0.1465 | 0.67 | 12.75 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_rise | 208 | 0 | 5.04 | 10.31 | 0.988, 0.0005 | 12.50 | 67.00 | 5.33 | 11.14 | 1.217, 0.0005 | 13.29 | 71.01 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_fall | 208 | 1 | 1.60 | 68.62 | 0.988, 0.008761 | 1.13 | 10.31 | 1.48 | 10.65 | 0.988, 0.008761 | 0.94 | 9.58 |
| sky130_fd_sc_hd__inv_8 | A to Y | rise_transition | 208 | 0 | 3.04 | 4.38 | 0.1859, 1.035 | 2.57 | 59.73 | 3.23 | 4.65 | 0.2823, 1.035 | 2.65 | 63.39 |
| sky130_fd_sc_hd__inv_8 | A to Y | fall_transition | 208 | 0 | 0.67 | 1.79 | 1.5, 0.01655 | 0.46 | 4.46 | 0.65 | 1.85 | 1.5, 0.01655 | 0.46 | 4.15 |
