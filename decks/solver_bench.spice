* idle-stress solver bench reference: {{cell}}, {{label}}
{{models}}
.include "{{netlist}}"
.include "{{options}}"

* Cell, supplies, the window's inputs and the fanout-of-four load
Xdut {{ports}} {{cell}}
Vdd vdd 0 {{vdd}}
{{sources}}
{{loads}}

.control
set num_threads=1
save {{nodes}}
tran {{step}} {{end}} 0 {{step}}
write {{raw}} {{nodes}}
quit
.endc
.end
