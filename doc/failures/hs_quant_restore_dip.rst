Restore stage dips on the losing side
=====================================

In the first quant_decide runs (schematic, fast_hot and slow_cold) the restore
pull-downs were 1 um by 1 um, as strong as the latch. Both regenerating nodes
rise together for a few nanoseconds before the latch splits them, so the losing
side's restore output fell to 0.65 V of 1.32 V at fast_hot and common mode
0.2 V. That is close to the threshold of the output inverter, so qa and qb
could both pulse high.

The pull-downs were made 0.3 um by 2 um (W/L 0.15 against 4 in the latch). The
losing output now stays above 1.05 V of 1.08 V, and qb moves by less than
25 mV. The decision still arrives 15 to 20 ns after clk_q rises.
