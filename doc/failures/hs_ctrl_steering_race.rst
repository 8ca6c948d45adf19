Steering selects glitching on the previous bit
==============================================

In mod_run at fast_hot (schematic, 40.0 us) sel_a rose and sel_b fell for
about 4.5 ns, 8 ns after a rising clock edge at which the bit changed. The ph1
steering window opened one RC delay after the edge, on time alone, while the
new decision reached b about 13 ns after the edge, so QA took eight units on
the previous bit for a few ns. vbe jumped by 50 mV and QB's node fell from
0.61 V to 0.31 V. It settled before the phase ended, but it was a race at
every changed bit (39 pulses shorter than 50 ns in 200 cycles at tt).

ctrl_check, given a count of select changes in every half cycle, found two more
moves of the same kind. After a chop flip the XOR that formed b from the
latched decision moved b at the next rising edge, while the ph2 window of the
chop-1 state was still open. A decision early in ph1 could also move b inside
that ph2 window, which runs on one RC delay into the next ph1.

hs_ctrl now sets its bit latch through chop_d (set on qa or qb in the sign of
the decision's own chop), so b moves only at a decision. The ph1 window waits
for valid, a signal that rises two gates after the latch agrees with the
decision. The ph2 window takes its bit from b_s, a copy of b held since ph2,
and the choice between the two windows follows chop one RC delay into ph1,
where both windows change. ctrl_check prints select_extra_changes, the changes
of sel_a and sel_b beyond one in any half cycle, under the project's row
ctrl_steering. It was 12 at tt and fast_hot with the old hs_ctrl and 0 at tt,
slow_cold and fast_hot with the new one (signoff sim of ctrl_check, schematic).

With the drawn quantizer in place, ctrl_check found 16 wrong selects and 3
overlaps of plate switches at every corner, all in ph2 of the two chop-flip
cycles. chop_d, then a latch open in ph2, took the new chop as soon as ph2
began, while the drawn quantizer's qa or qb was still falling, so the set and
reset inputs of the bit latch swapped and b flipped in ph2. chop_d now opens
only while clk is low and both qa and qb are low (a NOR of qa, qb and clk), so
it never moves while a decision is held.
