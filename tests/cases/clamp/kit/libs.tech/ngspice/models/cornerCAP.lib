.LIB cap_typ
.param cap_carea = 1E-15
.param cap_cpara  = 1.0

.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1E-15
.param cap_cpara  = 0.9

.include capacitors_mod.lib
.ENDL cap_bcs

.LIB cap_wcs
.param cap_carea = 1.1*1E-15
.param cap_cpara  = 1.1

.include capacitors_mod.lib
.ENDL cap_wcs
