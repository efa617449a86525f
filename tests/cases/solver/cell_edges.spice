* idle-stress solver case: {{cell}} switching, at {{temperature}} C
* A template: StoredTables.* fill in the models, paths, sources, load and nodes to save.
{{models}}
.include "{{netlist}}"
.include "{{options}}"
.temp {{temperature}}

* Cell, supplies, the inputs' ramps and the output load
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
