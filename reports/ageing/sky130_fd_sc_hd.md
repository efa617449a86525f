# Ageing delay change of sky130_fd_sc_hd

This report shows, for every delay and transition table of sky130_fd_sc_hd, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hd.md` from the fresh library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hd.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 1 of 2848 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_rise | 168 | 0 | 4.50 | 8.88 | 0.988, 0.0005 | 13.92 | 71.40 | 4.74 | 9.65 | 1.5, 0.0005 | 14.76 | 75.23 |
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_fall | 168 | 0 | 2.87 | 150.90 | 1.5, 0.0005 | 8.58 | 44.93 | 2.68 | 122.12 | 1.5, 0.0005 | 7.90 | 41.96 |
| sky130_fd_sc_hd__nand3_1 | A to Y | rise_transition | 168 | 0 | 3.70 | 4.51 | 1.5, 0.001017 | 4.23 | 66.14 | 3.86 | 4.54 | 1.5, 0.0008027 | 4.47 | 69.73 |
| sky130_fd_sc_hd__nand3_1 | A to Y | fall_transition | 168 | 0 | 1.96 | 2.69 | 1.5, 0.001289 | 3.04 | 37.37 | 1.87 | 2.71 | 1.5, 0.001289 | 3.00 | 35.01 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_rise | 168 | 0 | 4.39 | 8.42 | 1.5, 0.0005 | 14.42 | 71.07 | 4.60 | 9.02 | 1.5, 0.0005 | 15.10 | 74.40 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_fall | 168 | 0 | 3.32 | 62.61 | 1.5, 0.0005 | 9.84 | 48.93 | 3.13 | 55.94 | 1.5, 0.0005 | 9.25 | 46.00 |
| sky130_fd_sc_hd__nand3_1 | B to Y | rise_transition | 168 | 0 | 3.17 | 4.32 | 1.5, 0.0005 | 4.26 | 65.61 | 3.33 | 4.42 | 0.988, 0.1465 | 4.43 | 68.75 |
| sky130_fd_sc_hd__nand3_1 | B to Y | fall_transition | 168 | 0 | 1.44 | 2.48 | 0.6507, 0.1465 | 1.77 | 37.40 | 1.38 | 2.32 | 0.05313, 0.1465 | 1.78 | 35.00 |
| sky130_fd_sc_hd__nand3_1 | C to Y | cell_rise | 168 | 0 | 4.34 | 8.12 | 1.5, 0.0005 | 14.76 | 71.70 | 4.54 | 8.64 | 1.5, 0.0005 | 15.44 | 74.91 |
| sky130_fd_sc_hd__nand3_1 | C to Y | cell_fall | 168 | 0 | 3.73 | 88.99 | 1.5, 0.0005 | 10.21 | 51.23 | 3.52 | 81.92 | 1.5, 0.0005 | 9.61 | 48.21 |
| sky130_fd_sc_hd__nand3_1 | C to Y | rise_transition | 168 | 0 | 2.77 | 4.22 | 0.6507, 0.1465 | 3.33 | 65.98 | 2.94 | 4.42 | 0.6507, 0.1465 | 3.43 | 69.02 |
| sky130_fd_sc_hd__nand3_1 | C to Y | fall_transition | 168 | 0 | 1.64 | 2.48 | 0.4286, 0.1465 | 1.24 | 37.38 | 1.54 | 2.32 | 0.2823, 0.1465 | 1.23 | 35.01 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_rise | 208 | 0 | 4.88 | 8.55 | 0.2823, 0.0005 | 11.13 | 64.51 | 5.14 | 9.18 | 0.2823, 0.0005 | 12.00 | 68.13 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_fall | 208 | 1 | 5.86 | 982.32 | 1.217, 0.01204 | 5.53 | 28.15 | 5.45 | 865.76 | 1.217, 0.01204 | 5.06 | 26.24 |
| sky130_fd_sc_hd__inv_8 | A to Y | rise_transition | 208 | 0 | 3.48 | 5.40 | 1.5, 0.01204 | 3.08 | 57.56 | 3.52 | 5.44 | 1.5, 0.008761 | 3.11 | 60.84 |
| sky130_fd_sc_hd__inv_8 | A to Y | fall_transition | 208 | 0 | 1.09 | 2.34 | 1.5, 0.01655 | 0.73 | 12.18 | 1.09 | 2.37 | 1.5, 0.01655 | 0.69 | 11.35 |
