Whole-circuit run at slow_cold with the drawn hs_quant
======================================================

With the layout of hs_quant in place of its schematic (a copy of
hatsense.toml with the layout key added, ``signoff sim ... mod_run --corner
slow_cold``), mod_run stopped at the operating point with "Transient op
failed, timestep too small", after gmin and source stepping had both failed.
The same netlist with the schematic of hs_quant in a 2 us copy of the run
found its operating point by source stepping. Two copies of the run with the
extracted input halves merged back into two-finger devices, or with
nodesets on dp, dn, sp and sn of the quantizer, also found it.

The operating point is therefore not the cause, only the first place where
the run fails. With those nodesets in a copy of mod_run.sp the transient
stopped on "timestep too small" after 53 us with the extracted quantizer
and after 47 us with the schematic one, and the unchanged mod_run with the
schematic netlist that LVS uses (no well estimates) stopped after 16 us. The
slow_cold run of the sign-off, with the schematic and its well estimates,
converts. The whole-circuit run failed on small changes of the netlist.

Mended in the benches and the macro. The whole-circuit benches now start
from a supply ramp with no operating point and run in parts of 20 cycles
that are retried where they stop (see the note on whole-circuit transients).
With the drawn quantizer they still stopped within a few cycles at every
corner, at two causes:

- The extracted quantizer carries no well capacitance, because Magic's
  extraction rules for this kit leave it out, so its inputs lost the 10 fF
  each that the schematic estimated. spice/hatsense.spice now adds that
  estimate on vint and vq for the drawn quantizer and its LVS schematic
  alike. The parts then ran on to the next cause.
- The drawn quantizer decides 33 ns to 38 ns after the rising edge at tt and
  up to 55 ns at slow_cold, against about 15 ns for the schematic, past the
  24 ns breakpoint grid, and every try of a part stopped at the same
  decision. The grid now reaches 64 ns after a rising edge, and a retried
  part gets dense breakpoints where the try before stopped.

The sign-off run of .ci/run on a clean clone of commit 99383be, with both
hs_quant and hs_ota extracted, gives modulator_count 0.20, 0.54 and 0.39 at
tt, slow_cold and fast_hot.
