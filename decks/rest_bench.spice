* idle-stress {{purpose}} of {{cell}}
{{models}}
.include "{{netlist}}"
.include "{{options}}"

* Cell and supplies
Xdut {{ports}} {{cell}}
Vvpwr VPWR 0 {{vdd}}
Vvgnd VGND 0 0
Vvpb VPB 0 {{vdd}}
Vvnb VNB 0 0

* Inputs and load
{{input_sources}}
Cload {{output}} 0 1f

.control
set num_threads=1
{{points}}
quit
.endc
.end
