Whole-circuit transients stopping on "timestep too small"
=========================================================

mod_run stopped at tt after 107 cycles and at fast_hot after 39, and mod_sweep
at -40 C after 33, each with "timestep too small" a few ns after a clock edge.
The message named QA's npn13G2 or the clock node, but neither was the cause.
A run that printed every Newton iteration showed a step of about 1 ns landing
where a slow RC-delayed phase node crossed the threshold of the inverter after
it. Newton diverged (sel_phase to -2.8 V, then 430 V, then NaN), because the
kit's PSP103 models carry no voltage limiting. ngspice then retries every
smaller step from the last iterate, which the OSDI models read as their
operating point, so it never recovers. A second cause was the periodic pulse
clock, which at some periods lost the breakpoint at the end of its 1 ns ramp,
so one step jumped a whole edge. Tolerance changes only moved the stop.

The first fix changed only the numerics. The clock became a PWL that lists
every corner of every cycle, and a source tied to nothing but a 1 MOhm
resistor put a breakpoint every 0.5 ns for 24 ns after each clock edge, so
steps stay short while the logic switches, with second-order gear and a
20 ns step cap. It carried slow_cold and fast_hot through 200 cycles, but
with the changed hs_ctrl of this landing the tt run still stopped twice, at
147.01 us and at 195.013 us (10 ns and 13 ns after a rising edge, schematic).
Short steps make a divergence rare but cannot rule it out.

The benches now run the macro in parts of 20 cycles (benches/macro.py). Each
part ends in the middle of a ph2, when no logic switches, and saves every node
voltage with ngspice's wrnodev. The next part starts from those voltages as
initial conditions, which its operating point holds, so it continues the same
waveform. A part that stops is run again from the same state on another
breakpoint grid. The first try uses a 1 ns grid, which is twice as fast and
stops about once in a hundred cycles, and the next tries a 0.5 ns grid and
then that grid moved by 0.17 ns. A run fails only if one part stops on all
three grids. The supply ramps from zero with uic in the first part, so no
operating point of the whole macro is needed. The DC operating point of the
macro had met NaN in its first Newton iterations and fallen back to a
transient operating point.

ctrl_check met the same stop at tt after hs_ctrl changed, with its pulse clock,
and now takes its clock from benches/drive.py (build/clock_ctrl.spice) with
the 0.5 ns grid.

Most time points of a cycle sit in the two grid windows, because ngspice
limits the first step after every breakpoint to a tenth of the gap to the
next one.
