hs_frontend trim bent at high codes
===================================

In the first trim sweep at tt (all 64 codes, operating points), the scale fell up to 1.6 % below 1.025^(code-32) at the top codes while the low codes fit within 0.4 %.

The stage C mirror (MNB to MNC0) used L 2 um NMOS. Its output drain sits at the unit gate voltage, 0.5 V above the diode, and DIBL made the mirror gain fall from 1.32 to 1.23 as the stage current doubled. MNB, MNC0 and MNC1 are now L 8 um, and the sweep's worst error is 0.72 % with steps of 2.23 % to 2.87 % (schematic). The rest of the error is the unit-to-diode mirror of stage C, whose gain still falls slightly with current, so codes 24 to 31 sit high and codes 48 to 63 low.
