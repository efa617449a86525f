* idle-stress test library, written in the form of the kit's combined model library
* The files that its sections include are never read: the tests only check which of them a deck loads.
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include "continuous/parameters_res_nom.spice"

* Include the model files
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.inc continuous/parameters_fet_ss.spice
.include continuous/models_fet.spice
.endl ss

.lib nested
.include continuous/models_fet.spice
.lib other.spice tt
.endl nested

.lib unended
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
