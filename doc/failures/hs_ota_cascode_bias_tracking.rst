hs_ota: diode cascode bias pushed the mirror cascode into triode
==================================================================

With the PMOS mirror in place, the PMOS cascode gate came from a long diode-connected PMOS (w = 1 um, l = 4 um). Its gate voltage rose faster with temperature than that of the cascode, so the folding devices got 0.33 V at fast_hot against 0.22 V at tt. The diode-side PMOS cascode was left with 0.12 V against a Vdsat of 0.155 V (operating point of hs_ota, fast_hot, schematic).

The diode was replaced by a replica of the cascode at the same current density, with its source 190 kohm of rppd below VDD. The folding devices now see 0.17 V at slow_cold, 0.22 V at tt and 0.28 V at fast_hot, and every cascode stays in saturation.
