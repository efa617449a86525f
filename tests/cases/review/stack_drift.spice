* idle-stress review case S1: nand3_1 stack nodes with A=0 B=1 C=0 at 25 C and at 125 C
* A template: ReviewCases.StackNodesDrainAtMissionTemperature fills in the models and paths.
{{models}}
.include "{{netlist}}"
.include "{{options}}"
.temp 25

* Cell, supplies and the held inputs
Xdut A B C 0 0 vdd vdd Y sky130_fd_sc_hd__nand3_1
Vdd vdd 0 1.8
VA A 0 0
VB B 0 1.8
VC C 0 0

* Both stack nodes start at 1.2 V
.ic v(xdut.a_193_47#)=1.2 v(xdut.a_109_47#)=1.2

.control
set num_threads=1
foreach celsius 25 125
  option temp=$celsius
  tran 10n 10u uic
  meas tran upper find v(xdut.a_193_47#) at=10u
  meas tran lower find v(xdut.a_109_47#) at=10u
  let stress = 1.8 - lower
  echo "stack $celsius C: upper node $&upper V, lower node $&lower V, middle nfet stress $&stress V after 10 us"
  destroy all
end
quit
.endc
.end
