Quantizer restore stage and whole-circuit transients
====================================================

Whole-circuit mod_run transients (schematic, tt and slow_cold) stopped on
"Timestep too small" 14 to 19 ns after a rising clock edge. A dump of every
node at the stop showed qa rising through mid-rail while sn fell slowly
through 0.6 V, because the 0.3u/2u restore pull-down fights a 0.3u/2u keeper
for several nanoseconds before the keeper lets go.

A restore stage with 1u/1u pull-downs whose sources sat on the opposite
regenerating node (conducting only once dp and dn had split) gave sharp
edges, but quant_decide at slow_cold, -40 C then stopped on "Timestep too
small" at vbp, where the weak stage had passed. It was backed out. The weak
stage stays, and the slow edge into the SR latch is still open.
