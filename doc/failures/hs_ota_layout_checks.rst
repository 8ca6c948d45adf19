hs_ota: first layouts failing LVS and DRC
=========================================

The Magic script met these failures before the cell passed, each found with
`signoff extract` (LVS) or `signoff run --only drc` on signoff/hs_ota.toml.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - most terminals on nets of their own
     - magic::gencell places a new instance by its corner, not its origin
     - each device cell is placed again with getcell at its origin
   * - no rppd in the layout
     - Magic writes no EXTBlock (111/0), and the serpentine drawn by the
       generator extracted with both ends on one net
     - layout/add_extblock.py copies PolyRes to EXTBlock, and each resistor
       is an even number of straight segments joined in Metal2
   * - four cap_cmim where the schematic has one
     - the array generator joins the plates of each column only
     - TopMetal1 straps and a Metal4 bar join the top plates, a Metal5 bar
       the bottom plates
   * - pSD.i at every PMOS
     - with a gate contact at one end only, the n-well ring comes too close
       to the gate
     - every PMOS has gate contacts at both ends
   * - M3.d, Cnt.c, Cnt.g2
     - Metal3 landing pads of 0.09 um2, substrate ties painted as contacts
       only
     - 0.4 um pads, ties of diffusion with the contacts held 0.2 um inside
   * - LU.b at the sinks and the tail
     - NMOS more than 20 um from the outer tie ring
     - substrate ties along both edges of the routing channel and under the
       lower row, and each input device in 24 um pieces
   * - TV1.d, TM1.b at the capacitor straps
     - TopMetal1 no wider than the TopVia1 area, and notches in a shared bar
     - one 2.9 um TopMetal1 pad a column over its own via
