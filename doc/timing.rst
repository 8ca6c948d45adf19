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

Time of CI
----------

``.ci/run`` prints at its end its wall time and the CPU minutes of its
children (bash ``times``). It aims at the specification's 30 minutes on 8
cores alone on the machine and at 200 CPU-minutes in all, so that it fits
CI's 120 minutes on a machine of 2 cores.

.. list-table::
   :header-rows: 1

   * - Run of .ci/run on a clean clone
     - Wall time
     - CPU time of its children
     - Result
   * - commit c3d3bb8, 8 cores; diagnostic ngspice runs of one or two
       threads shared the machine for its last 8 minutes
     - 61 minutes
     - 312 minutes
     - failed: mod_run at fast_hot counted 93 ones against 103
       (doc/failures/benches_latch_jump.rst)
   * - commit 4490c34, 8 cores, alone on the machine
     - 90 minutes
     - 335 minutes
     - passed: hatsense, hs_quant and hs_ota in SIGNOFF PASS, hs_frontend
       and hs_scnet in SIGNOFF OPEN with only their pending rows open
   * - commit 6571a03 under ``taskset -c 0,1``, beside the four runs of
       make agreement on the other six cores
     - stopped after 100 minutes, unfinished
     - not printed, as the run was stopped
     - not finished: at 97 minutes hs_quant, hs_ota, hs_frontend and hs_scnet had ended as on 8 cores, and of hatsense's benches mod_run at fast_hot was at its part 6 and the model bench at tt was running, while the model bench at slow_cold and fast_hot, ctrl_check, ota_offset, trim_steps, supply_sensitivity, logic_bench, logic_flow and the planted faults had not begun

Wall times of the long benches in the run on commit 4490c34, with the
benches of all five configurations side by side:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - mod_run, fit beside the 200-cycle record
     - 41 minutes
     - 38 minutes
     - 64 minutes
   * - model bench
     - 18 minutes
     - 20 minutes
     - 18 minutes
   * - model bench of the C_ptat fault
     - 8 minutes
     - 6 minutes
     - 15 minutes
   * - mod_sweep, five runs of 64 cycles
     - 26 minutes
     - -
     - -
   * - supply, 29 cycles
     - 11 minutes
     - -
     - -
   * - logic_flow
     - 6 minutes
     - -
     - -

The wall times are the ages of each bench's command.log in the run folder.
The sign-off of hatsense took 67 minutes for its rows and 22 minutes for its
planted faults. mod_run at fast_hot set the first: at fast_hot five of the
eleven parts of its record ran a second try with chgtol 1 fC, because bs
moved with clk low in their first (doc/failures/benches_latch_jump.rst), and
a second try costs about twice a first.

Each long bench has a time-out of at least three times its time in these
runs: supply 40 minutes (11 in both), mod_run 200 (41 at c3d3bb8, 64 at
fast_hot at 4490c34), mod_sweep 90 (26) and the model bench 70 (21).

Each model fit now sweeps the 64 trim codes in eight transients of eight
adjacent codes, not in 64 transients from a supply ramp. In the run on
commit c3d3bb8 the four trim runs of the fit at tt took 192 s to 271 s of
wall time each, about 15 minutes in all. The eight transients at slow_cold
took about 18 s each, run side by side on an otherwise idle machine, 2.4
minutes in all, and gave VBE within 2.1 uV of the separate runs (private
runs of the fit's decks, schematic,
doc/failures/model_fit_trim_settling.rst). A sign-off run makes nine fits
(mod_run and the model bench at each corner, and the model bench of the
C_ptat fault at each corner), so this should save on the order of 100 CPU-
minutes; it was not measured on its own. Yet the run on commit 4490c34 took
more CPU time in all than the one on c3d3bb8. ngspice's own analysis times
in its logs sum to 137 CPU-minutes for mod_run's three records (612 cycles,
13.4 s a cycle), 94 for mod_sweep (320 cycles, 17.6 s a cycle), 103 for the
forced-decision runs of the nine fits (396 cycles, 15.6 s a cycle) and 11
for supply. In make conversion on commit 6571a03, on six cores that ran
nothing else, a cycle of the record took about 7.3 s (below), so with every
core busy a cycle costs about twice the time it takes alone. The cause of
that was not measured. The CPU time of CI is the macro's cycles, about 1,350
of them, and its target of 200 CPU-minutes needs fewer cycles or a cheaper
cycle.

Times of the runs on commit 99383be
-----------------------------------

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

``make conversion`` on a clean clone of commit 6571a03, on six cores of the
machine while the two-core run of .ci/run in the table above had the other
two, took 25.0 minutes and 34 CPU-minutes, netlisting and drawing included.
Its record of 204 cycles took about 7.3 s a cycle (the progress lines of its
log), and the model's fit beside it 440 s with two runs at a time.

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
