# Index grid of the side-state test in ns (slews) and pF (loads): two kit points of each axis

[sky130_fd_sc_hd__mux2i_1]
slews = [0.01, 0.0531329]
loads = [0.0005, 0.00257976]
