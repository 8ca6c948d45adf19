Kit latch jumping to its other state in one time step
=====================================================

In the sign-off run of ``.ci/run`` on a clean clone of commit c3d3bb8,
mod_run at fast_hot counted 93 ones where 200 mu and the model gave 103
(modulator_count 10.03 counts, extracted hs_quant and hs_ota). A scan of the
part records of that run found bs rising about 5.5 ns after a falling clk
edge, with clk low, ten times in parts 6, 7, 9 and 10 of mod_run at
fast_hot, all in the chop-1 half, and once in the forced-decision run of the
C_ptat fault's model fit at fast_hot. It found none in the records at tt and
slow_cold. In each such cycle the ph2 steering took one unit where the bit
asked for eight.

A rerun of part 6 with more nodes saved (its own deck, same settings) showed
the cause: chop_d, the output of the closed sg13g2_dlhq_1 latch that holds
the chop state of the decision, fell from 1.32 V to 0.19 V in one time step
of 0.17 ns, with its gate low and its data input steady high, and its inner
nodes moved with it to values between the two states. The step came about
4 ns after the falling clk edge, just before ph2_raw began to rise. Nothing
in the circuit drives such a move: it is the integration landing the latch
in its other state. The inner nodes of a kit latch hold about 2 fC, below
ngspice's default chgtol of 10 fC, so the truncation error check does not
see them. The same part with a 0.2 ns step cap, or with chgtol 1 fC, kept
chop_d steady over its first 9 us; chgtol 2 fC and 4 fC stopped on
"timestep too small" in the same span, and chgtol 1 fC took 68 % more time.

The fix is in benches/macro.py. bs follows the bit latch, which moves only
at a decision while clk is high, so a part whose record shows bs moving with
clk low is run again from the same state with the next try, chgtol 1 fC and
dense breakpoints around each such moment, as a part that stops is. Part 6
run so gave no such move and the alternating bits of its chop-1 half (its
own deck, 249 s for 20 cycles). A real race in hs_ctrl that moved bs with
clk low would repeat in every try, and the run would then fail. The check
sees a jump of the bit latch and of the latches that feed it; a jump of
another latch that leaves bs alone is not caught by it.
