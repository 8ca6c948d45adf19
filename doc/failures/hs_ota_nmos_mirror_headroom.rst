hs_ota: NMOS cascode mirror out of saturation at fast_hot
========================================================

The first cut of hs_ota had the single-ended mirror at the bottom (NMOS low-voltage cascode mirror) and vbp units as folding sources. In ota_loop (schematic) the DC gain was 57.6 dB at slow_cold and 50.7 to 55.5 dB at fast_hot over four mirror sizes, against 55 dB.

The long-channel NMOS threshold is about 0.15 V at 125 C, so the mirror gate voltage cannot exceed the mirror drain voltage plus the Vdsat of the diode-side cascode. Either the mirror devices or that cascode sat in triode, with gds up to 5 uS.

The mirror was moved to the PMOS folding devices, whose threshold leaves room at every corner. The NMOS branch sinks are now fixed vbn units, and both cascode gates come from a replica of the cascode over an rppd resistor, so the mirror and sink drain voltages are PTAT drops that follow the bias current.
