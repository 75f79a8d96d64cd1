* models.lib.spice : small .lib library for the section reader tests

.lib tt
.param corner_factor=1
.include fet_tt.spice
.include res_nom.spice
.include "rescap/typical.spice"
.endl tt

.lib ss
.param corner_factor=1
.include fet_ss.spice
.include res_nom.spice
.include "rescap/typical.spice"
.endl ss

.lib hh
.param corner_factor=1
.include fet_tt.spice
.include res_high.spice
.include "rescap/high.spice"
.endl hh

.lib nested
.lib sub/other.lib.spice inner
.include fet_tt.spice
.endl nested

.lib open
.include fet_tt.spice
