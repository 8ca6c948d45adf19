Quantizer restore stage too slow for the SR latch
=================================================

Whole-circuit mod_run transients (schematic, tt and slow_cold) stopped on
"Timestep too small" 14 to 19 ns after a rising clock edge. A dump of every
node at the stop showed qa rising through mid-rail while sn fell slowly
through 0.6 V. The restore stage pulled sn down with a 0.3u/2u NMOS against a
0.3u/2u PMOS keeper, so the two fought for several nanoseconds and fed a slow
edge into the NOR SR latch of hs_ctrl.

Each restore pull-down now has its source on the opposite regenerating node
(MSP from sp to dn, MSN from sn to dp) and is 1u/1u. It conducts only once the
latch has split dp and dn, so the common rise of both nodes no longer needs a
weak device, and nothing but the keeper opposes the pull-down.
