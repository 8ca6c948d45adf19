Global density rules on the routed hs_decim alone
=================================================

The kit's DRC deck (run_drc.py, maximal rule set) on the final GDS of the
stock flow found no violation of the layer rules, but nine of the global
density rules missed: AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c (logic_flow
run in build/logic_flow, routed layout). The routed block alone has
16.8 % Activ, 13.9 % Metal1 and under 3.1 % Metal2 to Metal5, against minimums
of 35 %.

The kit's filler script (filler.py) fills only inside the holes of the seal
ring, so on a block without one it added no shape. A trial that drew a
temporary seal frame around the block, filled it and removed the frame again
raised the densities (Activ 31.7 %, Metal1 23.5 %, Metal2 to Metal5 23 % to
32 %), but still not above 35 %, because the standard-cell rows leave too
little free area in so small a block.

These rules are judged on the whole chip after its fill. logic_flow therefore
runs the deck twice: once without the density rules, whose count goes into
route_violations with the detailed router's count, and once with the
density rules alone, whose count it prints apart as density_violations.
