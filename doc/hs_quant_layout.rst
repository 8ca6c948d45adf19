Layout of hs_quant
==================

The quantizer is drawn by layout/hs_quant.tcl, a Magic script that places
the kit's generated MOS devices in one row and routes them on Metal3 tracks.
You build it with ``make layout``, which writes build/layout/hs_quant.gds.
Its own sign-off is ``signoff run signoff/hs_quant.toml``, which checks DRC
with the kit's KLayout deck, matches the layout against the schematic
netlist build/lvs/hs_quant.spice, and simulates quant_decide on the
extracted netlist.

.. image:: hs_quant_layout.png

The row holds, from left to right, the columns that join the two routing
channels, the NMOS devices (clock inverter, reset, latch, restore pull-downs
and output inverters), the four input halves, and the PMOS devices in one
n-well tied to VDD (tail, clock inverter, precharge, keepers and output
inverters). Gates run up to the upper channel and drains, sources and well
taps run down to the lower one. A substrate-tie ring on Metal1 surrounds the
cell and is tied to VSS. Every port is labelled on its Metal3 track, and so
are tail, dp and dn, which the benches probe.

Input pair
----------

Each input PMOS of the schematic is split into two halves of w = 5 um in two
fingers. The halves are placed A B B A (MIP1, MIN1, MIN2, MIP2) at a pitch
of 6.9 um, so both inputs share one centroid. Each half has its own n-well
and its own tap strip below the device, and that well is the input net. The
kit's rules ask for 1.8 um of p-well between wells on different nets, and
2 um is drawn.

Matching of dp and dn
---------------------

The body-driven pair moves the current of one side by only about 1.6 % for
a 5 mV input, so a difference of 3 % in the capacitance of dp and dn already
acts as an input offset of about 10 mV. The dp and dn tracks therefore run
side by side with quiet tracks beside them (VSS and VDD below the row, VSS
and a VSS shield above it) over the whole length of the cell. They have the
same span, and each dp line runs on past its own track as far as the dn
lines do. The extracted wiring capacitance is 27.6 fF on dp and 28.0 fF on
dn.

Kit generator
-------------

The devices are generated with no gate via and no guard ring, because the
generator's own gate vias and, at w = 0.3 um, its top gate contact break the
Metal1 and Metal2 spacing rules. The script contacts each gate with a metal
strip and a via 0.45 um above the contact instead, draws its own poly
contact for w = 0.3 um, and lengthens the narrow drain and source metal to
the minimum area.

Results
-------

Figures of ``signoff run signoff/hs_quant.toml`` and of ``signoff sim``,
all on the extracted layout unless the row says schematic.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
     - Run
   * - DRC (kit's KLayout deck)
     - no violation
     - sign-off run
   * - LVS
     - 23 devices and 8 ports match
     - sign-off run
   * - Planted fault merged_nwells (one n-well over the input quad)
     - caught by LVS, inp and inn shorted
     - sign-off run
   * - quant_decide wrong decisions, 1.08 V, -40 and 125 C
     - 0 at tt, slow_cold and fast_hot
     - sign-off run
   * - quant_decide wrong decisions at 0.2 V common mode
     - 0 at every corner
     - sign-off run
   * - quant_decide forward bias at the corner's supply, worst of -40 and 125 C
     - 135.0 mV (tt), 172.4 mV (slow_cold), 96.4 mV (fast_hot)
     - signoff sim with the layout key added to hatsense.toml
   * - quant_offset, nominal devices, tt
     - -2 mV with the bench's 2 mV steps, -1.5 mV with 0.5 mV steps (schematic 0 mV)
     - signoff sim of an own configuration outside signoff/, the finer ramp in a copy of the deck
   * - quant_offset, 30 samples, tt
     - sigma 8.52 mV (schematic 7.01 mV)
     - signoff sim of an own configuration outside signoff/
   * - ota_loop with the quantizer as load, tt
     - 67.4 dB, 60.6 degrees
     - signoff sim with the layout key added to hatsense.toml
   * - Cell area
     - 2067 um2 (84.5 um by 24.5 um)
     - sign-off run

Magic's extraction rules for this kit leave out the capacitance of an
n-well to the substrate, so the extracted netlist has no well capacitance on
inp and inn. The schematic carries an estimate of 10 fF on each input (CWP
and CWN), which the LVS netlist leaves out, and spice/hatsense.spice adds the
same estimate on vint and vq for the whole-circuit benches. With it, and
with the breakpoint grid reaching over the drawn quantizer's later decision,
mod_run converts at every corner with the drawn cell (see the design failure
note "Whole-circuit run at slow_cold with the drawn hs_quant" and the
README's results).

Figures
-------

``make figures`` runs doc/figures.sh, which draws doc/hs_quant_schematic.png
from xschem/hs_quant.sch (xschem's SVG, converted with cairosvg) and
doc/hs_quant_layout.png from build/layout/hs_quant.gds (KLayout with the
kit's layer colours, by doc/layout_png.py). Both pictures are generated, and
you remake them after every change to the schematic or the script.
