Model and transistors apart by a fifth of a count
=================================================

The first model kept only the cycle equation, with finite OTA gain and the
OTA offset. Over mod_run's 200-cycle record its residue-corrected count was
0.19, 0.44 and 0.25 count away from the transistors at tt, slow_cold and
fast_hot (sign-off run of commit 98ca2ae), 0.7 C to 1.7 C. With equal
self-heating on both sides and C_par out of the leak, the difference at tt
was still 0.143 count (signoff sim of mod_run at tt, schematic with hs_quant
and hs_ota extracted, the hs_ctrl of that commit).

The cycle-by-cycle levels of that record, set against the cycle equation,
showed three effects. Each transfer adds a fraction of a millivolt beyond
the equation, and how much depends on its bit, its chop state and the bit
before it (0.16 mV to 1.85 mV at tt), from the switch charges, the settling
of vbe after a steering change and the ripple of vg. The C_int swap leaves
vint a few millivolts off the mirror image, and more for a larger vint,
which points at the plates' own parasitics. Read in ph1, vint also carries a
short disturbance from the next decision, about 0.25 mV, which is no charge
on C_int.

The model now takes these terms from a run of the macro at the corner whose
decisions are forced (model/steps.py). A first version replaced hs_quant
with a stand-in driven by the bench, and its terms were 0.2 mV to 0.6 mV off
those of the record, because the quantizer's kickback reaches vg through
the shared gate node of the vg and vq followers. The forced run now keeps
hs_quant on vint and vq and only overrides the value of its decision, in the
time of its own. vint is read at the end of each ph2, the swap is fitted
through two swaps from chop 0 to 1 at different levels of vint, and cycles
that follow a decision within 5 mV of vq are left out, where hs_quant's own
decision may differ from the forced one.
