* made-up combined library for the model section tests, in the layout of the kit's

* typical corner
.lib tt
.param insh_corner=1
.include continuous/parameters_tt.spice

* the model files
.include continuous/models_fet.spice
.include "continuous/models_other.spice"
.endl tt

* slow corner
.lib ss
.param insh_corner=2
.include continuous/parameters_ss.spice
.include continuous/models_fet.spice
.endl ss

.lib nofet
.include continuous/parameters_tt.spice
.endl nofet

.lib twofet
.include continuous/models_fet.spice
.include continuous/models_fet.spice
.endl twofet

.lib twice
.include continuous/models_fet.spice
.endl twice

.lib twice
.include continuous/models_fet.spice
.endl twice

.lib open
.include continuous/models_fet.spice
