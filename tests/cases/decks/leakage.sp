* idle-stress leakage of nokit__nand3_1 in every input state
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

* Inputs, set per state below
VA A 0 pwl(0 0)
VB B 0 pwl(0 0)
VC C 0 pwl(0 0)


.control
set num_threads=1
alter @VA[pwl] = [ 0 0 ]
alter @VB[pwl] = [ 0 0 ]
alter @VC[pwl] = [ 0 0 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 0 $&power"
destroy all
alter @VA[pwl] = [ 0 0 ]
alter @VB[pwl] = [ 0 0 ]
alter @VC[pwl] = [ 0 1.8 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 1 $&power"
destroy all
alter @VA[pwl] = [ 0 0 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 0 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 2 $&power"
destroy all
alter @VA[pwl] = [ 0 0 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 3 $&power"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 0 ]
alter @VC[pwl] = [ 0 0 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 4 $&power"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 0 ]
alter @VC[pwl] = [ 0 1.8 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 5 $&power"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 0 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 6 $&power"
destroy all
alter @VA[pwl] = [ 0 1.8 ]
alter @VB[pwl] = [ 0 1.8 ]
alter @VC[pwl] = [ 0 1.8 ]
op
let power = -(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb) + v(A)*i(VA) + v(B)*i(VB) + v(C)*i(VC))
echo "state 7 $&power"
destroy all

quit
.endc
.end
