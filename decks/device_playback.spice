* idle-stress playback of {{device}} at {{condition}}
{{models}}
.include "{{options}}"

* Bias nodes, shared by the three copies
Vg g 0 0
Vd d 0 0
Vs s 0 0
Vb b 0 {{body}}

* Copy driven at the gate
Xatg atg_d atg_g atg_s atg_b {{model}} {{parameters}}
Vatg_g atg_g g dc 0 ac 1
Vatg_d atg_d d 0
Vatg_s atg_s s 0
Vatg_b atg_b b 0

* Copy driven at the drain
Xatd atd_d atd_g atd_s atd_b {{model}} {{parameters}}
Vatd_g atd_g g 0
Vatd_d atd_d d dc 0 ac 1
Vatd_s atd_s s 0
Vatd_b atd_b b 0

* Copy driven at the source
Xats ats_d ats_g ats_s ats_b {{model}} {{parameters}}
Vats_g ats_g g 0
Vats_d ats_d d 0
Vats_s ats_s s dc 0 ac 1
Vats_b ats_b b 0

* Echo fifteen digits rather than six, so that the four currents still balance to a femtoampere
.control
set num_threads=1
set csnumprec=15
{{points}}
quit
.endc
.end
