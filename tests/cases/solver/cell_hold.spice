* idle-stress solver case: {{cell}} with its inputs held, at {{temperature}} C
* A template: StoredTables.* fill in the models, paths, sources and the nodes to print.
{{models}}
.include "{{netlist}}"
.include "{{options}}"
.temp {{temperature}}

* Cell, supplies and the held inputs
Xdut {{ports}} {{cell}}
Vdd vdd 0 {{vdd}}
{{sources}}

* The inner nodes' start for the transient: the operating point with these nodes held there
.ic {{start}}

.control
set num_threads=1
* The settled state
op
{{settled}}
destroy all
* The transient from the start, read at its end
tran 10n {{end}}
{{held}}
quit
.endc
.end
