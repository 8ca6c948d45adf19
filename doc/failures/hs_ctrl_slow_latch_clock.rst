Slow RC edge on a latch clock
=============================

mod_run at slow_cold (schematic) stopped on "Timestep too small" 6 ns after a
falling clock edge. The node dump showed ph1_late_n rising slowly, because it
came from a single inverter on the RC node ph1_rc, and the C_int swap latch
that it clocks fighting itself through the slow edge. The same latch had
flipped falsely in ctrl_check at slow_cold.

Each RC node now passes three inverters before it reaches a gate or a latch
clock.
