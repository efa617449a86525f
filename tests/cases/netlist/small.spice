* Small SPICE cells for the netlist tests, in the kit's ngspice form
.subckt test_spice__nand2_2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_27_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
