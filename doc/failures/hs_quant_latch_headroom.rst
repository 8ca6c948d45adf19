Latch pull-down short of headroom at slow_cold
==============================================

With the cross-coupled NMOS at 2 um by 2 um, quant_decide at slow_cold and
common mode 0.2 V (schematic) showed the losing node rising to 0.43 V before
it was pulled down. The tail sits at only 0.42 V there, and the latch NMOS
needs about 0.43 V of gate drive for 1.5 uA at ss and -40 C, so regeneration
started only when both nodes were almost at the tail.

The latch devices were made 4 um by 1 um. Four times the W/L lowers the gate
voltage they need by about 40 mV at -40 C, and the gate area, and with it the
offset share of the latch, stays the same.
