# Twin cells

`idle-stress netlist` looks up every cell of `config/cells.toml` in the kit netlist of each library. A cell that a library lacks gets no netlist in that library and is marked missing here.

| Cell | Built | sky130_fd_sc_hdll | sky130_fd_sc_hd | Twin |
|---|---|---|---|---|
| nand3_1 | now | present | present | yes |
| inv_8 | now | present | present | yes |
| xnor2_1 | now | present | present | yes |
| mux2i_1 | now | present | present | yes |
| nand2_1 | now | present | present | yes |
| buf_4 | now | present | present | yes |
| o22ai_1 | now | present | present | yes |
| a21oi_2 | now | present | present | yes |

Every cell has its twin.
