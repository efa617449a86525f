# Ageing delay change of sky130_fd_sc_hdll

This report shows, for every delay and transition table of sky130_fd_sc_hdll, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hdll.md` from the fresh library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hdll.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 0 of 19200 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

| Cell | Arc | Table | Points | Near zero | random median (%) | random largest (%) | random point (ns, pF) | random median (ps) | random largest (ps) | sleep median (%) | sleep largest (%) | sleep point (ns, pF) | sleep median (ps) | sleep largest (ps) |
|---|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hdll__nand3_1 | A to Y when (B&C) | cell_rise | 132 | 0 | 4.93 | 12.13 | 1.5, 0.0005 | 9.63 | 51.75 | 5.21 | 12.93 | 1.5, 0.0005 | 10.17 | 54.69 |
| sky130_fd_sc_hdll__nand3_1 | A to Y when (B&C) | cell_fall | 132 | 0 | 1.03 | -2.03 | 1.5, 0.0005 | 1.54 | 12.30 | 0.95 | -3.21 | 1.5, 0.0005 | 1.39 | 11.44 |
| sky130_fd_sc_hdll__nand3_1 | A to Y when (B&C) | rise_transition | 132 | 0 | 3.22 | 4.64 | 0.988, 0.09957 | 3.25 | 60.43 | 3.34 | 4.90 | 0.1859, 0.09957 | 3.44 | 63.91 |
| sky130_fd_sc_hdll__nand3_1 | A to Y when (B&C) | fall_transition | 132 | 0 | 0.82 | 2.10 | 1.5, 0.0005 | 1.39 | 13.94 | 0.76 | 2.18 | 1.5, 0.0005 | 1.35 | 13.05 |
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | cell_rise | 132 | 0 | 4.79 | 10.57 | 1.5, 0.0005 | 9.69 | 51.64 | 5.03 | 11.16 | 1.5, 0.0005 | 10.18 | 54.23 |
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | cell_fall | 132 | 0 | 1.11 | 3.36 | 0.988, 0.0005 | 2.27 | 13.47 | 1.04 | 2.96 | 0.6507, 0.0005 | 2.09 | 12.64 |
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | rise_transition | 132 | 0 | 3.24 | 4.58 | 0.988, 0.09957 | 3.06 | 60.16 | 3.43 | 4.82 | 0.6507, 0.09957 | 3.17 | 63.23 |
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | fall_transition | 132 | 0 | 0.69 | 0.96 | 1.5, 0.001208 | 0.78 | 13.90 | 0.66 | 1.00 | 1.5, 0.001208 | 0.74 | 13.00 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | cell_rise | 132 | 0 | 4.82 | 9.75 | 1.5, 0.0005 | 9.76 | 52.27 | 5.05 | 10.25 | 1.5, 0.0005 | 10.23 | 54.76 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | cell_fall | 132 | 0 | 1.22 | 5.22 | 1.5, 0.0005 | 2.39 | 14.15 | 1.15 | 4.62 | 1.5, 0.0005 | 2.24 | 13.29 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | rise_transition | 132 | 0 | 3.61 | 4.60 | 0.6507, 0.09957 | 2.93 | 60.73 | 3.83 | 4.83 | 0.988, 0.09957 | 3.09 | 63.79 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | fall_transition | 132 | 0 | 0.72 | 0.95 | 0.1859, 0.09957 | 0.69 | 13.89 | 0.67 | 0.89 | 0.2823, 0.09957 | 0.67 | 13.00 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_rise | 156 | 0 | 5.11 | 12.39 | 1.5, 0.0005 | 9.81 | 47.03 | 5.41 | 13.39 | 1.5, 0.0005 | 10.38 | 49.86 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_fall | 156 | 0 | 1.26 | -61.88 | 1.5, 0.003071 | 0.84 | 7.67 | 1.07 | -107.36 | 1.5, 0.003071 | 0.71 | 7.12 |
| sky130_fd_sc_hdll__inv_8 | A to Y | rise_transition | 156 | 0 | 3.27 | 4.58 | 0.1859, 0.7114 | 2.79 | 53.08 | 3.43 | 4.86 | 0.4286, 0.7114 | 2.91 | 56.33 |
| sky130_fd_sc_hdll__inv_8 | A to Y | fall_transition | 156 | 0 | 0.70 | 1.88 | 1.5, 0.00761 | 0.54 | 4.54 | 0.69 | 1.95 | 1.5, 0.0103 | 0.53 | 4.22 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | cell_rise | 121 | 0 | 5.52 | 10.81 | 1.5, 0.0005 | 12.09 | 63.27 | 5.80 | 11.35 | 1.5, 0.0005 | 12.67 | 66.38 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | cell_fall | 121 | 0 | 1.02 | 3.30 | 1.5, 0.0005 | 1.36 | 8.61 | 0.99 | 2.85 | 1.5, 0.0007288 | 1.29 | 8.17 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | rise_transition | 121 | 0 | 3.85 | 5.08 | 0.4286, 0.04602 | 4.77 | 65.08 | 4.05 | 5.34 | 0.4286, 0.04602 | 5.02 | 68.37 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | fall_transition | 121 | 0 | -0.28 | -1.76 | 0.2823, 0.0005 | -0.19 | 4.46 | -0.33 | -1.84 | 0.2823, 0.0005 | -0.21 | 4.43 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | cell_rise | 121 | 0 | 2.97 | 4.18 | 1.5, 0.0005 | 4.17 | 19.69 | 2.80 | 3.78 | 0.01, 0.04602 | 3.95 | 18.36 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | cell_fall | 121 | 0 | 3.37 | 8.44 | 1.5, 0.0005 | 5.32 | 32.57 | 3.55 | 8.89 | 1.5, 0.0005 | 5.46 | 34.16 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | rise_transition | 121 | 0 | 3.01 | 3.77 | 0.01, 0.04602 | 1.81 | 22.91 | 2.85 | 3.57 | 0.01, 0.04602 | 1.71 | 21.72 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | fall_transition | 121 | 0 | 1.01 | 1.38 | 0.01, 0.0005 | 0.46 | 4.85 | 1.01 | 1.44 | 0.01, 0.0005 | 0.47 | 4.84 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | cell_rise | 121 | 0 | 5.52 | 8.91 | 1.5, 0.0005 | 11.02 | 57.06 | 5.80 | 9.40 | 1.5, 0.0005 | 11.55 | 59.89 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | cell_fall | 121 | 0 | 1.34 | 5.87 | 1.5, 0.0005 | 1.58 | 8.71 | 1.28 | 4.88 | 1.5, 0.0005 | 1.49 | 8.25 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | rise_transition | 121 | 0 | 3.80 | 5.09 | 0.6507, 0.04602 | 5.06 | 65.12 | 4.00 | 5.34 | 0.4286, 0.04602 | 5.34 | 68.38 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | fall_transition | 121 | 0 | 0.48 | 1.04 | 0.05313, 0.003291 | 0.32 | 4.84 | 0.49 | 1.03 | 0.05313, 0.003291 | 0.32 | 4.83 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | cell_rise | 121 | 0 | 2.70 | 3.97 | 0.01, 0.04602 | 3.65 | 17.40 | 2.45 | 3.76 | 0.01, 0.04602 | 3.38 | 16.22 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | cell_fall | 121 | 0 | 3.09 | 8.99 | 1.5, 0.0005 | 5.02 | 31.58 | 3.27 | 9.49 | 1.5, 0.0005 | 5.25 | 33.17 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | rise_transition | 121 | 0 | 3.11 | 3.75 | 0.2823, 0.04602 | 1.83 | 22.88 | 2.94 | 3.56 | 0.2823, 0.04602 | 1.73 | 21.71 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | fall_transition | 121 | 0 | 0.64 | 1.49 | 1.5, 0.0005 | 0.36 | 4.88 | 0.62 | 1.56 | 1.5, 0.0005 | 0.35 | 4.87 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | cell_rise | 143 | 0 | 5.29 | 9.31 | 1.5, 0.0005 | 12.86 | 55.10 | 5.58 | 9.95 | 1.5, 0.0005 | 13.56 | 58.15 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | cell_fall | 143 | 0 | 0.78 | 1.90 | 1.5, 0.004761 | 1.16 | 7.61 | 0.72 | 1.63 | 1.5, 0.006931 | 0.96 | 7.07 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | rise_transition | 143 | 0 | 2.81 | 4.96 | 0.6507, 0.04533 | 6.24 | 63.72 | 2.96 | 5.23 | 0.6507, 0.04533 | 6.60 | 67.24 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | fall_transition | 143 | 0 | 0.01 | -1.25 | 0.1859, 0.0005 | 0.01 | 3.93 | -0.03 | -1.31 | 0.1859, 0.0005 | -0.03 | 3.75 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | cell_rise | 143 | 0 | 5.49 | 8.93 | 1.5, 0.0005 | 14.41 | 56.39 | 5.79 | 9.49 | 1.5, 0.0005 | 15.25 | 59.51 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | cell_fall | 143 | 0 | 0.94 | 2.35 | 1.5, 0.004761 | 1.30 | 7.86 | 0.87 | 2.00 | 1.5, 0.004761 | 1.11 | 7.33 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | rise_transition | 143 | 0 | 4.09 | 5.08 | 0.4286, 0.04533 | 6.95 | 64.22 | 4.33 | 5.36 | 0.4286, 0.04533 | 7.24 | 67.79 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | fall_transition | 143 | 0 | 0.60 | 1.64 | 1.5, 0.0005 | 0.75 | 4.33 | 0.61 | 1.70 | 1.5, 0.0005 | 0.72 | 4.18 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | cell_rise | 143 | 0 | 5.25 | 9.19 | 1.5, 0.0005 | 12.74 | 54.62 | 5.38 | 9.71 | 1.5, 0.0005 | 13.18 | 56.32 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | cell_fall | 143 | 0 | 0.79 | 1.94 | 1.5, 0.004761 | 1.17 | 7.70 | 0.72 | 1.69 | 1.5, 0.006931 | 0.98 | 7.18 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | rise_transition | 143 | 0 | 2.77 | 4.92 | 0.05313, 0.04533 | 6.18 | 63.22 | 2.72 | 5.01 | 0.6507, 0.04533 | 6.13 | 64.32 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | fall_transition | 143 | 0 | 0.01 | -1.26 | 0.1859, 0.0005 | 0.01 | 3.96 | -0.05 | -1.34 | 0.1859, 0.0005 | -0.04 | 3.68 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | cell_rise | 143 | 0 | 5.45 | 8.83 | 1.5, 0.0005 | 14.28 | 55.91 | 5.58 | 9.29 | 1.5, 0.0005 | 14.93 | 57.66 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | cell_fall | 143 | 0 | 0.95 | 2.42 | 1.5, 0.00327 | 1.32 | 7.95 | 0.87 | 2.11 | 1.5, 0.004761 | 1.14 | 7.46 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | rise_transition | 143 | 0 | 4.07 | 5.04 | 0.4286, 0.04533 | 6.91 | 63.77 | 4.13 | 5.14 | 0.4286, 0.04533 | 7.01 | 64.95 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | fall_transition | 143 | 0 | 0.61 | 1.63 | 1.5, 0.0005 | 0.75 | 4.37 | 0.60 | 1.68 | 1.5, 0.0005 | 0.71 | 4.12 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | cell_rise | 143 | 0 | 5.59 | 10.82 | 1.5, 0.0005 | 15.93 | 62.73 | 5.89 | 11.35 | 1.5, 0.0005 | 16.82 | 65.93 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | cell_fall | 143 | 0 | 0.94 | 3.05 | 1.5, 0.0005 | 1.40 | 8.37 | 0.86 | 2.60 | 1.5, 0.00106 | 1.29 | 7.85 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | rise_transition | 143 | 0 | 4.15 | 5.09 | 0.01, 0.04533 | 6.41 | 64.33 | 4.40 | 5.37 | 0.01, 0.04533 | 6.79 | 67.89 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | fall_transition | 143 | 0 | -0.13 | -1.51 | 0.2823, 0.0005 | -0.13 | 3.95 | -0.17 | -1.57 | 0.2823, 0.0005 | -0.18 | 3.67 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | cell_rise | 143 | 0 | 4.64 | 5.76 | 0.01, 0.04533 | 9.22 | 46.10 | 4.65 | 5.88 | 0.01, 0.04533 | 8.89 | 46.61 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | cell_fall | 143 | 0 | 2.67 | 8.34 | 1.5, 0.0005 | 4.73 | 30.10 | 2.77 | 8.80 | 1.5, 0.0005 | 4.82 | 31.51 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | rise_transition | 143 | 0 | 4.59 | 5.06 | 0.01, 0.04533 | 8.39 | 63.91 | 4.67 | 5.15 | 0.01, 0.04533 | 8.53 | 65.09 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | fall_transition | 143 | 0 | 0.24 | -1.19 | 0.1859, 0.0005 | 0.17 | 3.91 | 0.19 | -1.28 | 0.1859, 0.0005 | 0.13 | 3.75 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | cell_rise | 132 | 0 | 4.86 | 11.99 | 1.5, 0.0005 | 9.55 | 56.61 | 5.10 | 12.69 | 1.5, 0.0005 | 10.01 | 59.40 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | cell_fall | 132 | 0 | 0.98 | -3.05 | 1.5, 0.0005 | 1.36 | 10.22 | 0.93 | -4.80 | 1.5, 0.0005 | 1.19 | 9.63 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | rise_transition | 132 | 0 | 3.40 | 4.59 | 0.4286, 0.1147 | 3.26 | 68.70 | 3.53 | 4.82 | 0.4286, 0.1147 | 3.43 | 72.14 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | fall_transition | 132 | 0 | 0.80 | 1.99 | 1.5, 0.0007865 | 0.94 | 10.79 | 0.77 | 2.04 | 1.5, 0.0007865 | 0.94 | 10.17 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | cell_rise | 132 | 0 | 4.87 | 10.76 | 1.5, 0.0005 | 9.80 | 57.78 | 5.12 | 11.35 | 1.5, 0.0005 | 10.28 | 60.64 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | cell_fall | 132 | 0 | 1.15 | 4.53 | 0.988, 0.0005 | 1.99 | 11.37 | 1.08 | 3.92 | 0.988, 0.0005 | 1.80 | 10.67 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | rise_transition | 132 | 0 | 3.37 | 4.65 | 0.6507, 0.1147 | 3.32 | 70.00 | 3.52 | 4.89 | 0.6507, 0.1147 | 3.43 | 73.50 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | fall_transition | 132 | 0 | 0.69 | 0.92 | 0.4286, 0.1147 | 0.53 | 10.79 | 0.67 | 0.95 | 1.5, 0.001237 | 0.57 | 10.18 |
| sky130_fd_sc_hdll__buf_4 | A to X | cell_rise | 81 | 0 | 2.88 | 4.99 | 0.01, 0.3811 | 5.28 | 42.27 | 2.66 | 4.65 | 0.01, 0.3811 | 4.86 | 39.18 |
| sky130_fd_sc_hdll__buf_4 | A to X | cell_fall | 81 | 0 | 3.78 | 6.64 | 1.5, 0.0005 | 7.66 | 34.13 | 4.09 | 7.09 | 1.5, 0.0005 | 8.25 | 36.43 |
| sky130_fd_sc_hdll__buf_4 | A to X | rise_transition | 81 | 0 | 2.70 | 4.63 | 0.1225, 0.3811 | 0.86 | 57.66 | 2.50 | 4.32 | 0.1225, 0.3811 | 0.80 | 53.75 |
| sky130_fd_sc_hdll__buf_4 | A to X | fall_transition | 81 | 0 | 1.03 | 3.19 | 0.01, 0.0005 | 0.63 | 5.10 | 1.09 | 3.48 | 0.01, 0.0005 | 0.72 | 5.39 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | cell_rise | 143 | 0 | 5.55 | 10.30 | 1.5, 0.0005 | 16.53 | 64.06 | 5.87 | 10.90 | 1.5, 0.0005 | 17.49 | 67.67 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | cell_fall | 143 | 0 | 0.94 | 3.37 | 1.5, 0.0005 | 1.45 | 8.47 | 0.85 | 2.86 | 1.5, 0.0005 | 1.31 | 7.86 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | rise_transition | 143 | 0 | 4.15 | 5.05 | 0.6507, 0.0467 | 6.72 | 66.15 | 4.41 | 5.34 | 0.6507, 0.0467 | 7.13 | 69.92 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | fall_transition | 143 | 0 | -0.17 | -1.54 | 0.2823, 0.0005 | -0.14 | 4.07 | -0.20 | -1.59 | 0.2823, 0.0005 | -0.18 | 3.75 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | cell_rise | 143 | 0 | 5.48 | 10.04 | 1.5, 0.0005 | 16.34 | 63.86 | 5.78 | 10.62 | 1.5, 0.0005 | 17.23 | 67.46 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | cell_fall | 143 | 0 | 0.80 | 2.43 | 1.5, 0.0005 | 1.31 | 8.27 | 0.68 | 2.06 | 1.5, 0.001554 | 1.11 | 7.63 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | rise_transition | 143 | 0 | 3.32 | 4.93 | 0.4286, 0.0467 | 6.89 | 66.43 | 3.53 | 5.22 | 0.4286, 0.0467 | 7.31 | 70.27 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | fall_transition | 143 | 0 | -0.57 | -2.16 | 0.4286, 0.0005 | -0.50 | 3.68 | -0.67 | -2.27 | 0.2823, 0.0005 | -0.59 | 3.31 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | cell_rise | 143 | 0 | 5.55 | 9.65 | 1.5, 0.0005 | 16.93 | 64.67 | 5.86 | 10.21 | 1.5, 0.0005 | 17.88 | 68.32 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | cell_fall | 143 | 0 | 0.92 | 3.48 | 1.5, 0.0005 | 1.31 | 8.08 | 0.84 | 2.97 | 1.5, 0.0005 | 1.19 | 7.50 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | rise_transition | 143 | 0 | 4.20 | 5.05 | 0.4286, 0.0467 | 7.19 | 66.59 | 4.49 | 5.34 | 0.4286, 0.0467 | 7.64 | 70.44 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | fall_transition | 143 | 0 | -0.23 | -1.49 | 0.2823, 0.0005 | -0.19 | 3.12 | -0.27 | -1.53 | 0.2823, 0.0005 | -0.21 | 2.87 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | cell_rise | 143 | 0 | 5.47 | 8.50 | 1.5, 0.0005 | 14.57 | 57.65 | 5.78 | 9.03 | 1.5, 0.0005 | 15.43 | 60.92 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | cell_fall | 143 | 0 | 1.14 | 5.77 | 1.5, 0.0005 | 1.67 | 8.68 | 1.06 | 4.88 | 1.5, 0.0005 | 1.56 | 8.08 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | rise_transition | 143 | 0 | 4.15 | 5.05 | 0.4286, 0.0467 | 6.74 | 66.10 | 4.41 | 5.34 | 0.4286, 0.0467 | 7.14 | 69.92 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | fall_transition | 143 | 0 | 0.41 | 0.92 | 0.2823, 0.0467 | 0.38 | 4.46 | 0.43 | 0.86 | 0.2823, 0.0467 | 0.36 | 4.16 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | cell_rise | 143 | 0 | 5.28 | 8.22 | 1.5, 0.0005 | 14.35 | 57.43 | 5.58 | 8.74 | 1.5, 0.0005 | 15.19 | 60.69 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | cell_fall | 143 | 0 | 0.90 | 3.21 | 1.5, 0.0005 | 1.42 | 8.46 | 0.82 | 2.70 | 1.5, 0.0005 | 1.28 | 7.83 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | rise_transition | 143 | 0 | 3.17 | 4.94 | 0.6507, 0.0467 | 6.88 | 66.48 | 3.38 | 5.22 | 0.6507, 0.0467 | 7.31 | 70.30 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | fall_transition | 143 | 0 | -0.16 | -1.49 | 0.2823, 0.0005 | -0.11 | 4.09 | -0.18 | -1.54 | 0.2823, 0.0005 | -0.16 | 3.75 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | cell_rise | 143 | 0 | 5.42 | 8.06 | 1.5, 0.0005 | 15.02 | 58.23 | 5.73 | 8.56 | 1.5, 0.0005 | 15.90 | 61.54 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | cell_fall | 143 | 0 | 1.11 | 5.95 | 1.5, 0.0005 | 1.56 | 8.30 | 1.03 | 5.05 | 1.5, 0.0005 | 1.45 | 7.73 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | rise_transition | 143 | 0 | 4.20 | 5.05 | 0.4286, 0.0467 | 7.18 | 66.59 | 4.49 | 5.34 | 0.4286, 0.0467 | 7.64 | 70.46 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | fall_transition | 143 | 0 | 0.22 | 0.93 | 0.05313, 0.0467 | 0.17 | 3.41 | 0.22 | 0.86 | 0.1225, 0.0467 | 0.16 | 3.18 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | cell_rise | 143 | 0 | 5.55 | 12.26 | 1.5, 0.0005 | 15.19 | 62.13 | 5.88 | 13.08 | 1.5, 0.0005 | 16.09 | 65.86 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | cell_fall | 143 | 0 | 0.85 | 1.98 | 1.5, 0.004832 | 1.25 | 7.87 | 0.76 | 1.69 | 1.5, 0.007053 | 1.07 | 7.25 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | rise_transition | 143 | 0 | 3.99 | 5.04 | 0.4286, 0.0467 | 5.60 | 64.68 | 4.23 | 5.34 | 0.4286, 0.0467 | 5.94 | 68.49 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | fall_transition | 143 | 0 | 0.02 | -1.37 | 0.1225, 0.0005 | 0.02 | 4.09 | -0.06 | -1.46 | 0.1225, 0.0005 | -0.04 | 3.75 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | cell_rise | 143 | 0 | 5.48 | 11.78 | 1.5, 0.0005 | 15.04 | 61.93 | 5.80 | 12.57 | 1.5, 0.0005 | 15.93 | 65.65 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | cell_fall | 143 | 0 | 0.66 | 1.63 | 1.5, 0.007053 | 1.03 | 7.56 | 0.55 | 1.39 | 1.5, 0.01029 | 0.85 | 6.92 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | rise_transition | 143 | 0 | 2.89 | 4.92 | 0.6507, 0.0467 | 5.71 | 65.03 | 3.07 | 5.21 | 0.05313, 0.0467 | 6.05 | 68.82 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | fall_transition | 143 | 0 | -0.51 | -2.16 | 0.1859, 0.0005 | -0.53 | 3.68 | -0.57 | -2.29 | 0.1859, 0.0005 | -0.61 | 3.31 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | cell_rise | 143 | 0 | 5.56 | 12.21 | 1.5, 0.0005 | 15.16 | 62.11 | 5.88 | 13.03 | 1.5, 0.0005 | 16.06 | 65.83 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | cell_fall | 143 | 0 | 0.84 | 2.30 | 1.5, 0.003311 | 1.16 | 7.58 | 0.76 | 1.94 | 1.5, 0.004832 | 0.98 | 6.98 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | rise_transition | 143 | 0 | 3.97 | 5.04 | 0.4286, 0.0467 | 5.61 | 64.67 | 4.21 | 5.34 | 0.4286, 0.0467 | 5.94 | 68.48 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | fall_transition | 143 | 0 | -0.04 | -1.41 | 0.1859, 0.0005 | -0.04 | 3.09 | -0.07 | -1.49 | 0.1859, 0.0005 | -0.07 | 2.83 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | cell_rise | 143 | 0 | 5.49 | 9.77 | 1.5, 0.0005 | 13.16 | 56.13 | 5.81 | 10.41 | 1.5, 0.0005 | 13.93 | 59.31 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | cell_fall | 143 | 0 | 0.96 | 2.49 | 1.5, 0.003311 | 1.35 | 7.99 | 0.88 | 2.11 | 1.5, 0.004832 | 1.16 | 7.42 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | rise_transition | 143 | 0 | 3.98 | 5.04 | 0.6507, 0.0467 | 7.12 | 64.70 | 4.15 | 5.34 | 0.4286, 0.0467 | 7.40 | 68.49 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | fall_transition | 143 | 0 | 0.73 | 1.63 | 1.5, 0.0007297 | 0.74 | 4.49 | 0.70 | 1.67 | 1.5, 0.0007297 | 0.69 | 4.20 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | cell_rise | 143 | 0 | 5.25 | 9.25 | 1.5, 0.0005 | 12.93 | 55.92 | 5.56 | 9.87 | 1.5, 0.0005 | 13.66 | 59.11 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | cell_fall | 143 | 0 | 0.80 | 1.92 | 1.5, 0.004832 | 1.17 | 7.69 | 0.71 | 1.65 | 1.5, 0.007053 | 0.96 | 7.11 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | rise_transition | 143 | 0 | 2.77 | 4.92 | 0.4286, 0.0467 | 6.35 | 65.01 | 2.93 | 5.21 | 0.4286, 0.0467 | 6.75 | 68.83 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | fall_transition | 143 | 0 | 0.03 | -1.26 | 0.1859, 0.0005 | 0.02 | 4.03 | -0.03 | -1.34 | 0.1859, 0.0005 | -0.04 | 3.71 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | cell_rise | 143 | 0 | 5.50 | 9.65 | 1.5, 0.0005 | 13.11 | 56.07 | 5.81 | 10.29 | 1.5, 0.0005 | 13.88 | 59.25 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | cell_fall | 143 | 0 | 1.03 | 3.06 | 1.5, 0.002269 | 1.27 | 7.70 | 0.94 | 2.49 | 1.5, 0.003311 | 1.10 | 7.16 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | rise_transition | 143 | 0 | 3.95 | 5.04 | 0.6507, 0.0467 | 7.24 | 64.73 | 4.20 | 5.34 | 0.4286, 0.0467 | 7.53 | 68.50 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | fall_transition | 143 | 0 | 0.72 | 1.59 | 1.5, 0.0005 | 0.57 | 3.38 | 0.68 | 1.65 | 1.5, 0.0005 | 0.56 | 3.16 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | cell_rise | 169 | 0 | 5.55 | 13.84 | 1.5, 0.0005 | 11.58 | 59.38 | 5.84 | 14.67 | 1.5, 0.0005 | 12.20 | 62.54 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | cell_fall | 169 | 0 | 0.73 | 1.84 | 1.5, 0.01001 | 0.85 | 7.56 | 0.62 | 1.59 | 1.5, 0.01536 | 0.65 | 6.95 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | rise_transition | 169 | 0 | 3.43 | 5.06 | 0.6507, 0.08515 | 3.66 | 59.11 | 3.61 | 5.32 | 0.2823, 0.08515 | 3.85 | 62.13 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | fall_transition | 169 | 0 | -0.27 | -1.85 | 0.1859, 0.0005 | -0.24 | 3.57 | -0.31 | -1.96 | 0.1859, 0.0005 | -0.29 | 3.27 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | cell_rise | 169 | 0 | 5.47 | 11.43 | 1.5, 0.0005 | 12.04 | 60.00 | 5.74 | 12.02 | 1.5, 0.0005 | 12.63 | 62.95 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | cell_fall | 169 | 0 | 0.85 | 3.00 | 1.5, 0.001806 | 1.06 | 8.25 | 0.78 | 2.55 | 1.5, 0.002772 | 0.95 | 7.70 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | rise_transition | 169 | 0 | 3.74 | 5.04 | 0.6507, 0.08515 | 4.41 | 59.78 | 3.96 | 5.29 | 0.05313, 0.08515 | 4.65 | 62.72 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | fall_transition | 169 | 0 | -0.37 | -1.91 | 0.2823, 0.0005 | -0.26 | 3.60 | -0.45 | -1.96 | 0.2823, 0.0005 | -0.29 | 3.30 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | cell_rise | 169 | 0 | 5.27 | 10.70 | 1.5, 0.0005 | 8.80 | 41.27 | 5.53 | 11.34 | 1.5, 0.0005 | 9.23 | 43.26 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | cell_fall | 169 | 0 | 1.22 | -4.39 | 1.5, 0.0005 | 0.83 | 7.40 | 1.14 | -16.31 | 1.5, 0.0005 | 0.73 | 6.96 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | rise_transition | 169 | 0 | 3.39 | 4.95 | 0.6507, 0.08515 | 3.85 | 42.64 | 3.50 | 5.19 | 0.6507, 0.08515 | 4.04 | 44.75 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | fall_transition | 169 | 0 | 0.49 | 1.71 | 1.5, 0.001806 | 0.27 | 2.75 | 0.48 | 1.76 | 1.5, 0.001177 | 0.28 | 2.83 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | cell_rise | 169 | 0 | 5.50 | 9.85 | 1.5, 0.0005 | 9.89 | 52.32 | 5.78 | 10.45 | 1.5, 0.0005 | 10.36 | 54.91 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | cell_fall | 169 | 0 | 1.22 | 7.90 | 1.5, 0.0005 | 0.82 | 7.40 | 1.11 | -7.74 | 1.5, 0.0005 | 0.75 | 6.96 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | rise_transition | 169 | 0 | 3.77 | 5.06 | 0.01, 0.08515 | 5.34 | 59.09 | 3.89 | 5.32 | 0.1509, 0.08515 | 5.59 | 62.13 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | fall_transition | 169 | 0 | 0.50 | 1.61 | 1.5, 0.001177 | 0.29 | 2.51 | 0.50 | 1.65 | 1.5, 0.0007672 | 0.29 | 2.58 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | cell_rise | 169 | 0 | 5.42 | 9.05 | 1.5, 0.0005 | 10.54 | 53.30 | 5.68 | 9.56 | 1.5, 0.0005 | 11.04 | 55.88 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | cell_fall | 169 | 0 | 1.18 | 4.14 | 1.5, 0.001806 | 0.81 | 7.35 | 1.08 | -5.57 | 1.5, 0.0005 | 0.73 | 6.92 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | rise_transition | 169 | 0 | 3.76 | 5.04 | 0.4286, 0.08515 | 5.98 | 59.76 | 3.97 | 5.29 | 0.4286, 0.08515 | 6.30 | 62.73 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | fall_transition | 169 | 0 | 0.32 | 1.75 | 1.5, 0.0005 | 0.28 | 3.21 | 0.33 | 1.81 | 1.5, 0.0005 | 0.27 | 3.32 |
