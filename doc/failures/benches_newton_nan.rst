Whole-circuit transients stopping on "timestep too small"
=========================================================

mod_run stopped at tt after 107 cycles and at fast_hot after 39, and mod_sweep
at -40 C after 33, each with "timestep too small" a few ns after a clock edge.
The message named QA's npn13G2 or the clock node, but neither was the cause.
A run that printed every Newton iteration showed a step of about 1 ns landing
where a slow RC-delayed phase node crossed the threshold of the inverter after
it. Newton diverged (sel_phase to -2.8 V, then 430 V, then NaN), because the
kit's PSP103 models carry no voltage limiting, and ngspice retried every
smaller step from that NaN iterate, so it never recovered. A second cause was
the periodic pulse clock, which at some periods lost the breakpoint at the end
of its 1 ns ramp, so one step jumped a whole edge. Tolerance changes only moved
the stop.

The fix changes only the numerics. benches/drive.py writes the drivers of every
whole-circuit bench (build/drive_*.spice, made by the Makefile): the clock as a
PWL that lists every corner of every cycle, and a source tied to nothing but a
1 MOhm resistor whose PWL puts a breakpoint every 0.5 ns for 24 ns after each
clock edge, so steps stay short while the logic switches. The benches run with
second-order gear and a 20 ns step cap. The supply ramps from zero with uic, so
no operating point is needed and every run starts from the same state, and four
cycles with the integrator held in reset come before the conversion. The DC
operating point of the macro had met NaN in its first Newton iterations and
fallen back to a transient operating point.

ctrl_check met the same stop at tt after hs_ctrl changed, with its pulse clock,
and now takes its clock from the same script (build/clock_ctrl.spice).

Most of the time points of a cycle now sit in the two grid windows, because
ngspice limits the first step after every breakpoint to a tenth of the gap to
the next one. A 1 ns grid, which would halve them, still stopped once in 80 to
190 cycles.
