Left plate of C_vbe opening before its right plate
==================================================

The PMOS switch SV4 that puts vbe on the left plate of C_vbe was driven by
v_hi_n through a single a22oi stage, while the right plate switches to vg and
vinv came from a21o cells, two stages deep, on the same ph1 and ph2. At every
phase end the left plate therefore opened first, with the right plate still
on vg or vinv, so the channel charge of SV4 went into the sampled charge of
C_vbe. That charge depends on VBE, and chopping cancels only its first-order
part. The same held for C_ptat, whose left plate is vbe itself, because SV4 is
the only switch on vbe.

hs_ctrl now runs ph1 and ph2 from clk_late, a copy of clk one RC delay later
(an always-on transmission gate of about 45 kOhm on 36 fF, then three
inverters). p_vg, p_inv, v_vg and v_inv come from ph1_early and ph2_early,
each its phase ANDed with clk or clk_n, so they rise with the phase and fall
at the clk edge itself. v_lo, v_hi_n, the quantizer clock, the integrator
reset, the chop latches and the steering windows keep ph1 and ph2. The
capacitors of the phase RCs went from 100 fF to 85 fF, because the gap of the
early phases is the old gap plus the clk_late delay and must stay under 10 ns
at slow_cold.

The steering selects already moved one RC delay inside a phase, where the
right plates of C_ptat are held, and they still do.

ctrl_check prints plate_order_violations, the phase ends where a left plate
switch opens less than 1 ns after the last right plate switch of the same
capacitor, and steering_float_changes, the moves of sel_a or sel_b while
neither p_vg nor p_inv is above 90 % of VDD. A right plate switch counts as
open once its gate is down to vg and a left plate switch from the first 10 %
of its gate edge, so the margins below are lower bounds. They come from
`signoff sim` of ctrl_check at each corner (schematic, hs_quant extracted),
over 48 phase ends in cycles 2 to 25.

=========  ===========  ===========  ============  ============  ==========  ========
corner     C_vbe        C_ptat       ph1 to ph2    early gap     violations  float
           margin (ns)  margin (ns)  gap (ns)      (ns)                      changes
=========  ===========  ===========  ============  ============  ==========  ========
tt         1.87         1.86         3.99 to 4.02  6.07 to 6.23  0           0
slow_cold  2.87         2.86         6.10 to 6.13  9.30 to 9.74  0           0
fast_hot   1.63         1.63         3.47 to 3.50  5.26 to 5.27  0           0
=========  ===========  ===========  ============  ============  ==========  ========

In the whole macro (`signoff sim` of supply, schematic leaves with hs_quant
and hs_ota extracted) the supply current at tt is 39.00 uA, against 38.98 uA
with the old hs_ctrl in the same run, and 25.06 uA at slow_cold. No part of
either run stopped on "timestep too small". The 200 cycles of mod_run at tt
give a count of 77 and a count_error of 0.20. Three of its twelve parts
stopped once on "timestep too small" in the clock driver of the bench
(xdrive.clk_r, xdrive.clk_b) and passed when run again.
