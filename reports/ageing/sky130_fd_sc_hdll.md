# Ageing delay change of sky130_fd_sc_hdll

This report shows, for every delay and transition table of sky130_fd_sc_hdll, how far each aged library moves from the fresh one at every slew and load point of the table.
It was written by `idle-stress compare --fresh build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib --aged build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib --names random,sleep --out reports/ageing/sky130_fd_sc_hdll.md` from the fresh library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib`, the random library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib` and the sleep library `build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib`. The chart `reports/ageing/sky130_fd_sc_hdll.svg` beside it plots the median percent change of every table.

## Figures

A change is the aged value minus the fresh value at the same index point, so a positive change means a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and load (pF) of the largest percent change.

Points whose fresh value lies within 1 ps of zero are left out of the percent figures, because the percent of a near-zero delay means nothing. They still count in the ps figures. The near-zero column counts them, 0 of 8956 points in this library. A largest percent far above the median usually sits where the fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero at slow input slews, and the ps columns then give the size of the change.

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
