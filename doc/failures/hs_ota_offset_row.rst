OTA offset over the project's 3 mV bound
========================================

With the real hs_bias and hs_quant in ota_offset, the OTA offset at tt is
1.08 mV sigma over 30 samples, so 3.4 mV at 3 sigma against the project's
bound of 3 mV (schematic). The plan's figure of 0.64 mV sigma came from an
ideal bias in the bench. The PMOS mirror pair (8u/2u) is the largest share.

Two attempts enlarged that pair, each run with ota_offset (30 samples, tt) and
ota_loop at every corner (schematic):

- 16u/4u: 2.87 mV at 3 sigma, but the phase margin fell to 48.6 degrees at
  fast_hot, because the mirror node carries four times the gate area.
- 8u/4u: 2.89 mV at 3 sigma, phase margin 48.7 degrees at fast_hot, and the
  slow_cold operating point no longer converged.

Both were backed out. With the bias lines decoupled later, the sign-off run gives 3.16 mV at 3 sigma, and the row stays in signoff/pending. A third
attempt must move the mirror pole as well, for example with a cascoded
mirror whose gate node is driven from a low impedance.

Third attempt
-------------

A threshold step of 1 mV on each device in turn, in the unity-feedback
operating point at tt, gave the input-referred share of each group. Weighted
with the kit's Pelgrom coefficients (3.9 mV um for NMOS, 2.2 mV um for PMOS)
they were 0.56 mV sigma for the input pair, 0.49 mV for the PMOS mirror and
0.46 mV for the branch sinks, 0.88 mV in all. The mirror and the sinks are
referred to the input through their gm over that of the input pair, so the
attempt raised the input pair's gm instead of the mirror's area:

- The tail went from five to seven vbn units (3.7 uA a side), so the input
  pair's gm rose by about 45 % while the mirror carries 5.5 uA against
  4.5 uA. Its gm and so its pole rose by about 13 % with the same gate area.
- Each input side went from 96 to 192 um2, drawn as two 48u/2u halves, which
  also suits a common-centroid layout.
- The compensation went from ten to sixteen 50 fF units to hold the reset
  crossover where it was.

This gave 1.72 mV at 3 sigma, but the OTA drew 2.1 uA more, which left the
macro 0.4 uA under its supply limit. With six tail units (3.2 uA a side) the
offset stayed at 1.77 mV for 1.1 uA more, and that is the final design. The
same threshold steps on it give 0.40 mV sigma for the input pair, 0.41 mV for
the mirror and 0.37 mV for the sinks, 0.69 mV in all.

A larger mirror on top of this (12u/3u, seven tail units) brought the offset
to 2.06 mV at 3 sigma, but the phase margin fell to 47.6 degrees at fast_hot,
and it was dropped.

Results of the final schematic (ota_offset with 30 samples at tt, ota_loop and
supply at their corners, schematic, no wire-load estimates):

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - offset, mV at 3 sigma (worst side)
     - 3.16
     - 1.77
   * - offset sigma, mV
     - 1.00
     - 0.56
   * - DC gain, dB (tt, slow_cold, fast_hot)
     - 67.4, 69.2, 63.4
     - 68.7, 70.4, 64.7
   * - phase margin, degrees (tt, slow_cold, fast_hot)
     - 60.6, 63.0, 58.1
     - 63.0, 64.9, 60.5
   * - transfer crossover at slow_cold, MHz
     - 4.05
     - 3.13
   * - OTA supply current at tt, uA
     - 11.09
     - 12.19
   * - macro supply current at tt, uA
     - 37.5
     - 38.6

The row meets its bound. The transfer crossover at slow_cold (3.13 MHz, tau
51 ns) is a little slower than the 50 ns that settles a ph2 of 480 ns to
1e-4, which mod_run at slow_cold has to confirm.
