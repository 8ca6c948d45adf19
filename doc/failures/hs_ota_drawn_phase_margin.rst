hs_ota: phase margin of the drawn cell under 55 degrees
=======================================================

The first layout that passed DRC and LVS gave 55.3 degrees at tt and 53.7
degrees at fast_hot in ota_loop on the extracted netlist, against 60.6 and
58.2 degrees on the schematic with sixteen compensation units. The reset
configuration was the lowest, as on the schematic.

Runs of the extracted netlist at fast_hot with parts of its capacitance taken
out showed where the loss came from:

- With no wiring capacitance at all the margin was 56.9 degrees. The rest of
  the loss comes from the drawn devices themselves: every device is a single
  finger, so the folding and mirror nodes carry more drain area than the
  two-finger devices of the schematic.
- Taking out only the capacitance of the mirror node (46 fF, half of it to
  VDD through the gate contacts and wiring inside the PMOS n-well rings) also
  gave 56.9 degrees.

Taking each gate from the contact next to the routing channel, so that no gate
strap runs over a device, and spreading the tracks did not move the margin.
Twenty compensation units brought it to 56.9 degrees. The final design instead
takes one tail unit out (six in all), which lowers the crossover in the same
way, keeps sixteen units and the transfer crossover, and gives 56.3 degrees
at fast_hot on the extracted netlist.
