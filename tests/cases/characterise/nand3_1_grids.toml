# Index grid of hd nand3_1 on the kit's four slews and four loads. sky130_fd_sc_hd__nand3_1.json beside it was
# written from it by idle-stress characterise --library sky130_fd_sc_hd --cells nand3_1 --grids THIS_FILE
# --runs build/runs, on the netlists of make all.
[sky130_fd_sc_hd__nand3_1]
slews = [0.01, 0.122474, 0.650743, 1.5]
loads = [0.0005, 0.00332088, 0.0220565, 0.146494]
