Simulation time of the macro
============================

The whole-circuit benches (mod_run, mod_sweep, supply, and settings_check
outside CI) simulate the macro with about 620 devices: hs_ctrl's kit cells
(about 330), the five analog leaves with hs_quant and hs_ota extracted, and
the bench's clock drivers and the decimation flip-flop that loads bs. About 90 % of the time goes into device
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

Wall times of the whole-circuit runs in the sign-off run of ``.ci/run`` on a
clean clone of commit 99383be, with hs_quant and hs_ota extracted. All the
benches of the three configurations ran side by side, and ``make
crossings`` and ``make settings`` shared the 8 cores for most of that time.
The points a cycle count every try, the failed ones too.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Points a cycle
     - CPU time a cycle
     - Parts that stopped in their first try
   * - mod_run at tt, 4 settling and 200 converting cycles
     - 22 min
     - 529
     - 6.3 s
     - 1 of 12
   * - mod_run at slow_cold
     - 30 min
     - 700
     - 6.6 s
     - 5 of 12
   * - mod_run at fast_hot
     - 23 min
     - 489
     - 6.7 s
     - 0 of 12
   * - mod_sweep, five runs of 64 cycles side by side
     - 14 min
     - -
     - -
     - 3 of 25
   * - supply, 29 cycles
     - 7 min
     - -
     - -
     - 0 of 3

The whole of ``.ci/run`` took 32 minutes there, and 33 minutes alone on the
machine on a clean clone of commit 8c10696, with the same figures and the
same parts retried. A cycle of the macro costs about
6.5 s of CPU time while every core is busy.

``make conversion`` on a clean clone of commit 1ae16a1, alone on the machine,
took 18.6 minutes, netlisting and drawing included, and 5.2 s of CPU time a
cycle (529 points a cycle, one of 12 parts retried). That misses both the
3 s a cycle and the 10 minutes that the review of the first landing asked
for. The drawn cells add to the cost of every point: the extracted hs_ota
holds 98 device instances, about twice its schematic, because it is drawn
with single-finger devices, and the two extracted cells add about 500
wiring capacitors (netlists of the sign-off run above).

Attempts at speed, each measured at tt:

1. Each part of 20 cycles carries its own PWL lists, so no source searches a
   list of 20,000 points. A 20-cycle trial deck, run by signoff sim at tt on
   the schematics alone on the machine, took 3.3 s a cycle with a 0.5 ns
   grid over 24 ns after each edge.
2. The first try of a part uses a 1 ns grid, with the finer grids only in
   the retries. In signoff sim runs of mod_run, with the schematics this
   took 375 points a cycle against 540, but with the drawn quantizer
   extracted the first try stopped in half the parts, because the drawn
   quantizer decides 33 ns to 55 ns after the edge, past the grid.
3. The grid reaches 64 ns after a rising edge, with 2 ns steps from 24 ns
   on. In the sign-off runs above (extracted cells) the first try stopped in
   9 of 64 parts. The 190 points of the decision span in the table above
   were counted with 1 ns steps there, and 2 ns steps put about half as many
   breakpoints into it.

Settings against a reference
----------------------------

``make settings`` runs the first 30 converting cycles at tt twice, side by
side: once with the settings above, and once with reltol 1e-4, a 0.5 ns step
cap and the same parts and tries. On the schematic netlists of commit
1ae16a1 it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bits that differ
     - 0 of 30
   * - largest difference of vbe at the end of a phase
     - 3.3 uV
   * - largest difference of vint at the end of a phase
     - 0.35 mV, of a 181 mV swing
