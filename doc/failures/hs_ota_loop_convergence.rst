hs_ota: no operating point in ota_loop at slow_cold
===================================================

With the input pair widened to 64 um or more a side, ota_loop stopped at
slow_cold before any AC analysis: gmin stepping, source stepping and the
transient operating point all ended in NaN. Run alone, only the reset
configuration failed, and ota_offset, which closes the same loop through the
reset switch, converged at slow_cold with every device in saturation. Nodesets
on vint, the folding nodes and the tail, a smaller inductor and more
iterations did not help.

Each input side is now drawn as two 48u/2u devices rather than one of 96 um,
and the deck shunts every node with a large resistance (option rshunt). The
split devices without the shunt still failed. A shunt of 1e14 ohm held on the
schematic but not on the first extracted netlist, so it is 1e12 ohm. At
1e10 ohm the gain fell by 1.3 dB, so 1e12 ohm leaves the figures alone. The
convergence stays fragile and is worth checking after every change of the
cell or of the blocks around it.
