Kit MOS generator and the DRC deck in hs_quant
==============================================

The first layout of hs_quant used the kit's Magic MOS generator with gate
vias, a guard ring on each input half and the gate contact on top only. The
kit's KLayout deck then reported, through ``signoff run --only drc,lvs``:

======  =====  ==========================================================================
rule    count  cause
======  =====  ==========================================================================
M2.b    64     the generator's gate via metal sits 0.15 um from its own drain and source via metal
pSD.i   8      with the guard ring and no bottom gate contact, pSD encloses the gate by under 0.3 um
NW.b1   3      wells on different nets need 1.8 um of p-well between them, not 0.62 um
M1.b    8      at w = 0.3 um the top gate contact sits 0.16 um from the drain and source metal
M1.d    8      at w = 0.3 um the drain and source metal is under 0.09 um2
======  =====  ==========================================================================

The devices are now generated with no gate via and no guard ring. Each gate
is contacted by its own metal strip and via 0.45 um above the contact, and a
w = 0.3 um device gets its own poly contact higher up. Its source and drain
metal is lengthened below the device. Each input half gets an n-well and a
tap strip drawn by the script, 2 um from the next well. DRC is then clean.
