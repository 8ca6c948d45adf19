Whole-circuit bench failures
============================

Four faults of the benches themselves were met while running the macro
(schematic).

- mod_sweep wrote one file named ``sweep_`` instead of one per temperature,
  because ngspice read ``$celsius.txt`` as a variable name. The name is now
  ``sweep_{$celsius}.txt``.
- The slow_cold mod_run of the sign-off run reached cycle 200, but the
  bitstream counter refused its record with "time does not increase". ngspice
  writes a breakpoint time twice. The counter now drops repeated time points
  and still rejects time that runs backwards, with a test for each.
- A 200-cycle mod_run at tt was stopped by signoff after 30 minutes, the
  default time-out of a run, while seven other runs shared the cores. mod_run
  now has 60 minutes and mod_sweep 75.
- ota_loop at slow_cold found no operating point while the quantizer load was
  held latched. The quantizer is held in reset in every loop configuration
  now, and each bias core gets a nodeset toward its running state, because
  the core also has a zero-current solution in a DC analysis.
