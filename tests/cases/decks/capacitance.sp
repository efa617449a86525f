* idle-stress input pin charge of nokit__nand3_1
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
alter @VA[pwl] = [ 0 0 1e-11 0 2.25e-11 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 1e-12 3.0525e-09 0 7.63125e-12
let charge = integ(-i(VA))
let total = charge[length(charge) - 1]
echo "charge 0 $&total"
destroy all
alter @VA[pwl] = [ 0 1.8 1e-11 1.8 2.25e-11 0 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 1e-12 3.0525e-09 0 7.63125e-12
let charge = integ(-i(VA))
let total = charge[length(charge) - 1]
echo "charge 1 $&total"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 0 1e-11 0 2.25e-11 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 1e-12 3.0525e-09 0 7.63125e-12
let charge = integ(-i(VB))
let total = charge[length(charge) - 1]
echo "charge 2 $&total"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 1e-11 1.8 2.25e-11 0 ]
alter @VC[pwl] = [ 0 1.8 ]
alter Cload 5e-16
tran 1e-12 3.0525e-09 0 7.63125e-12
let charge = integ(-i(VB))
let total = charge[length(charge) - 1]
echo "charge 3 $&total"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 0 1e-11 0 2.25e-11 1.8 ]
alter Cload 5e-16
tran 1e-12 3.0525e-09 0 7.63125e-12
let charge = integ(-i(VC))
let total = charge[length(charge) - 1]
echo "charge 4 $&total"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 1e-11 1.8 2.25e-11 0 ]
alter Cload 5e-16
tran 1e-12 3.0525e-09 0 7.63125e-12
let charge = integ(-i(VC))
let total = charge[length(charge) - 1]
echo "charge 5 $&total"
destroy all

quit
.endc
.end
