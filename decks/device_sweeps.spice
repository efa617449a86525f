* idle-stress current and capacitance sweeps of {{device}} at {{condition}}
{{models}}
.include "{{options}}"
.temp {{temperature}}

* Gate, source and body, shared by every copy
Vg g 0 0
Vs s 0 0
Vb b 0 {{body}}

* Vds levels and device copies
* The drains of each Vds level follow the source on its normal-mode side. Each level has three
* copies, each excited at one terminal for AC, and the copy excited at the gate gives the currents.
{{copies}}

.control
set num_threads=1
set filetype=binary
set appendwrite

* Currents: Vg inner, Vs outer, every Vds level at once
* A save list keeps each write short; naming the vectors in every write costs half a second an AC point.
save {{current_vectors}}
dc vg {{low}} {{high}} {{current_step}} vs {{low}} {{high}} {{current_step}}
write dc.raw
destroy all
delete all
echo "currents done"

* Capacitances: one AC point for each gate and source level, Vs inner
* The source level at the body's rail is taken 1 uV on the reverse side, because the junction
* capacitance jumps where it turns forward and rounding would pick either side.
save {{charge_vectors}}
let ig = 0
while ig < {{charge_count}}
  let is = 0
  while is < {{charge_count}}
    alter vg dc = {{low}} + {{charge_step}} * ig
    let level = {{low}} + {{charge_step}} * is
    if abs(level - {{body}}) < 1e-9
      let level = {{body}} + {{reverse}}
    end
    alter vs dc = $&level
    ac lin 1 {{frequency}} {{frequency}}
    write ac.raw
    destroy all
    let is = is + 1
  end
  let ig = ig + 1
end
echo "capacitances done"
quit
.endc
.end
