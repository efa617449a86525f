# Sign-off summary

This summary was made by `make signoff` on commit `bdb8c1a`.

| Configuration | Verdict | Kit median error | Worst item |
|---|---|---|---|
| device_tables | OPEN | none measured | `spec/hd_pfet_capacitance_fF`: 0.00859577 fF (at most 0.005) at stress_125C_1v80 |
| hd | PASS | tt_025C_1v80 plain 8.87% | `spec/rest_stack_share`: 1.72806 (at most 2), 86.4% of its bound |
| hd_aged | PASS | none measured | `arcs/sky130_fd_sc_hd__inv_8/tt_025C_1v80_sleep_10y/delay/A-Y/fall/between`: table 220.16 ps, ngspice 224.23 ps, 36.3% of its bound |
| hdll | PASS | tt_025C_1v80 plain 13.27% | `spec/rest_stack_share`: 0.919189 (at most 2), 46.0% of its bound |
| hdll_aged | PASS | none measured | `arcs/sky130_fd_sc_hdll__o22ai_1/tt_025C_1v80_sleep_10y/delay/A2-Y@(!A1&B1&B2)/fall/between`: table 82.267 ps, ngspice 84.137 ps, 44.5% of its bound |

The worst item of a configuration is the first item that did not pass. When every item passed, it is the gated item that uses the largest share of its bound. A delay or slew entry of the arcs check is judged on how far the table lies outside the range of ngspice over the side states, against 5% of the nearer end of that range or 2 ps, whichever is larger. A spec row is judged on its value against its limit.

## Cells and corners

The cells and corners of a configuration are read from the names of the items of its logic and arcs checks, which begin with the cell and the corner, because report.json lists them nowhere else.

| Configuration | Corner | Cells |
|---|---|---|
| device_tables | none | no item of the logic or arcs check names a cell |
| hd | `tt_025C_1v80` | `sky130_fd_sc_hd__a21oi_2`, `sky130_fd_sc_hd__buf_4`, `sky130_fd_sc_hd__inv_8`, `sky130_fd_sc_hd__mux2i_1`, `sky130_fd_sc_hd__nand2_1`, `sky130_fd_sc_hd__nand3_1`, `sky130_fd_sc_hd__o22ai_1`, `sky130_fd_sc_hd__xnor2_1` |
| hd_aged | `tt_025C_1v80_random_10y` | `sky130_fd_sc_hd__a21oi_2`, `sky130_fd_sc_hd__buf_4`, `sky130_fd_sc_hd__inv_8`, `sky130_fd_sc_hd__mux2i_1`, `sky130_fd_sc_hd__nand2_1`, `sky130_fd_sc_hd__nand3_1`, `sky130_fd_sc_hd__o22ai_1`, `sky130_fd_sc_hd__xnor2_1` |
| hd_aged | `tt_025C_1v80_sleep_10y` | `sky130_fd_sc_hd__a21oi_2`, `sky130_fd_sc_hd__buf_4`, `sky130_fd_sc_hd__inv_8`, `sky130_fd_sc_hd__mux2i_1`, `sky130_fd_sc_hd__nand2_1`, `sky130_fd_sc_hd__nand3_1`, `sky130_fd_sc_hd__o22ai_1`, `sky130_fd_sc_hd__xnor2_1` |
| hdll | `tt_025C_1v80` | `sky130_fd_sc_hdll__a21oi_2`, `sky130_fd_sc_hdll__buf_4`, `sky130_fd_sc_hdll__inv_8`, `sky130_fd_sc_hdll__mux2i_1`, `sky130_fd_sc_hdll__nand2_1`, `sky130_fd_sc_hdll__nand3_1`, `sky130_fd_sc_hdll__o22ai_1`, `sky130_fd_sc_hdll__xnor2_1` |
| hdll_aged | `tt_025C_1v80_random_10y` | `sky130_fd_sc_hdll__a21oi_2`, `sky130_fd_sc_hdll__buf_4`, `sky130_fd_sc_hdll__inv_8`, `sky130_fd_sc_hdll__mux2i_1`, `sky130_fd_sc_hdll__nand2_1`, `sky130_fd_sc_hdll__nand3_1`, `sky130_fd_sc_hdll__o22ai_1`, `sky130_fd_sc_hdll__xnor2_1` |
| hdll_aged | `tt_025C_1v80_sleep_10y` | `sky130_fd_sc_hdll__a21oi_2`, `sky130_fd_sc_hdll__buf_4`, `sky130_fd_sc_hdll__inv_8`, `sky130_fd_sc_hdll__mux2i_1`, `sky130_fd_sc_hdll__nand2_1`, `sky130_fd_sc_hdll__nand3_1`, `sky130_fd_sc_hdll__o22ai_1`, `sky130_fd_sc_hdll__xnor2_1` |

## Items that did not pass

### device_tables

- `spec/hd_pfet_capacitance_fF` (fail): 0.00859577 fF (at most 0.005) at stress_125C_1v80
  - Pending: 0.0086 fF against 0.005 fF, C(s, d) at Vg = 0.056 V, Vd = 1.767 V, Vs = 1.753 V; ngspice's capacitances are not the gradient of any charge (a curl of 6.5e-3 fF/V, PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace), and the least-squares charges, whose drain and source agree at Vds = 0 so that no charge moves where a bias crosses Vd = Vs, leave that as an error on the Vds levels as large as between them (make check-tables), largest at Vg near 0 V with the source near the upper rail
- `spec/hdll_pfet_capacitance_fF` (fail): 0.0133143 fF (at most 0.005) at stress_125C_1v80
  - Pending: 0.0133 fF against 0.005 fF, C(s, d) at Vg = 0.022 V, Vd = 1.799 V, Vs = 1.165 V; 7 mV past a +0.0080 fF step of ngspice's C(d, s) at Vgs = -1.770 V (PlaybackSpice.HdllPfetCapacitanceStepsNearVgsOfMinus1p770), which no table with continuous slopes follows, on top of the curl of the hd row
