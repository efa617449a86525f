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
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | cell_fall | 132 | 0 | 1.11 | 3.16 | 0.988, 0.0005 | 2.24 | 13.46 | 1.04 | 2.86 | 0.6507, 0.0005 | 2.06 | 12.63 |
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | rise_transition | 132 | 0 | 3.24 | 4.58 | 0.988, 0.09957 | 3.06 | 60.16 | 3.43 | 4.82 | 0.6507, 0.09957 | 3.17 | 63.23 |
| sky130_fd_sc_hdll__nand3_1 | B to Y when (A&C) | fall_transition | 132 | 0 | 0.70 | 1.15 | 1.5, 0.0007773 | 0.84 | 13.91 | 0.65 | 1.21 | 1.5, 0.0007773 | 0.86 | 13.00 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | cell_rise | 132 | 0 | 4.82 | 9.75 | 1.5, 0.0005 | 9.76 | 52.27 | 5.05 | 10.25 | 1.5, 0.0005 | 10.23 | 54.76 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | cell_fall | 132 | 0 | 1.22 | 4.78 | 1.5, 0.0005 | 2.36 | 14.13 | 1.15 | 4.14 | 1.5, 0.0005 | 2.21 | 13.27 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | rise_transition | 132 | 0 | 3.61 | 4.60 | 0.6507, 0.09957 | 2.93 | 60.73 | 3.83 | 4.83 | 0.988, 0.09957 | 3.09 | 63.79 |
| sky130_fd_sc_hdll__nand3_1 | C to Y when (A&B) | fall_transition | 132 | 0 | 0.71 | 0.95 | 0.1859, 0.09957 | 0.74 | 13.90 | 0.67 | 0.89 | 0.05313, 0.09957 | 0.69 | 13.00 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_rise | 156 | 0 | 5.11 | 12.39 | 1.5, 0.0005 | 9.81 | 47.03 | 5.41 | 13.39 | 1.5, 0.0005 | 10.38 | 49.86 |
| sky130_fd_sc_hdll__inv_8 | A to Y | cell_fall | 156 | 0 | 1.26 | -61.88 | 1.5, 0.003071 | 0.84 | 7.67 | 1.07 | -107.36 | 1.5, 0.003071 | 0.71 | 7.12 |
| sky130_fd_sc_hdll__inv_8 | A to Y | rise_transition | 156 | 0 | 3.27 | 4.58 | 0.1859, 0.7114 | 2.79 | 53.08 | 3.43 | 4.86 | 0.4286, 0.7114 | 2.91 | 56.33 |
| sky130_fd_sc_hdll__inv_8 | A to Y | fall_transition | 156 | 0 | 0.70 | 1.88 | 1.5, 0.00761 | 0.54 | 4.54 | 0.69 | 1.95 | 1.5, 0.0103 | 0.53 | 4.22 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | cell_rise | 121 | 0 | 5.53 | 10.70 | 1.5, 0.0005 | 12.06 | 63.18 | 5.80 | 11.23 | 1.5, 0.0005 | 12.63 | 66.29 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | cell_fall | 121 | 0 | 1.02 | 3.14 | 1.5, 0.0007288 | 1.35 | 8.59 | 0.98 | 2.71 | 1.5, 0.001062 | 1.28 | 8.16 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | rise_transition | 121 | 0 | 3.85 | 5.08 | 0.01, 0.04602 | 4.77 | 65.07 | 4.05 | 5.34 | 0.2823, 0.04602 | 5.02 | 68.36 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (negative_unate) when (!B) | fall_transition | 121 | 0 | -0.28 | -1.74 | 0.2823, 0.0005 | -0.18 | 4.45 | -0.31 | -1.81 | 0.2823, 0.0005 | -0.20 | 4.43 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | cell_rise | 121 | 0 | 2.97 | 4.09 | 1.5, 0.0005 | 4.17 | 19.54 | 2.80 | 3.78 | 0.01, 0.04602 | 3.94 | 18.20 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | cell_fall | 121 | 0 | 3.37 | 8.44 | 1.5, 0.0005 | 5.32 | 32.56 | 3.55 | 8.89 | 1.5, 0.0005 | 5.46 | 34.16 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | rise_transition | 121 | 0 | 3.01 | 3.77 | 0.01, 0.04602 | 1.81 | 22.91 | 2.85 | 3.57 | 0.01, 0.04602 | 1.72 | 21.72 |
| sky130_fd_sc_hdll__xnor2_1 | A to Y (positive_unate) when (B) | fall_transition | 121 | 0 | 1.01 | 1.38 | 0.01, 0.0005 | 0.46 | 4.85 | 1.01 | 1.44 | 0.01, 0.0005 | 0.47 | 4.84 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | cell_rise | 121 | 0 | 5.52 | 8.91 | 1.5, 0.0005 | 11.02 | 57.06 | 5.80 | 9.40 | 1.5, 0.0005 | 11.55 | 59.89 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | cell_fall | 121 | 0 | 1.32 | 5.35 | 1.5, 0.0005 | 1.55 | 8.68 | 1.26 | 4.31 | 1.5, 0.0005 | 1.46 | 8.22 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | rise_transition | 121 | 0 | 3.80 | 5.09 | 0.6507, 0.04602 | 5.06 | 65.12 | 4.00 | 5.34 | 0.4286, 0.04602 | 5.34 | 68.38 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (negative_unate) when (!A) | fall_transition | 121 | 0 | 0.53 | 1.02 | 0.05313, 0.004797 | 0.35 | 4.83 | 0.54 | 1.02 | 0.05313, 0.004797 | 0.36 | 4.82 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | cell_rise | 121 | 0 | 2.70 | 3.97 | 0.01, 0.04602 | 3.65 | 17.39 | 2.45 | 3.76 | 0.01, 0.04602 | 3.38 | 16.22 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | cell_fall | 121 | 0 | 3.11 | 9.00 | 1.5, 0.0005 | 5.03 | 31.53 | 3.30 | 9.49 | 1.5, 0.0005 | 5.24 | 33.12 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | rise_transition | 121 | 0 | 3.11 | 3.75 | 0.2823, 0.04602 | 1.83 | 22.88 | 2.94 | 3.56 | 0.2823, 0.04602 | 1.73 | 21.71 |
| sky130_fd_sc_hdll__xnor2_1 | B to Y (positive_unate) when (A) | fall_transition | 121 | 0 | 0.64 | 1.55 | 1.5, 0.0005 | 0.36 | 4.91 | 0.62 | 1.62 | 1.5, 0.0005 | 0.35 | 4.88 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | cell_rise | 143 | 0 | 5.29 | 9.32 | 1.5, 0.0005 | 12.85 | 55.10 | 5.58 | 9.96 | 1.5, 0.0005 | 13.56 | 58.15 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | cell_fall | 143 | 0 | 0.78 | 1.90 | 1.5, 0.004761 | 1.16 | 7.61 | 0.72 | 1.63 | 1.5, 0.006931 | 0.96 | 7.07 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | rise_transition | 143 | 0 | 2.73 | 4.96 | 0.2823, 0.04533 | 6.08 | 63.56 | 2.88 | 5.23 | 0.6507, 0.04533 | 6.43 | 67.06 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (!A1&!S) | fall_transition | 143 | 0 | 0.01 | -1.25 | 0.1859, 0.0005 | 0.01 | 3.93 | -0.03 | -1.31 | 0.1859, 0.0005 | -0.03 | 3.75 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | cell_rise | 143 | 0 | 5.49 | 8.93 | 1.5, 0.0005 | 14.41 | 56.39 | 5.79 | 9.49 | 1.5, 0.0005 | 15.25 | 59.51 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | cell_fall | 143 | 0 | 0.94 | 2.36 | 1.5, 0.00327 | 1.30 | 7.87 | 0.87 | 2.00 | 1.5, 0.004761 | 1.11 | 7.35 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | rise_transition | 143 | 0 | 4.09 | 5.08 | 0.4286, 0.04533 | 6.95 | 64.22 | 4.33 | 5.36 | 0.4286, 0.04533 | 7.24 | 67.79 |
| sky130_fd_sc_hdll__mux2i_1 | A0 to Y (negative_unate) when (A1&!S) | fall_transition | 143 | 0 | 0.59 | 1.61 | 1.5, 0.0005 | 0.73 | 4.31 | 0.59 | 1.67 | 1.5, 0.0005 | 0.71 | 4.16 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | cell_rise | 143 | 0 | 5.25 | 9.20 | 1.5, 0.0005 | 12.74 | 54.62 | 5.38 | 9.72 | 1.5, 0.0005 | 13.18 | 56.33 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | cell_fall | 143 | 0 | 0.79 | 1.94 | 1.5, 0.004761 | 1.17 | 7.70 | 0.72 | 1.69 | 1.5, 0.006931 | 0.98 | 7.18 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | rise_transition | 143 | 0 | 2.69 | 4.92 | 0.05313, 0.04533 | 6.02 | 63.07 | 2.63 | 5.00 | 0.2823, 0.04533 | 5.97 | 64.15 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (!A0&S) | fall_transition | 143 | 0 | 0.01 | -1.26 | 0.1859, 0.0005 | 0.01 | 3.96 | -0.05 | -1.34 | 0.1859, 0.0005 | -0.04 | 3.68 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | cell_rise | 143 | 0 | 5.45 | 8.83 | 1.5, 0.0005 | 14.28 | 55.91 | 5.58 | 9.29 | 1.5, 0.0005 | 14.93 | 57.66 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | cell_fall | 143 | 0 | 0.95 | 2.44 | 1.5, 0.00327 | 1.32 | 7.96 | 0.87 | 2.11 | 1.5, 0.004761 | 1.14 | 7.47 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | rise_transition | 143 | 0 | 4.07 | 5.04 | 0.4286, 0.04533 | 6.91 | 63.77 | 4.13 | 5.14 | 0.4286, 0.04533 | 7.01 | 64.95 |
| sky130_fd_sc_hdll__mux2i_1 | A1 to Y (negative_unate) when (A0&S) | fall_transition | 143 | 0 | 0.59 | 1.60 | 1.5, 0.0005 | 0.74 | 4.35 | 0.58 | 1.65 | 1.5, 0.0005 | 0.70 | 4.10 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | cell_rise | 143 | 0 | 5.59 | 10.69 | 1.5, 0.0005 | 15.89 | 62.65 | 5.89 | 11.23 | 1.5, 0.0005 | 16.78 | 65.85 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | cell_fall | 143 | 0 | 0.94 | 2.94 | 1.5, 0.0005 | 1.40 | 8.35 | 0.86 | 2.52 | 1.5, 0.001543 | 1.28 | 7.83 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | rise_transition | 143 | 0 | 4.14 | 5.09 | 0.01, 0.04533 | 6.41 | 64.33 | 4.39 | 5.37 | 0.01, 0.04533 | 6.79 | 67.89 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (negative_unate) when (!A0&A1) | fall_transition | 143 | 0 | -0.13 | -1.49 | 0.2823, 0.0005 | -0.08 | 3.96 | -0.17 | -1.55 | 0.2823, 0.0005 | -0.13 | 3.68 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | cell_rise | 143 | 0 | 4.63 | 5.76 | 0.01, 0.04533 | 9.17 | 46.03 | 4.65 | 5.88 | 0.01, 0.04533 | 8.85 | 46.52 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | cell_fall | 143 | 0 | 2.67 | 8.36 | 1.5, 0.0005 | 4.72 | 30.06 | 2.77 | 8.82 | 1.5, 0.0005 | 4.80 | 31.47 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | rise_transition | 143 | 0 | 4.60 | 5.06 | 0.01, 0.04533 | 8.40 | 63.91 | 4.67 | 5.15 | 0.01, 0.04533 | 8.52 | 65.09 |
| sky130_fd_sc_hdll__mux2i_1 | S to Y (positive_unate) when (A0&!A1) | fall_transition | 143 | 0 | 0.24 | -1.19 | 0.1859, 0.0005 | 0.17 | 3.91 | 0.18 | -1.27 | 0.1859, 0.0005 | 0.13 | 3.75 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | cell_rise | 132 | 0 | 4.86 | 11.99 | 1.5, 0.0005 | 9.55 | 56.61 | 5.10 | 12.69 | 1.5, 0.0005 | 10.01 | 59.40 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | cell_fall | 132 | 0 | 0.98 | -3.05 | 1.5, 0.0005 | 1.36 | 10.22 | 0.93 | -4.80 | 1.5, 0.0005 | 1.19 | 9.63 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | rise_transition | 132 | 0 | 3.40 | 4.59 | 0.4286, 0.1147 | 3.26 | 68.70 | 3.53 | 4.82 | 0.4286, 0.1147 | 3.43 | 72.14 |
| sky130_fd_sc_hdll__nand2_1 | A to Y when (B) | fall_transition | 132 | 0 | 0.80 | 1.99 | 1.5, 0.0007865 | 0.94 | 10.79 | 0.77 | 2.04 | 1.5, 0.0007865 | 0.94 | 10.17 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | cell_rise | 132 | 0 | 4.87 | 10.76 | 1.5, 0.0005 | 9.80 | 57.78 | 5.12 | 11.35 | 1.5, 0.0005 | 10.28 | 60.64 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | cell_fall | 132 | 0 | 1.14 | 4.28 | 0.988, 0.0005 | 1.92 | 11.36 | 1.08 | 3.64 | 0.988, 0.0005 | 1.73 | 10.67 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | rise_transition | 132 | 0 | 3.37 | 4.65 | 0.6507, 0.1147 | 3.32 | 70.00 | 3.52 | 4.89 | 0.6507, 0.1147 | 3.43 | 73.50 |
| sky130_fd_sc_hdll__nand2_1 | B to Y when (A) | fall_transition | 132 | 0 | 0.70 | 1.11 | 1.5, 0.0007865 | 0.64 | 10.79 | 0.66 | 1.17 | 1.5, 0.0007865 | 0.63 | 10.18 |
| sky130_fd_sc_hdll__buf_4 | A to X | cell_rise | 81 | 0 | 2.88 | 4.99 | 0.01, 0.3811 | 5.28 | 42.27 | 2.66 | 4.65 | 0.01, 0.3811 | 4.86 | 39.18 |
| sky130_fd_sc_hdll__buf_4 | A to X | cell_fall | 81 | 0 | 3.78 | 6.64 | 1.5, 0.0005 | 7.66 | 34.13 | 4.09 | 7.09 | 1.5, 0.0005 | 8.25 | 36.43 |
| sky130_fd_sc_hdll__buf_4 | A to X | rise_transition | 81 | 0 | 2.70 | 4.63 | 0.1225, 0.3811 | 0.86 | 57.66 | 2.50 | 4.32 | 0.1225, 0.3811 | 0.80 | 53.75 |
| sky130_fd_sc_hdll__buf_4 | A to X | fall_transition | 81 | 0 | 1.03 | 3.19 | 0.01, 0.0005 | 0.63 | 5.10 | 1.09 | 3.48 | 0.01, 0.0005 | 0.72 | 5.39 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | cell_rise | 143 | 0 | 5.55 | 10.22 | 1.5, 0.0005 | 16.49 | 63.98 | 5.87 | 10.80 | 1.5, 0.0005 | 17.44 | 67.58 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | cell_fall | 143 | 0 | 0.93 | 3.20 | 1.5, 0.0005 | 1.44 | 8.44 | 0.84 | 2.68 | 1.5, 0.0007297 | 1.30 | 7.83 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | rise_transition | 143 | 0 | 4.15 | 5.05 | 0.6507, 0.0467 | 6.73 | 66.15 | 4.41 | 5.34 | 0.6507, 0.0467 | 7.14 | 69.93 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&!B1&B2) | fall_transition | 143 | 0 | -0.16 | -1.50 | 0.2823, 0.0005 | -0.13 | 4.06 | -0.19 | -1.56 | 0.2823, 0.0005 | -0.18 | 3.73 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | cell_rise | 143 | 0 | 5.48 | 9.95 | 1.5, 0.0005 | 16.27 | 63.79 | 5.79 | 10.53 | 1.5, 0.0005 | 17.17 | 67.38 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | cell_fall | 143 | 0 | 0.79 | 2.34 | 1.5, 0.001065 | 1.29 | 8.23 | 0.67 | 2.00 | 1.5, 0.002269 | 1.09 | 7.59 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | rise_transition | 143 | 0 | 3.26 | 4.93 | 0.4286, 0.0467 | 6.71 | 66.31 | 3.47 | 5.21 | 0.4286, 0.0467 | 7.13 | 70.12 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&!B2) | fall_transition | 143 | 0 | -0.57 | -2.13 | 0.2823, 0.0005 | -0.52 | 3.69 | -0.64 | -2.24 | 0.2823, 0.0005 | -0.59 | 3.31 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | cell_rise | 143 | 0 | 5.54 | 9.59 | 1.5, 0.0005 | 16.86 | 64.59 | 5.86 | 10.14 | 1.5, 0.0005 | 17.81 | 68.23 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | cell_fall | 143 | 0 | 0.92 | 3.31 | 1.5, 0.0005 | 1.30 | 8.07 | 0.84 | 2.78 | 1.5, 0.0007297 | 1.17 | 7.49 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | rise_transition | 143 | 0 | 4.20 | 5.05 | 0.4286, 0.0467 | 7.19 | 66.58 | 4.49 | 5.34 | 0.4286, 0.0467 | 7.65 | 70.44 |
| sky130_fd_sc_hdll__o22ai_1 | A1 to Y (negative_unate) when (!A2&B1&B2) | fall_transition | 143 | 0 | -0.22 | -1.46 | 0.2823, 0.0005 | -0.19 | 3.12 | -0.27 | -1.50 | 0.2823, 0.0005 | -0.21 | 2.87 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | cell_rise | 143 | 0 | 5.47 | 8.50 | 1.5, 0.0005 | 14.57 | 57.65 | 5.78 | 9.03 | 1.5, 0.0005 | 15.43 | 60.92 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | cell_fall | 143 | 0 | 1.14 | 5.34 | 1.5, 0.0005 | 1.66 | 8.65 | 1.06 | 4.41 | 1.5, 0.0005 | 1.54 | 8.05 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | rise_transition | 143 | 0 | 4.15 | 5.05 | 0.4286, 0.0467 | 6.74 | 66.10 | 4.41 | 5.34 | 0.4286, 0.0467 | 7.14 | 69.92 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&!B1&B2) | fall_transition | 143 | 0 | 0.54 | 0.92 | 0.1859, 0.0467 | 0.39 | 4.46 | 0.52 | 0.86 | 0.1859, 0.0467 | 0.37 | 4.17 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | cell_rise | 143 | 0 | 5.28 | 8.24 | 1.5, 0.0005 | 14.35 | 57.43 | 5.58 | 8.75 | 1.5, 0.0005 | 15.19 | 60.70 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | cell_fall | 143 | 0 | 0.90 | 3.05 | 1.5, 0.0005 | 1.40 | 8.44 | 0.81 | 2.55 | 1.5, 0.001065 | 1.26 | 7.82 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | rise_transition | 143 | 0 | 3.13 | 4.93 | 0.6507, 0.0467 | 6.71 | 66.31 | 3.31 | 5.21 | 0.6507, 0.0467 | 7.13 | 70.13 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&!B2) | fall_transition | 143 | 0 | -0.14 | -1.47 | 0.2823, 0.0005 | -0.11 | 4.10 | -0.17 | -1.52 | 0.2823, 0.0005 | -0.15 | 3.77 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | cell_rise | 143 | 0 | 5.42 | 8.06 | 1.5, 0.0005 | 15.02 | 58.23 | 5.73 | 8.56 | 1.5, 0.0005 | 15.90 | 61.54 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | cell_fall | 143 | 0 | 1.10 | 5.54 | 1.5, 0.0005 | 1.54 | 8.28 | 1.03 | 4.57 | 1.5, 0.0005 | 1.43 | 7.71 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | rise_transition | 143 | 0 | 4.20 | 5.05 | 0.4286, 0.0467 | 7.18 | 66.59 | 4.49 | 5.34 | 0.4286, 0.0467 | 7.64 | 70.46 |
| sky130_fd_sc_hdll__o22ai_1 | A2 to Y (negative_unate) when (!A1&B1&B2) | fall_transition | 143 | 0 | 0.30 | 0.93 | 0.05313, 0.0467 | 0.20 | 3.41 | 0.29 | 0.86 | 0.1225, 0.0467 | 0.22 | 3.18 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | cell_rise | 143 | 0 | 5.56 | 12.04 | 1.5, 0.0005 | 15.15 | 62.05 | 5.88 | 12.85 | 1.5, 0.0005 | 16.05 | 65.77 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | cell_fall | 143 | 0 | 0.85 | 1.98 | 1.5, 0.004832 | 1.25 | 7.87 | 0.76 | 1.69 | 1.5, 0.007053 | 1.07 | 7.25 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | rise_transition | 143 | 0 | 3.97 | 5.04 | 0.4286, 0.0467 | 5.60 | 64.67 | 4.20 | 5.34 | 0.4286, 0.0467 | 5.94 | 68.49 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (!A1&A2&!B2) | fall_transition | 143 | 0 | 0.02 | -1.37 | 0.1225, 0.0005 | 0.02 | 4.09 | -0.06 | -1.46 | 0.1225, 0.0005 | -0.04 | 3.75 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | cell_rise | 143 | 0 | 5.48 | 11.58 | 1.5, 0.0005 | 15.00 | 61.86 | 5.80 | 12.36 | 1.5, 0.0005 | 15.89 | 65.57 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | cell_fall | 143 | 0 | 0.66 | 1.63 | 1.5, 0.007053 | 1.03 | 7.56 | 0.55 | 1.39 | 1.5, 0.01029 | 0.85 | 6.92 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | rise_transition | 143 | 0 | 2.82 | 4.92 | 0.6507, 0.0467 | 5.54 | 64.86 | 2.99 | 5.21 | 0.4286, 0.0467 | 5.87 | 68.67 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&!A2&!B2) | fall_transition | 143 | 0 | -0.51 | -2.16 | 0.1859, 0.0005 | -0.53 | 3.68 | -0.57 | -2.29 | 0.1859, 0.0005 | -0.61 | 3.31 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | cell_rise | 143 | 0 | 5.56 | 11.98 | 1.5, 0.0005 | 15.12 | 62.03 | 5.88 | 12.79 | 1.5, 0.0005 | 16.01 | 65.75 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | cell_fall | 143 | 0 | 0.84 | 2.30 | 1.5, 0.003311 | 1.16 | 7.58 | 0.76 | 1.94 | 1.5, 0.004832 | 0.98 | 6.98 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | rise_transition | 143 | 0 | 3.96 | 5.04 | 0.08067, 0.0467 | 5.61 | 64.66 | 4.20 | 5.34 | 0.4286, 0.0467 | 5.94 | 68.46 |
| sky130_fd_sc_hdll__o22ai_1 | B1 to Y (negative_unate) when (A1&A2&!B2) | fall_transition | 143 | 0 | -0.04 | -1.41 | 0.1859, 0.0005 | -0.04 | 3.09 | -0.07 | -1.49 | 0.1859, 0.0005 | -0.07 | 2.83 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | cell_rise | 143 | 0 | 5.49 | 9.77 | 1.5, 0.0005 | 13.16 | 56.13 | 5.81 | 10.41 | 1.5, 0.0005 | 13.93 | 59.31 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | cell_fall | 143 | 0 | 0.96 | 2.49 | 1.5, 0.003311 | 1.35 | 7.99 | 0.88 | 2.11 | 1.5, 0.004832 | 1.16 | 7.42 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | rise_transition | 143 | 0 | 3.98 | 5.04 | 0.6507, 0.0467 | 7.12 | 64.70 | 4.15 | 5.34 | 0.4286, 0.0467 | 7.40 | 68.49 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (!A1&A2&!B1) | fall_transition | 143 | 0 | 0.73 | 1.63 | 1.5, 0.0007297 | 0.74 | 4.49 | 0.70 | 1.67 | 1.5, 0.0007297 | 0.69 | 4.20 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | cell_rise | 143 | 0 | 5.26 | 9.26 | 1.5, 0.0005 | 12.93 | 55.93 | 5.56 | 9.88 | 1.5, 0.0005 | 13.66 | 59.11 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | cell_fall | 143 | 0 | 0.80 | 1.92 | 1.5, 0.004832 | 1.17 | 7.69 | 0.71 | 1.65 | 1.5, 0.007053 | 0.96 | 7.11 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | rise_transition | 143 | 0 | 2.69 | 4.92 | 0.4286, 0.0467 | 6.18 | 64.86 | 2.85 | 5.21 | 0.4286, 0.0467 | 6.57 | 68.69 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&!A2&!B1) | fall_transition | 143 | 0 | 0.03 | -1.26 | 0.1859, 0.0005 | 0.02 | 4.03 | -0.03 | -1.34 | 0.1859, 0.0005 | -0.04 | 3.71 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | cell_rise | 143 | 0 | 5.50 | 9.65 | 1.5, 0.0005 | 13.11 | 56.07 | 5.81 | 10.29 | 1.5, 0.0005 | 13.88 | 59.25 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | cell_fall | 143 | 0 | 1.03 | 3.06 | 1.5, 0.002269 | 1.27 | 7.70 | 0.94 | 2.49 | 1.5, 0.003311 | 1.10 | 7.16 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | rise_transition | 143 | 0 | 3.95 | 5.04 | 0.6507, 0.0467 | 7.24 | 64.73 | 4.20 | 5.34 | 0.4286, 0.0467 | 7.53 | 68.50 |
| sky130_fd_sc_hdll__o22ai_1 | B2 to Y (negative_unate) when (A1&A2&!B1) | fall_transition | 143 | 0 | 0.72 | 1.59 | 1.5, 0.0005 | 0.57 | 3.38 | 0.68 | 1.64 | 1.5, 0.0005 | 0.56 | 3.16 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | cell_rise | 169 | 0 | 5.56 | 13.52 | 1.5, 0.0005 | 11.53 | 59.24 | 5.85 | 14.34 | 1.5, 0.0005 | 12.15 | 62.40 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | cell_fall | 169 | 0 | 0.73 | 1.84 | 1.5, 0.01001 | 0.85 | 7.56 | 0.62 | 1.59 | 1.5, 0.01536 | 0.65 | 6.95 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | rise_transition | 169 | 0 | 3.39 | 5.07 | 0.6507, 0.08515 | 3.66 | 59.13 | 3.57 | 5.33 | 0.6507, 0.08515 | 3.86 | 62.15 |
| sky130_fd_sc_hdll__a21oi_2 | A1 to Y when (A2&!B1) | fall_transition | 169 | 0 | -0.27 | -1.85 | 0.1859, 0.0005 | -0.24 | 3.57 | -0.31 | -1.96 | 0.1859, 0.0005 | -0.29 | 3.27 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | cell_rise | 169 | 0 | 5.47 | 11.28 | 1.5, 0.0005 | 11.96 | 59.88 | 5.74 | 11.87 | 1.5, 0.0005 | 12.55 | 62.82 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | cell_fall | 169 | 0 | 0.85 | 2.91 | 1.5, 0.001806 | 1.05 | 8.24 | 0.78 | 2.49 | 1.5, 0.004253 | 0.95 | 7.69 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | rise_transition | 169 | 0 | 3.74 | 5.05 | 0.6507, 0.08515 | 4.41 | 59.81 | 3.95 | 5.30 | 0.6507, 0.08515 | 4.65 | 62.77 |
| sky130_fd_sc_hdll__a21oi_2 | A2 to Y when (A1&!B1) | fall_transition | 169 | 0 | -0.37 | -1.89 | 0.2823, 0.0005 | -0.25 | 3.60 | -0.43 | -1.95 | 0.2823, 0.0005 | -0.29 | 3.30 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | cell_rise | 169 | 0 | 5.27 | 10.70 | 1.5, 0.0005 | 8.80 | 41.27 | 5.53 | 11.34 | 1.5, 0.0005 | 9.23 | 43.26 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | cell_fall | 169 | 0 | 1.22 | -4.39 | 1.5, 0.0005 | 0.83 | 7.40 | 1.14 | -16.32 | 1.5, 0.0005 | 0.73 | 6.96 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | rise_transition | 169 | 0 | 3.39 | 4.95 | 0.6507, 0.08515 | 3.85 | 42.64 | 3.50 | 5.19 | 0.6507, 0.08515 | 4.05 | 44.75 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&!A2) | fall_transition | 169 | 0 | 0.49 | 1.71 | 1.5, 0.001806 | 0.27 | 2.75 | 0.48 | 1.76 | 1.5, 0.001177 | 0.28 | 2.83 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | cell_rise | 169 | 0 | 5.50 | 9.85 | 1.5, 0.0005 | 9.89 | 52.32 | 5.78 | 10.45 | 1.5, 0.0005 | 10.36 | 54.91 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | cell_fall | 169 | 0 | 1.22 | 7.90 | 1.5, 0.0005 | 0.82 | 7.40 | 1.11 | -7.74 | 1.5, 0.0005 | 0.75 | 6.96 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | rise_transition | 169 | 0 | 3.77 | 5.06 | 0.01, 0.08515 | 5.34 | 59.09 | 3.89 | 5.32 | 0.1509, 0.08515 | 5.59 | 62.13 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (!A1&A2) | fall_transition | 169 | 0 | 0.50 | 1.61 | 1.5, 0.001177 | 0.29 | 2.51 | 0.50 | 1.65 | 1.5, 0.0007672 | 0.29 | 2.58 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | cell_rise | 169 | 0 | 5.42 | 9.05 | 1.5, 0.0005 | 10.54 | 53.30 | 5.68 | 9.56 | 1.5, 0.0005 | 11.04 | 55.88 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | cell_fall | 169 | 0 | 1.18 | 4.24 | 1.5, 0.001806 | 0.81 | 7.36 | 1.08 | -5.72 | 1.5, 0.0005 | 0.73 | 6.92 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | rise_transition | 169 | 0 | 3.76 | 5.04 | 0.4286, 0.08515 | 5.98 | 59.76 | 3.97 | 5.29 | 0.4286, 0.08515 | 6.30 | 62.73 |
| sky130_fd_sc_hdll__a21oi_2 | B1 to Y (negative_unate) when (A1&!A2) | fall_transition | 169 | 0 | 0.31 | 1.70 | 1.5, 0.0005 | 0.27 | 3.05 | 0.31 | 1.76 | 1.5, 0.0005 | 0.26 | 3.17 |
