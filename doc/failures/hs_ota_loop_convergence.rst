hs_ota: no operating point in ota_loop at slow_cold
===================================================

With the input pair widened to 64 um or more a side, ota_loop stopped at
slow_cold before any AC analysis: gmin stepping, source stepping and the
transient operating point all ended in NaN. Run alone, only the reset
configuration failed, and ota_offset, which closes the same loop through the
reset switch, converged at slow_cold with every device in saturation. Nodesets
on vint, the folding nodes and the tail, a smaller inductor and more
iterations did not help.

Two changes together made it converge: each input side is drawn as two
48u/2u devices rather than one of 96 um, and the deck shunts every node with
1e14 ohm (option rshunt), which draws 10 fA at 1 V. The split devices
without the shunt still failed. The shunt with one 96 um device a side
converged with 14 compensation units but not with 18, so the convergence
stays fragile and is worth checking after every change of the cell.
