* idle-stress leakage of {{cell}} in every input state
{{models}}
.include "{{netlist}}"
.include "{{options}}"
.temp {{temperature}}

* Cell and supplies
Xdut {{ports}} {{cell}}
Vvpwr VPWR 0 {{vdd}}
Vvgnd VGND 0 0
Vvpb VPB 0 {{vdd}}
Vvnb VNB 0 0

* Inputs, set per state below
{{input_sources}}

.control
set num_threads=1
{{states}}
quit
.endc
.end
