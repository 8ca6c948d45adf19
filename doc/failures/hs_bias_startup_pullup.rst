hs_bias start-up branch did not turn off
========================================

The first start-up pulled its sense node up with a PMOS of W 0.15 um, L 40 um and gate at VSS. In a 1 us ramp at tt that device alone carried 143 nA, 14 % of the core current, and the start-up transistor MSTART (W 0.5 um, L 1 um) leaked 22 nA at fast_hot with its gate at 0 V.

A static pull-up under 1 % of the core at fast_hot is too weak to be useful at slow_cold, so none is used. CSU (100 fF cap_cmim) lifts the sense node with the supply ramp, and MSENSE, a unit NMOS on vbn, holds it at VSS once the core runs. MSTART is now W 0.3 um, L 10 um. Its share of the core current at the end of bias_startup is 0.004 % at tt, under 0.0001 % at slow_cold and 0.25 % at fast_hot (schematic).

Note that a start-up fed only by the supply ramp relies on leakage to restart after a brown-out that does not take the supply near 0 V.
