# Mapping onto the written libraries

For every library and corner that the liberty step wrote, Yosys maps the design with `abc -liberty` (`synth/map.tcl`) and OpenSTA times the mapped netlist against a virtual clock (`sta/worst_path.tcl`). Each row gives the cells of each type that the design mapped to and the arrival time of the worst path as OpenSTA reports it, with inputs driven by a 100 ps ramp and outputs loaded with 5 fF. The command in each row made its figures, and `synth/mapping_report.sh` wrote this report from them. `make mapping` runs both, and neither tool printed a warning or an error.

| Library | Corner | Cells | Cells by type | Worst path | Arrival (ns) | Command |
|---|---|---:|---|---|---:|---|
| sky130_fd_sc_hdll | tt_025C_1v80 | 54 | a21oi_2 7, inv_8 18, nand2_1 18, nand3_1 2, o22ai_1 2, xnor2_1 7 | b[0] to equal | 0.9764 | `synth/map_library.sh tests/cases/mapping/adder_comparator.v adder_comparator build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80.lib build/mapping/sky130_fd_sc_hdll/tt_025C_1v80` |
| sky130_fd_sc_hdll | tt_025C_1v80_random_10y | 54 | a21oi_2 7, inv_8 18, nand2_1 18, nand3_1 2, o22ai_1 2, xnor2_1 7 | b[0] to equal | 1.0171 | `synth/map_library.sh tests/cases/mapping/adder_comparator.v adder_comparator build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_random_10y.lib build/mapping/sky130_fd_sc_hdll/tt_025C_1v80_random_10y` |
| sky130_fd_sc_hdll | tt_025C_1v80_sleep_10y | 54 | a21oi_2 7, inv_8 18, nand2_1 18, nand3_1 2, o22ai_1 2, xnor2_1 7 | b[0] to equal | 1.0186 | `synth/map_library.sh tests/cases/mapping/adder_comparator.v adder_comparator build/lib/sky130_fd_sc_hdll/idle_stress__tt_025C_1v80_sleep_10y.lib build/mapping/sky130_fd_sc_hdll/tt_025C_1v80_sleep_10y` |
| sky130_fd_sc_hd | tt_025C_1v80 | 54 | a21oi_2 7, inv_8 18, nand2_1 18, nand3_1 2, o22ai_1 2, xnor2_1 7 | b[0] to equal | 0.9014 | `synth/map_library.sh tests/cases/mapping/adder_comparator.v adder_comparator build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80.lib build/mapping/sky130_fd_sc_hd/tt_025C_1v80` |
| sky130_fd_sc_hd | tt_025C_1v80_random_10y | 54 | a21oi_2 7, inv_8 18, nand2_1 18, nand3_1 2, o22ai_1 2, xnor2_1 7 | b[0] to equal | 0.9393 | `synth/map_library.sh tests/cases/mapping/adder_comparator.v adder_comparator build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_random_10y.lib build/mapping/sky130_fd_sc_hd/tt_025C_1v80_random_10y` |
| sky130_fd_sc_hd | tt_025C_1v80_sleep_10y | 54 | a21oi_2 7, inv_8 18, nand2_1 18, nand3_1 2, o22ai_1 2, xnor2_1 7 | b[0] to equal | 0.9407 | `synth/map_library.sh tests/cases/mapping/adder_comparator.v adder_comparator build/lib/sky130_fd_sc_hd/idle_stress__tt_025C_1v80_sleep_10y.lib build/mapping/sky130_fd_sc_hd/tt_025C_1v80_sleep_10y` |
