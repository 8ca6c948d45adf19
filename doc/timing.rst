Simulation time of the macro
============================

The whole-circuit benches (mod_run, mod_sweep, supply, and settings_check
outside CI) simulate the macro with about 560 devices: hs_ctrl's kit cells
(about 320), the five analog leaves, and the bench's clock drivers and the
decimation flip-flop that loads bs. About 90 % of the time goes into device
evaluation, so the time of a run follows the number of time points.

How a run is made
-----------------

benches/macro.py runs the macro in parts. The first part ramps the supply
from zero with steps of 2 ns or less and ends 0.25 us before the first clock
edge. Every later part covers 20 clock cycles and ends in the middle of a
ph2, when no logic switches. It saves every node voltage with ngspice's
wrnodev, and the next part starts from those voltages, which its operating
point holds as initial conditions. Each part has its own PWL clock and
breakpoint grid, so no source list is longer than 20 cycles.

The first try of a part uses second-order gear, reltol 1e-3, a 20 ns step
cap, and a breakpoint grid that steps 1 ns for 24 ns after each clock edge
and 2 ns from there to 64 ns after a rising edge. ngspice limits the first
step after every breakpoint to a tenth of the gap to the next one, so most
time points of a cycle sit in these windows. A part that stops on "timestep
too small" runs again from the same saved state, on a 0.5 ns grid with a
shorter step cap and with breakpoints every 0.05 ns from 20 ns before the
time at which it stopped to 10 ns after it. Up to six tries are made.

Where the points go
-------------------

Time points of one cycle, counted on part 3 of mod_run at tt with the drawn
quantizer and a 1 ns grid over the whole 64 ns after a rising edge (signoff
sim of mod_run, extracted hs_quant and hs_ota):

.. list-table::
   :header-rows: 1

   * - Time after the rising edge
     - Points a cycle
   * - 0 ns to 24 ns
     - 134
   * - 24 ns to 64 ns (the quantizer's decision)
     - 190
   * - 500 ns to 524 ns (after the falling edge)
     - 148
   * - the rest of the cycle
     - 62
   * - whole cycle
     - 534

The grid from 24 ns to 64 ns now steps 2 ns, which takes about half of its
190 points.

Times of the runs
-----------------

@TIMES@
