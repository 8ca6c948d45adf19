* Test case: the form of a capacitor corner library, with made-up numbers

.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0

.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 2*1.5E-15
.param cap_cpara  = 1.1

.include capacitors_mod.lib
.ENDL cap_wcs
