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
