Own layout rule checks
======================

Besides the kit's DRC deck, which the sign-off runs, two of the kit's rules
are measured by the project's own script, layout/rules.py. It reads each GDS
with the KLayout Python module and judges every non-empty top cell on its
whole hierarchy. For each rule it prints the worst case of the cell with its
place, and it exits non-zero on a violation or on a missing, unreadable or
empty layout.

To check the drawn cells, write their GDS to build/layout/ and type::

    make rules

The target fails when build/layout/ holds no GDS.

Latch-up (LU.b)
---------------

Every point of N+ Activ outside a well must lie within 20 um of a substrate
tie. The script takes its layers from the kit's deck. N+ Activ is Activ
without pSD or nSD block, the p-well is the cell's extent without NWell,
PWell block and the edge of Digisub, and a substrate tie is Activ under pSD
in the p-well. The script prints the largest Euclidean distance from any
N+ point in the p-well to the nearest tie.

Note that the kit's deck is looser. It flags an N+ area only when no part of
it lies within 20 um of a tie, so a long strip that starts beside a tie
passes there and fails here. A cell with N+ Activ in the p-well and no tie
at all fails, because the script judges each cell on its own.

Space beside a wide line
------------------------

A line is wide where an opening by half the width keeps it, and the run is
the projection of one facing edge on the other, as in the kit's deck. The
script prints the smallest space found beside a wide line, searching up to
twice the required space.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than (um)
     - Run above (um)
     - Space at least (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - Mn.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2 (not under IND)
     - 5
     - 50
     - 5

TM2.bR is a recommended rule in the kit's deck, which runs it only on
request. The script always holds it.

Results on the drawn cells
--------------------------

``make rules`` in .ci/run on a clean clone of commit 8c10696, on the GDS
that ``make layout`` drew there, found no violation:

- hs_quant: the farthest N+ point lies 11.70 um from a substrate tie, and
  no line is wider than 0.39 um on Metal2 to Metal5. Beside the wide Metal1
  lines no space is under 0.44 um.
- hs_ota: the farthest N+ point lies 13.65 um from a substrate tie. No space
  beside a wide line is under 0.44 um on Metal1 or under 0.48 um on Metal2
  to Metal5, and no line is wider than 10 um or, on TopMetal2, 5 um.

Results on kit cells
--------------------

Before the cells were drawn, the script was run on copies of the kit's own
GDS libraries in build/layout/:

- sg13g2_stdcell.gds, 84 cells: no violation. The farthest N+ point lies
  1.64 um from a tie, and the smallest space beside a wide Metal1 line is
  0.220 um, exactly the limit, in 17 cells (sg13g2_dfrbp_1 among them).
- sg13g2_pr.gds, 45 non-empty cells and one empty cell, which is skipped: three LU.b violations, in the bare
  device cells nmos, nmosHV and dantenna, which hold N+ Activ but no tie.
  The farthest N+ point of any other cell lies 15.51 um from a tie
  (nmoscl_2).

The tests in tests/test_rules.py draw small layouts with known answers for
each rule.
