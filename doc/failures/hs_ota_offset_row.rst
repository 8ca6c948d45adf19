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
  crossover where it was, and later to twenty for the drawn cell (see the
  note on the phase margin of the drawn cell).

The same threshold steps on the final schematic give 0.40 mV for the input
pair, 0.38 mV for the mirror and 0.33 mV for the sinks, 0.64 mV in all.

A larger mirror on top of this (12u/3u) brought the offset to 2.06 mV at
3 sigma, but the phase margin fell to 47.6 degrees at fast_hot, and it was
dropped.

Results of the final schematic (ota_offset with 30 samples at tt, ota_loop and
supply at their corners, schematic, no wire-load estimates):

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - offset, mV at 3 sigma (worst side)
     - 3.16
     - 1.72
   * - offset sigma, mV
     - 1.00
     - 0.56
   * - DC gain, dB (tt, slow_cold, fast_hot)
     - 67.4, 69.2, 63.4
     - 69.4, 71.1, 65.3
   * - phase margin, degrees (tt, slow_cold, fast_hot)
     - 60.6, 63.0, 58.1
     - 63.5, 65.4, 61.1
   * - transfer crossover at slow_cold, MHz
     - 4.05
     - 3.04
   * - OTA supply current at tt, uA
     - 11.09
     - 13.23
   * - macro supply current at tt, uA
     - 37.5
     - 39.6

The row meets its bound. The macro's supply current is now 0.4 uA under its
limit of 40 uA. The transfer crossover at slow_cold (3.04 MHz, tau 52 ns) is
slower than the 50 ns that settles a ph2 of 480 ns to 1e-4, which mod_run at
slow_cold has to confirm.
