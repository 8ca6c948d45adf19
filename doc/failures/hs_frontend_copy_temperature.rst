Temperature drift of the vbn copy in the hs_frontend trim
=========================================================

The unit-count trim copies the NMOS unit of hs_bias with MNR (W 2 um, L
2 um) under a self-cascode MKR whose gate is vbn. MKR holds the drain of
MNR one VGS of MKR below vbn, 0.20 V below it at -40 C and 0.055 V below
it at 125 C at tt, while the unit in hs_bias sits at vbn. The copy
therefore loses current to the drain-induced barrier lowering of a 2 um
device, and loses more when cold. The gain from the core current of hs_bias
to the unit current at code 32 rose by 15 % from -40 C to 125 C at tt
(0.849, 0.908, 0.980). The front end before the unit-count trim fell by
5 % over the same range (1.029, 0.994, 0.979), and the transfer constants
in model/transfer.json were fitted on that front end. With the new drift
the model bench at fast_hot reads 3.33 C of fine error after trim, at
124 C, against the 2.5 C of its row (`signoff sim signoff/hatsense.toml
model --corner fast_hot`, schematic, private operating points for the gain).

A replica stack gives MKR a gate one VGS above vbn. Nine PMOS units of pa
and two more that trim3 switches off with the diode group of pa feed a third
of the current of MNR, whatever the code, into an NMOS diode at the current
density of the unit of hs_bias and a diode at the density of MKR. The gain
then stays within 0.5 % from -40 C to 125 C. The copy loses no current, so
the unit current rises by 13 % at tt and 26 % at slow_cold (trim_steps
bench, schematic). The unit sources and the diode vgp alone would then draw
about 1.4 uA more at tt, against 0.9 uA of margin on the 40 uA supply
limit, and nc rises to 0.73 V at slow_cold, where the NMOS switches of the
fine bits no longer pass. This fix was therefore not taken. It needs the output counts lowered by about 12 % and the counts
balanced again, and the transfer constants fitted again on the result
(`make transfer`).
