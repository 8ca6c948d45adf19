Start-up fault caught only at slow_cold
=======================================

With the start-up fault applied (MSTART's drain left open) and the netlists
rebuilt, bias_startup still met its bound at tt and fast_hot. The core came
up on its own from the supply ramp, at 2.74 us at tt and 0.14 us at fast_hot,
with its current at the design value. Only slow_cold, where the core stayed
at 0.3 nA, printed no start_us and so failed.

The fault is therefore caught by the slow_cold run of the row alone. The
design was not changed for this, because a core that starts less readily
would be a weaker design. A run of the fault at tt by itself is no test of
the start-up branch.

The figures come from `signoff sim signoff/hatsense.toml bias_startup
--corner X` on a copy of the checkout with the fault patch applied, on the
schematic.
