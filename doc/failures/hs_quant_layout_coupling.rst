Latch nodes of the drawn hs_quant loaded unequally
==================================================

The first extracted hs_quant passed DRC and LVS but failed
quantizer_decision_drawn with 12 wrong decisions at every corner
(``signoff run signoff/hs_quant.toml``). It took every decision for dn, and
quant_offset on the extracted netlist at tt found no flip over the whole
ramp of -60 mV to +60 mV. The routing tracks ran in the order
clk_q, reset, dp, dn, sp, sn, so dp coupled 5.8 fF to reset and dn only
0.4 fF, while dn coupled 5.4 fF to sp and dp only 0.4 fF. When reset falls
at the clock edge it pulls dp down before the pair has split the nodes.

The body-driven pair is weak. A 5 mV input moves the current of one side by
only about 1.6 %, so a difference of 3 % in node capacitance already acts
as an input offset of about 10 mV. Moving dp and dn side by side between
quiet tracks left an offset of -10 mV, with dp still 1.2 fF heavier where
its neighbouring supply tracks stopped short.

The tracks beside dp and dn (VSS, VDD and a VSS shield above dn) now run the
whole length of the cell, dp and dn have the same span in both channels, and
every dp line runs on to the dn track as far as a dn line runs past the dp
track. The extracted dp and dn then carry 27.6 fF and 28.0 fF of wiring.
quant_offset on the extracted netlist at tt gives -2 mV (the ramp's step),
and -1.5 mV with a ramp of 0.5 mV a cycle in a copy of the deck.
quantizer_decision_drawn has no wrong decision at any corner.
