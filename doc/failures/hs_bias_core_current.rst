hs_bias core current above its design value
===========================================

The first core, with a plain NMOS mirror under the PMOS pair (1x side W 10 um, L 1 um), ran at 1.36 times n·VT·ln 8/R in a tt operating point at 27 C. The bias_startup check allows 20 %.

Two causes were found. The unit NMOS (W 2 um, L 2 um) on the high-drain side carried 30 % more current than the diode side, because its drain sat 0.6 V higher and DIBL is strong at this length. The 1x PMOS was also in moderate inversion, which adds to the gate-voltage difference.

The NMOS mirror now has cascodes (MN1C, MN2C) that hold both drains at the diode voltage, and the 1x PMOS is W 40 um, L 1 um. The ratio is 1.04 at tt, 1.03 at slow_cold and 1.03 at fast_hot in bias_startup (schematic).
