# Sign-off summary

This summary was made by `make signoff` on commit `e7d514b-dirty`.

| Configuration | Verdict | Kit median error | Worst item |
|---|---|---|---|
| device_tables | OPEN | none measured | `spec/hd_pfet_capacitance_fF`: 0.0109444 fF (at most 0.005) at stress_125C_1v80 |
| hd | PASS | tt_025C_1v80 plain 8.45% | `arcs/sky130_fd_sc_hd__nand3_1/tt_025C_1v80/slew/A-Y/rise/between`: table 50.201 ps, ngspice 50.81 ps, 24.0% of its bound |
| hd_aged | PASS | none measured | `arcs/sky130_fd_sc_hd__nand3_1/tt_025C_1v80_sleep_10y/delay/C-Y/fall`: table 83.639 ps, ngspice 86.591 ps, 68.2% of its bound |
| hdll | PASS | tt_025C_1v80 plain 14.28% | `arcs/sky130_fd_sc_hdll__inv_8/tt_025C_1v80/slew/A-Y/fall/between`: table 356.27 ps, ngspice 361.69 ps, 30.0% of its bound |
| hdll_aged | PASS | none measured | `arcs/sky130_fd_sc_hdll__nand3_1/tt_025C_1v80_random_10y/delay/C-Y/fall/between`: table 92.768 ps, ngspice 96.571 ps, 78.8% of its bound |

The worst item of a configuration is the first item that did not pass. When every item passed, it is the gated item that uses the largest share of its bound. A delay or slew entry of the arcs check is judged on how far the table lies outside the range of ngspice over the side states, against 5% of the nearer end of that range or 2 ps, whichever is larger. A spec row is judged on its value against its limit.

## Items that did not pass

### device_tables

- `spec/hd_pfet_capacitance_fF` (fail): 0.0109444 fF (at most 0.005) at stress_125C_1v80
  - Pending: 0.0109 fF against 0.005 fF, C(d, s) at Vg = 0.0014 V, Vd = 1.541 V, Vs = 1.724 V; in the linear region of the wider pfet the capacitance, a quadratic in each cell as the slope of the tricubic charge, misses along every axis
- `spec/hdll_pfet_capacitance_fF` (fail): 0.016196 fF (at most 0.005) at stress_125C_1v80
  - Pending: 0.0162 fF against 0.005 fF, C(s, d) at Vg = 0.022 V, Vd = 1.799 V, Vs = 1.165 V; the same cause
