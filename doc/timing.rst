Simulation time of the macro
============================

The whole-circuit benches (mod_run, mod_sweep, supply) simulate the macro
with about 330 MOS devices, two npn13G2 and 55 cap_cmim, most of the devices
in hs_ctrl's kit cells. Every figure below is CPU time of one ngspice thread
on the schematic netlists, with other runs sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Time a clock cycle
   * - 3-cycle transient, tt, a design run outside signoff before the record lengths were set
     - gear, reltol 1e-4, abstol 1e-13, vntol 1e-7
     - 6.6 s
   * - 3-cycle transient, tt, a design run outside signoff
     - gear, reltol 1e-3
     - 2.7 s
   * - mod_run, 200 cycles, tt, signoff sim of an earlier netlist
     - backward Euler, reltol 1e-3, steps up to 5 ns
     - 7.9 s
   * - mod_run, 200 cycles, fast_hot, a design run outside signoff
     - gear, reltol 1e-3, trtol 20, steps up to 5 ns
     - 1.9 s
   * - supply, 25 cycles, tt, sign-off run
     - backward Euler, reltol 1e-3, steps up to 2 ns
     - 8.9 s
   * - mod_run, tt, sign-off run (stopped after 107 cycles)
     - backward Euler, reltol 1e-3, steps up to 2 ns
     - 8.8 s
   * - mod_run, slow_cold, sign-off run (200 cycles)
     - backward Euler, reltol 1e-3, steps up to 2 ns
     - 8.4 s
   * - mod_run, fast_hot, sign-off run (stopped after 39 cycles)
     - backward Euler, reltol 1e-3, steps up to 2 ns
     - 8.9 s

A cycle costs 2 to 8 s, against the 1 s the plan assumed. Most of it is
spent in the kit cells of hs_ctrl and in the steps that every clock edge
forces. No separate 20-cycle run was made at each corner. The per-corner
times come from the 200-cycle mod_run records of the sign-off run instead.

The record lengths were set from these times. mod_run keeps its 200 cycles,
which the specification sets. mod_sweep runs 60 cycles at each of its five
temperatures, not the 100 of the plan, which keeps a count step of about 3
between neighbouring temperatures and the run under an hour.
