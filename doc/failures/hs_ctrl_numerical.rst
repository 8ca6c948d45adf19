ctrl_check at slow_cold: false latch flip and stalled runs
==========================================================

ctrl_check at slow_cold, -40 C (schematic) failed three ways while the tolerances
were being chosen:

- With the default reltol the C_int orientation latch (swap_late) flipped from
  1 to 0 as its gate closed, with its data input steady at 1. Both the input
  and the feedback paths drove the internal node high at that instant, so the
  flip was an artefact of a 1 ns step across the closing edge. i_swp then read
  low in three ph2 samples.
- With reltol 1e-4 the operating point met NaN during gmin stepping.
- With a 1 TOhm shunt added, the transient stopped at 1.02 us with 'timestep
  too small' on vbp.

The bench now runs with method gear, reltol 1e-4, abstol 1e-13, vntol 1e-7
and rshunt 1e12, and passes at every corner. Whole-circuit benches that
contain hs_ctrl need the same care at slow_cold, where the step size across a
latch's closing edge decides whether the latch keeps its state.
