Steering switch charge on vbe in the non-overlap gap
====================================================

In mod_run at tt (schematic), vbe dipped from 0.65 V to 0.53 V for about
2 ns after every rising edge at which QA went from one unit to eight. The
steering selects changed in the non-overlap gap, where the right plates of
C_ptat float, so only QA's own capacitance absorbed the channel charge of
eight turning-on PMOS switches.

QA now changes current one RC delay (about 45 kOhm and 85 fF) after a phase
has started (ph1 for chop 0, ph2 for chop 1), when C_ptat sits on vg or vinv
and the plate switches have settled. A first version that changed it right
at the phase edge moved the "timestep too small" stops of the whole-circuit
transient to those edges. The sampled value is still the one at the end of
the phase, so the charge transfer is unchanged. The selects come from a
cross-coupled NOR pair, so both switches of a unit overlap on and no unit
source is left open at an edge.
