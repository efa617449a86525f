# Ageing delay change of sky130_fd_sc_hd

This report shows, for every delay and transition table of sky130_fd_sc_hd, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hd.md` from the fresh library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hd.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 2 of 14632 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

These arcs are left out of one library, so their tables are compared in none:

- sky130_fd_sc_hd__nand3_1 C to Y, not in `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib`
- sky130_fd_sc_hd__nand3_1 C to Y, not in `build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib`

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_rise | 168 | 0 | 4.67 | 11.12 | 1.5, 0.0005 | 14.77 | 74.20 | 4.94 | 11.89 | 1.5, 0.0005 | 15.61 | 78.40 |
| sky130_fd_sc_hd__nand3_1 | A to Y | cell_fall | 168 | 0 | 1.02 | -54.34 | 1.5, 0.0005 | 1.81 | 16.28 | 0.95 | -71.05 | 1.5, 0.0005 | 1.66 | 15.16 |
| sky130_fd_sc_hd__nand3_1 | A to Y | rise_transition | 168 | 0 | 3.32 | 4.44 | 0.988, 0.1465 | 4.19 | 68.70 | 3.43 | 4.69 | 0.988, 0.1465 | 4.39 | 72.65 |
| sky130_fd_sc_hd__nand3_1 | A to Y | fall_transition | 168 | 0 | 0.82 | 2.01 | 1.5, 0.001289 | 1.55 | 13.62 | 0.77 | 2.07 | 1.5, 0.001289 | 1.56 | 12.74 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_rise | 168 | 0 | 4.57 | 10.06 | 1.5, 0.0005 | 15.01 | 73.81 | 4.81 | 10.65 | 1.5, 0.0005 | 15.76 | 77.52 |
| sky130_fd_sc_hd__nand3_1 | B to Y | cell_fall | 168 | 0 | 1.22 | 5.31 | 0.988, 0.0005 | 2.99 | 17.83 | 1.14 | 4.42 | 0.6507, 0.0005 | 2.70 | 16.73 |
| sky130_fd_sc_hd__nand3_1 | B to Y | rise_transition | 168 | 0 | 3.05 | 4.39 | 0.988, 0.1465 | 3.84 | 68.23 | 3.15 | 4.61 | 0.988, 0.1465 | 3.98 | 71.71 |
| sky130_fd_sc_hd__nand3_1 | B to Y | fall_transition | 168 | 0 | 0.67 | 1.16 | 1.5, 0.002069 | 0.95 | 13.64 | 0.66 | 1.21 | 1.5, 0.001289 | 0.95 | 12.78 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_rise | 208 | 0 | 5.04 | 10.31 | 0.988, 0.0005 | 12.50 | 67.00 | 5.33 | 11.14 | 1.217, 0.0005 | 13.29 | 71.01 |
| sky130_fd_sc_hd__inv_8 | A to Y | cell_fall | 208 | 1 | 1.60 | 68.62 | 0.988, 0.008761 | 1.13 | 10.31 | 1.48 | 10.65 | 0.988, 0.008761 | 0.94 | 9.58 |
| sky130_fd_sc_hd__inv_8 | A to Y | rise_transition | 208 | 0 | 3.04 | 4.38 | 0.1859, 1.035 | 2.57 | 59.73 | 3.23 | 4.65 | 0.2823, 1.035 | 2.65 | 63.39 |
| sky130_fd_sc_hd__inv_8 | A to Y | fall_transition | 208 | 0 | 0.67 | 1.79 | 1.5, 0.01655 | 0.46 | 4.46 | 0.65 | 1.85 | 1.5, 0.01655 | 0.46 | 4.15 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (negative_unate) | cell_rise | 169 | 0 | 5.55 | 10.05 | 1.5, 0.0005 | 21.68 | 91.52 | 5.83 | 10.59 | 1.5, 0.0005 | 22.73 | 96.03 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (negative_unate) | cell_fall | 169 | 0 | 1.35 | 6.90 | 1.5, 0.0005 | 2.40 | 11.63 | 1.27 | 5.50 | 1.5, 0.0005 | 2.23 | 11.05 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (negative_unate) | rise_transition | 169 | 0 | 3.66 | 5.09 | 0.6507, 0.06959 | 3.69 | 75.59 | 3.84 | 5.35 | 0.6507, 0.06959 | 3.89 | 79.43 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (negative_unate) | fall_transition | 169 | 0 | -0.17 | -1.67 | 0.1859, 0.0005 | -0.11 | 4.63 | -0.19 | -1.74 | 0.1859, 0.0005 | -0.12 | 4.61 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (positive_unate) | cell_rise | 169 | 0 | 3.54 | 6.27 | 1.5, 0.0005 | 6.13 | 26.15 | 3.33 | 5.42 | 1.5, 0.0005 | 5.67 | 24.41 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (positive_unate) | cell_fall | 169 | 0 | 4.10 | 8.63 | 1.5, 0.0005 | 8.81 | 40.38 | 4.30 | 9.12 | 1.5, 0.0005 | 9.25 | 42.41 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (positive_unate) | rise_transition | 169 | 0 | 3.01 | 3.60 | 0.01, 0.06959 | 1.61 | 26.63 | 2.85 | 3.41 | 0.01, 0.06959 | 1.52 | 25.24 |
| sky130_fd_sc_hd__xnor2_1 | A to Y (positive_unate) | fall_transition | 169 | 0 | 0.96 | 1.97 | 1.5, 0.0005 | 0.45 | 4.86 | 0.96 | 2.05 | 1.5, 0.0005 | 0.47 | 4.85 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (negative_unate) | cell_rise | 169 | 0 | 5.42 | 8.37 | 1.5, 0.0005 | 19.50 | 83.17 | 5.69 | 8.86 | 1.5, 0.0005 | 20.48 | 87.31 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (negative_unate) | cell_fall | 169 | 0 | 1.79 | 76.07 | 1.5, 0.0007544 | 2.68 | 11.68 | 1.70 | 58.01 | 1.5, 0.0007544 | 2.49 | 11.07 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (negative_unate) | rise_transition | 169 | 0 | 3.60 | 5.09 | 0.8018, 0.06959 | 5.52 | 75.64 | 3.77 | 5.35 | 0.8018, 0.06959 | 5.80 | 79.45 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (negative_unate) | fall_transition | 169 | 0 | 0.31 | 0.98 | 0.02305, 0.00391 | 0.28 | 4.86 | 0.32 | 0.99 | 0.02305, 0.00391 | 0.28 | 4.85 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (positive_unate) | cell_rise | 169 | 0 | 3.13 | 3.74 | 0.01, 0.06959 | 4.15 | 23.77 | 2.78 | 3.54 | 0.01, 0.06959 | 3.59 | 22.22 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (positive_unate) | cell_fall | 169 | 0 | 4.34 | 9.07 | 1.5, 0.0005 | 8.72 | 38.57 | 4.57 | 9.59 | 1.5, 0.0005 | 9.16 | 40.57 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (positive_unate) | rise_transition | 169 | 0 | 3.01 | 3.60 | 0.6507, 0.03057 | 1.65 | 26.67 | 2.85 | 3.41 | 0.988, 0.06959 | 1.57 | 25.28 |
| sky130_fd_sc_hd__xnor2_1 | B to Y (positive_unate) | fall_transition | 169 | 0 | 0.83 | 2.61 | 1.5, 0.0005 | 0.57 | 4.92 | 0.82 | 2.69 | 1.5, 0.0005 | 0.58 | 4.93 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y | cell_rise | 168 | 0 | 5.40 | 8.45 | 1.5, 0.0005 | 19.21 | 82.23 | 5.70 | 9.01 | 1.5, 0.0005 | 20.32 | 86.78 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y | cell_fall | 168 | 0 | 0.88 | 2.68 | 1.5, 0.003888 | 1.43 | 10.42 | 0.82 | 2.20 | 1.5, 0.00586 | 1.10 | 9.71 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y | rise_transition | 168 | 0 | 3.87 | 5.08 | 0.6507, 0.06867 | 6.47 | 74.60 | 4.11 | 5.36 | 0.2823, 0.06867 | 6.72 | 78.72 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y | fall_transition | 168 | 0 | 0.11 | -1.17 | 0.1225, 0.0005 | 0.16 | 4.08 | 0.10 | -1.21 | 0.1225, 0.0005 | 0.14 | 3.90 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y | cell_rise | 168 | 0 | 5.36 | 8.34 | 1.5, 0.0005 | 19.02 | 81.55 | 5.51 | 8.81 | 1.5, 0.0005 | 19.84 | 83.98 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y | cell_fall | 168 | 0 | 0.89 | 2.77 | 1.5, 0.003888 | 1.46 | 10.53 | 0.82 | 2.32 | 1.5, 0.00586 | 1.19 | 9.86 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y | rise_transition | 168 | 0 | 3.86 | 5.04 | 0.4286, 0.06867 | 6.45 | 74.05 | 3.90 | 5.14 | 0.1225, 0.06867 | 6.58 | 75.43 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y | fall_transition | 168 | 0 | 0.11 | -1.17 | 0.1225, 0.0005 | 0.16 | 4.11 | 0.07 | -1.25 | 0.1225, 0.0005 | 0.12 | 3.84 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (negative_unate) | cell_rise | 168 | 0 | 5.54 | 10.07 | 1.5, 0.0005 | 21.65 | 90.80 | 5.82 | 10.59 | 1.5, 0.0005 | 22.69 | 95.46 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (negative_unate) | cell_fall | 168 | 0 | 1.12 | 5.85 | 1.5, 0.0005 | 2.27 | 11.31 | 1.04 | 4.52 | 1.5, 0.0005 | 2.08 | 10.62 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (negative_unate) | rise_transition | 168 | 0 | 3.99 | 5.09 | 0.01, 0.06867 | 4.75 | 74.69 | 4.22 | 5.37 | 0.02305, 0.06867 | 5.03 | 78.82 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (negative_unate) | fall_transition | 168 | 0 | -0.03 | -1.40 | 0.1859, 0.0005 | -0.02 | 4.11 | -0.05 | -1.46 | 0.1859, 0.0005 | -0.05 | 3.84 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (positive_unate) | cell_rise | 168 | 0 | 5.18 | 5.86 | 1.5, 0.0005 | 8.93 | 66.02 | 5.01 | 5.73 | 0.01, 0.06867 | 8.76 | 66.85 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (positive_unate) | cell_fall | 168 | 0 | 3.58 | 8.33 | 1.5, 0.0005 | 8.12 | 36.34 | 3.74 | 8.82 | 1.5, 0.0005 | 8.53 | 38.11 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (positive_unate) | rise_transition | 168 | 0 | 4.61 | 5.05 | 0.01, 0.06867 | 6.59 | 74.16 | 4.69 | 5.14 | 0.01, 0.06867 | 6.70 | 75.55 |
| sky130_fd_sc_hd__mux2i_1 | S to Y (positive_unate) | fall_transition | 168 | 0 | 0.35 | -1.10 | 0.1225, 0.0005 | 0.20 | 4.12 | 0.32 | -1.19 | 0.1225, 0.0005 | 0.18 | 3.94 |
| sky130_fd_sc_hd__nand2_1 | A to Y | cell_rise | 168 | 0 | 4.66 | 10.70 | 1.5, 0.0005 | 15.25 | 80.52 | 4.89 | 11.36 | 1.5, 0.0005 | 16.01 | 84.47 |
| sky130_fd_sc_hd__nand2_1 | A to Y | cell_fall | 168 | 1 | 0.96 | -22.45 | 1.217, 0.0005 | 1.65 | 13.45 | 0.90 | -31.64 | 1.217, 0.0005 | 1.46 | 12.67 |
| sky130_fd_sc_hd__nand2_1 | A to Y | rise_transition | 168 | 0 | 3.63 | 4.39 | 0.988, 0.1666 | 4.50 | 77.20 | 3.74 | 4.61 | 0.988, 0.1666 | 4.69 | 81.02 |
| sky130_fd_sc_hd__nand2_1 | A to Y | fall_transition | 168 | 0 | 0.78 | 1.89 | 1.5, 0.002136 | 1.16 | 10.49 | 0.73 | 1.95 | 1.5, 0.002136 | 1.15 | 9.90 |
| sky130_fd_sc_hd__nand2_1 | B to Y | cell_rise | 168 | 0 | 4.67 | 10.05 | 1.5, 0.0005 | 16.31 | 81.97 | 4.91 | 10.64 | 1.5, 0.0005 | 17.12 | 86.02 |
| sky130_fd_sc_hd__nand2_1 | B to Y | cell_fall | 168 | 0 | 1.31 | 26.54 | 1.5, 0.0008113 | 2.59 | 15.02 | 1.23 | 14.31 | 1.217, 0.0005 | 2.41 | 14.12 |
| sky130_fd_sc_hd__nand2_1 | B to Y | rise_transition | 168 | 0 | 3.38 | 4.45 | 0.988, 0.1666 | 4.19 | 78.51 | 3.49 | 4.67 | 0.4286, 0.1666 | 4.31 | 82.43 |
| sky130_fd_sc_hd__nand2_1 | B to Y | fall_transition | 168 | 0 | 0.60 | 1.12 | 1.5, 0.001317 | 0.69 | 10.49 | 0.59 | 1.17 | 1.5, 0.001317 | 0.69 | 9.89 |
| sky130_fd_sc_hd__buf_4 | A to X | cell_rise | 80 | 0 | 3.36 | 5.13 | 1.5, 0.0005 | 6.34 | 58.54 | 3.10 | 4.53 | 1.5, 0.0005 | 5.82 | 54.20 |
| sky130_fd_sc_hd__buf_4 | A to X | cell_fall | 80 | 0 | 3.61 | 7.26 | 1.5, 0.0005 | 8.48 | 43.57 | 3.90 | 7.78 | 1.5, 0.0005 | 9.07 | 46.53 |
| sky130_fd_sc_hd__buf_4 | A to X | rise_transition | 80 | 0 | 2.72 | 4.43 | 0.1859, 0.5612 | 0.85 | 65.58 | 2.52 | 4.13 | 0.1859, 0.5612 | 0.85 | 61.14 |
| sky130_fd_sc_hd__buf_4 | A to X | fall_transition | 80 | 0 | 0.92 | 3.15 | 0.02305, 0.0005 | 0.52 | 4.94 | 0.98 | 3.42 | 0.02305, 0.0005 | 0.57 | 5.24 |
| sky130_fd_sc_hd__o22ai_1 | A1 to Y | cell_rise | 180 | 0 | 5.48 | 9.38 | 1.5, 0.0005 | 22.08 | 95.39 | 5.78 | 9.95 | 1.5, 0.0005 | 23.31 | 100.77 |
| sky130_fd_sc_hd__o22ai_1 | A1 to Y | cell_fall | 180 | 0 | 0.92 | 4.09 | 1.5, 0.0005 | 1.96 | 11.33 | 0.83 | 3.28 | 1.5, 0.0009326 | 1.69 | 10.50 |
| sky130_fd_sc_hd__o22ai_1 | A1 to Y | rise_transition | 180 | 0 | 4.05 | 5.05 | 0.4286, 0.07325 | 4.86 | 79.69 | 4.33 | 5.34 | 0.4286, 0.07325 | 5.18 | 84.32 |
| sky130_fd_sc_hd__o22ai_1 | A1 to Y | fall_transition | 180 | 0 | -0.65 | -2.07 | 0.2823, 0.0005 | -0.38 | 4.22 | -0.71 | -2.16 | 0.2823, 0.0005 | -0.42 | 3.86 |
| sky130_fd_sc_hd__o22ai_1 | A2 to Y | cell_rise | 180 | 0 | 5.33 | 7.85 | 1.5, 0.0005 | 19.03 | 86.73 | 5.64 | 8.37 | 1.5, 0.0005 | 20.15 | 91.67 |
| sky130_fd_sc_hd__o22ai_1 | A2 to Y | cell_fall | 180 | 0 | 1.11 | 6.44 | 1.5, 0.0005 | 2.29 | 11.52 | 1.02 | 5.10 | 1.5, 0.0005 | 2.04 | 10.69 |
| sky130_fd_sc_hd__o22ai_1 | A2 to Y | rise_transition | 180 | 0 | 4.02 | 5.05 | 0.6507, 0.07325 | 5.86 | 79.70 | 4.30 | 5.35 | 0.988, 0.07325 | 6.11 | 84.41 |
| sky130_fd_sc_hd__o22ai_1 | A2 to Y | fall_transition | 180 | 0 | -0.20 | -1.41 | 0.1859, 0.0005 | -0.12 | 4.44 | -0.22 | -1.46 | 0.1859, 0.0005 | -0.14 | 4.11 |
| sky130_fd_sc_hd__o22ai_1 | B1 to Y | cell_rise | 180 | 0 | 5.47 | 10.43 | 1.217, 0.0005 | 20.21 | 92.43 | 5.80 | 11.16 | 1.217, 0.0005 | 21.45 | 97.98 |
| sky130_fd_sc_hd__o22ai_1 | B1 to Y | cell_fall | 180 | 0 | 0.82 | 2.27 | 1.5, 0.006052 | 1.43 | 10.50 | 0.68 | 1.87 | 1.5, 0.00917 | 0.97 | 9.67 |
| sky130_fd_sc_hd__o22ai_1 | B1 to Y | rise_transition | 180 | 0 | 2.25 | 4.97 | 0.988, 0.07325 | 3.58 | 78.30 | 2.39 | 5.27 | 0.988, 0.07325 | 3.74 | 82.99 |
| sky130_fd_sc_hd__o22ai_1 | B1 to Y | fall_transition | 180 | 0 | -0.40 | -2.03 | 0.1225, 0.0005 | -0.34 | 4.19 | -0.46 | -2.16 | 0.1225, 0.0005 | -0.38 | 3.83 |
| sky130_fd_sc_hd__o22ai_1 | B2 to Y | cell_rise | 180 | 0 | 5.32 | 8.40 | 1.5, 0.0005 | 16.37 | 84.38 | 5.63 | 9.00 | 1.5, 0.0005 | 17.35 | 89.22 |
| sky130_fd_sc_hd__o22ai_1 | B2 to Y | cell_fall | 180 | 0 | 0.89 | 2.74 | 1.5, 0.003994 | 1.39 | 10.57 | 0.80 | 2.24 | 1.5, 0.006052 | 1.05 | 9.80 |
| sky130_fd_sc_hd__o22ai_1 | B2 to Y | rise_transition | 180 | 0 | 2.54 | 4.97 | 0.6507, 0.07325 | 5.88 | 78.27 | 2.66 | 5.27 | 0.4286, 0.07325 | 6.08 | 82.88 |
| sky130_fd_sc_hd__o22ai_1 | B2 to Y | fall_transition | 180 | 0 | 0.08 | -1.17 | 0.1225, 0.0005 | 0.09 | 4.43 | 0.06 | -1.25 | 0.1225, 0.0005 | 0.06 | 4.10 |
| sky130_fd_sc_hd__a21oi_2 | A1 to Y | cell_rise | 210 | 0 | 5.59 | 11.96 | 1.217, 0.0005 | 22.61 | 85.87 | 5.88 | 12.70 | 1.217, 0.0005 | 23.83 | 90.43 |
| sky130_fd_sc_hd__a21oi_2 | A1 to Y | cell_fall | 210 | 0 | 0.96 | -3.02 | 1.5, 0.0005 | 1.34 | 10.32 | 0.80 | -6.40 | 1.5, 0.0005 | 1.05 | 9.52 |
| sky130_fd_sc_hd__a21oi_2 | A1 to Y | rise_transition | 210 | 0 | 2.98 | 5.07 | 0.6507, 0.1282 | 2.96 | 68.61 | 3.14 | 5.33 | 0.2823, 0.1282 | 3.07 | 72.14 |
| sky130_fd_sc_hd__a21oi_2 | A1 to Y | fall_transition | 210 | 0 | 0.06 | -1.76 | 0.1225, 0.0005 | 0.06 | 3.75 | 0.02 | -1.83 | 0.0994, 0.0005 | 0.03 | 3.46 |
| sky130_fd_sc_hd__a21oi_2 | A2 to Y | cell_rise | 210 | 0 | 5.51 | 10.59 | 1.5, 0.0005 | 22.89 | 86.36 | 5.78 | 11.16 | 1.5, 0.0005 | 24.01 | 90.60 |
| sky130_fd_sc_hd__a21oi_2 | A2 to Y | cell_fall | 210 | 0 | 1.30 | 6.19 | 1.5, 0.0005 | 2.41 | 11.18 | 1.20 | 4.43 | 1.351, 0.0005 | 2.18 | 10.47 |
| sky130_fd_sc_hd__a21oi_2 | A2 to Y | rise_transition | 210 | 0 | 3.55 | 5.05 | 0.8018, 0.1282 | 3.48 | 69.09 | 3.76 | 5.30 | 0.8018, 0.1282 | 3.69 | 72.52 |
| sky130_fd_sc_hd__a21oi_2 | A2 to Y | fall_transition | 210 | 0 | -0.18 | -1.79 | 0.1859, 0.0005 | -0.14 | 3.76 | -0.23 | -1.84 | 0.1859, 0.0005 | -0.16 | 3.47 |
| sky130_fd_sc_hd__a21oi_2 | B1 to Y | cell_rise | 210 | 0 | 5.40 | 8.30 | 1.5, 0.0005 | 19.74 | 77.37 | 5.66 | 8.79 | 1.5, 0.0005 | 20.75 | 81.13 |
| sky130_fd_sc_hd__a21oi_2 | B1 to Y | cell_fall | 210 | 0 | 1.72 | 64.78 | 1.217, 0.002521 | 1.30 | 9.90 | 1.58 | 42.54 | 1.217, 0.002521 | 1.13 | 9.32 |
| sky130_fd_sc_hd__a21oi_2 | B1 to Y | rise_transition | 210 | 0 | 3.62 | 5.05 | 0.6507, 0.1282 | 5.73 | 69.09 | 3.76 | 5.30 | 0.2823, 0.1282 | 5.98 | 72.50 |
| sky130_fd_sc_hd__a21oi_2 | B1 to Y | fall_transition | 210 | 0 | 0.44 | 1.68 | 1.5, 0.0005 | 0.42 | 2.93 | 0.44 | 1.75 | 1.5, 0.0005 | 0.43 | 3.05 |
