* idle-stress delay and transition, C falling to Y with A&B of nokit__nand3_1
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
VA A 0 pwl(0 1.8)
VB B 0 pwl(0 1.8)
VC C 0 pwl(0 1.8)

Cload Y 0 1f

* Inner nodes as the previous edge left them
.ic v(xdut.n1)=0.61
.ic v(xdut.n2)=0.23


.control
set num_threads=1
alter Cload 5e-16
alter @VC[pwl] = [ 0 1.8 1e-11 1.8 2.25e-11 0 ]
tran 1e-12 3.0525e-09 0 7.63125e-12
meas tran lower0 when v(Y)=0.36 rise=1
meas tran upper0 when v(Y)=1.44 rise=1
let window = abs(upper0 - lower0)
let finemax = 3.125e-13
if window < 1.25e-11
  let finemax = window / 40
end
if finemax < 5e-14
  let finemax = 5e-14
end
let finestop = upper0 + 3 * window + 2e-11
tran $&finemax $&finestop 0 $&finemax
meas tran delay trig v(C) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran lower when v(Y)=0.36 rise=1
meas tran upper when v(Y)=1.44 rise=1
echo "point 0 $&delay $&lower $&upper"
destroy all
alter Cload 2e-14
alter @VC[pwl] = [ 0 1.8 1e-11 1.8 2.25e-11 0 ]
tran 1e-12 4.2225e-09 0 1.055625e-11
meas tran lower0 when v(Y)=0.36 rise=1
meas tran upper0 when v(Y)=1.44 rise=1
let window = abs(upper0 - lower0)
let finemax = 3.125e-13
if window < 1.25e-11
  let finemax = window / 40
end
if finemax < 5e-14
  let finemax = 5e-14
end
let finestop = upper0 + 3 * window + 2e-11
tran $&finemax $&finestop 0 $&finemax
meas tran delay trig v(C) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran lower when v(Y)=0.36 rise=1
meas tran upper when v(Y)=1.44 rise=1
echo "point 1 $&delay $&lower $&upper"
destroy all
alter Cload 5e-16
alter @VC[pwl] = [ 0 1.8 1e-11 1.8 6.35e-10 0 ]
tran 1e-11 3.665e-09 0 1e-11
meas tran lower0 when v(Y)=0.36 rise=1
meas tran upper0 when v(Y)=1.44 rise=1
let window = abs(upper0 - lower0)
let finemax = 1.5625e-11
if window < 6.25e-10
  let finemax = window / 40
end
if finemax < 5e-14
  let finemax = 5e-14
end
let finestop = upper0 + 3 * window + 2e-11
tran $&finemax $&finestop 0 $&finemax
meas tran delay trig v(C) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran lower when v(Y)=0.36 rise=1
meas tran upper when v(Y)=1.44 rise=1
echo "point 2 $&delay $&lower $&upper"
destroy all
alter Cload 2e-14
alter @VC[pwl] = [ 0 1.8 1e-11 1.8 6.35e-10 0 ]
tran 1e-11 4.835e-09 0 1.20875e-11
meas tran lower0 when v(Y)=0.36 rise=1
meas tran upper0 when v(Y)=1.44 rise=1
let window = abs(upper0 - lower0)
let finemax = 1.5625e-11
if window < 6.25e-10
  let finemax = window / 40
end
if finemax < 5e-14
  let finemax = 5e-14
end
let finestop = upper0 + 3 * window + 2e-11
tran $&finemax $&finestop 0 $&finemax
meas tran delay trig v(C) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran lower when v(Y)=0.36 rise=1
meas tran upper when v(Y)=1.44 rise=1
echo "point 3 $&delay $&lower $&upper"
destroy all

quit
.endc
.end
