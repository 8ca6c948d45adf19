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
converts. The whole-circuit run fails on small changes of the netlist, as
described in "Whole-circuit bench failures", and this is not mended here.
Until it is, modulator_count at slow_cold has no figure once the layout key
of hs_quant is set.
