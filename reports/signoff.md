# Sign-off summary

This summary was made by `make signoff` on commit `d4051c2-dirty`.

| Configuration | Verdict | Kit median error | Worst item |
|---|---|---|---|
| device_tables | OPEN | none measured | `spec/hd_pfet_capacitance_fF`: 0.0109444 fF (at most 0.005) at stress_125C_1v80 |
| hd | PASS | tt_025C_1v80 plain 9.66% | `arcs/sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/delay/S-Y~neg/fall/between`: table 96.396 ps, ngspice 98.095 ps, 34.6% of its bound |
| hd_aged | PASS | none measured | `arcs/sky130_fd_sc_hd__xnor2_1/tt_025C_1v80_sleep_10y/delay/B-Y~neg/fall`: table 49.768 ps, ngspice 52.051 ps, 87.7% of its bound |
| hdll | PASS | tt_025C_1v80 plain 13.43% | `arcs/sky130_fd_sc_hdll__mux2i_1/tt_025C_1v80/slew/A0-Y@(!A1&!S)/rise`: table 92.103 ps, ngspice 95.504 ps, 71.2% of its bound |
| hdll_aged | PASS | none measured | `arcs/sky130_fd_sc_hdll__nand3_1/tt_025C_1v80_sleep_10y/delay/C-Y@(A&B)/fall/between`: table 92.596 ps, ngspice 96.4 ps, 78.9% of its bound |

The worst item of a configuration is the first item that did not pass. When every item passed, it is the gated item that uses the largest share of its bound. A delay or slew entry of the arcs check is judged on how far the table lies outside the range of ngspice over the side states, against 5% of the nearer end of that range or 2 ps, whichever is larger. A spec row is judged on its value against its limit.

## Items that did not pass

### device_tables

- `spec/hd_pfet_capacitance_fF` (fail): 0.0109444 fF (at most 0.005) at stress_125C_1v80
  - Pending: 0.0109 fF against 0.005 fF, C(d, s) at Vg = 0.0014 V, Vd = 1.541 V, Vs = 1.724 V; in the linear region of the wider pfet the capacitance, a quadratic in each cell as the slope of the tricubic charge, misses along every axis
- `spec/hdll_pfet_capacitance_fF` (fail): 0.016196 fF (at most 0.005) at stress_125C_1v80
  - Pending: 0.0162 fF against 0.005 fF, C(s, d) at Vg = 0.022 V, Vd = 1.799 V, Vs = 1.165 V; the same cause
