* idle-stress inner nodes before each measured edge of nokit__nand3_1
.param MC_MM_SWITCH=0
.param corner_factor=1
.include "{root}/tests/cases/spice/continuous/parameters_fet_tt.spice"
.include "{root}/tests/cases/spice/continuous/parameters_res_nom.spice"
.include "{root}/tests/cases/spice/continuous/models_fet.spice"
.include "{root}/tests/cases/decks/nokit__nand3_1.sp"
.include "{root}/decks/options.spice"
.temp 25

* Cell and supplies
Xdut A B C VGND VNB VPB VPWR Y nokit__nand3_1
Vvpwr VPWR 0 1.8
Vvgnd VGND 0 0
Vvpb VPB 0 1.8
Vvnb VNB 0 0

* Inputs and load
VA A 0 pwl(0 0)
VB B 0 pwl(0 0)
VC C 0 pwl(0 0)

Cload Y 0 1f

* Inner nodes as the previous edge left them


.control
set num_threads=1
alter @VA[pwl] = [ 0 1.8 1e-11 1.8 1.1e-10 0 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 5e-12 1.011e-08
meas tran level find v(xdut.n1) at=1.011e-08
echo "node 0 n1 $&level"
meas tran level find v(xdut.n2) at=1.011e-08
echo "node 0 n2 $&level"
destroy all
alter @VA[pwl] = [ 0 0 1e-11 0 1.1e-10 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 5e-12 1.011e-08
meas tran level find v(xdut.n1) at=1.011e-08
echo "node 1 n1 $&level"
meas tran level find v(xdut.n2) at=1.011e-08
echo "node 1 n2 $&level"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 1e-11 1.8 1.1e-10 0 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 5e-12 1.011e-08
meas tran level find v(xdut.n1) at=1.011e-08
echo "node 2 n1 $&level"
meas tran level find v(xdut.n2) at=1.011e-08
echo "node 2 n2 $&level"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 0 1e-11 0 1.1e-10 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 5e-12 1.011e-08
meas tran level find v(xdut.n1) at=1.011e-08
echo "node 3 n1 $&level"
meas tran level find v(xdut.n2) at=1.011e-08
echo "node 3 n2 $&level"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 1e-11 1.8 1.1e-10 0 ]
alter Cload 5e-16
tran 5e-12 1.011e-08
meas tran level find v(xdut.n1) at=1.011e-08
echo "node 4 n1 $&level"
meas tran level find v(xdut.n2) at=1.011e-08
echo "node 4 n2 $&level"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 0 1e-11 0 1.1e-10 1.8 ]
alter Cload 5e-16
tran 5e-12 1.011e-08
meas tran level find v(xdut.n1) at=1.011e-08
echo "node 5 n1 $&level"
meas tran level find v(xdut.n2) at=1.011e-08
echo "node 5 n2 $&level"
destroy all

quit
.endc
.end
