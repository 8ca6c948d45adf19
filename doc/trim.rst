Trim of hs_frontend
===================

The one-point trim scales the current of all nine unit sources by
1.025^(code - 32) over the 64 codes of trim[5:0]. Every weight is a count
of identical unit devices. A group of n units is one instance with n fingers
of the unit width and a drain switch of n unit switch fingers, and the
reference group of each side has the same switch, always on. The kit model
divides the width of an instance by its finger count, so every finger is the
unit device at the same drain voltage.

============  ======================  ===================================
side          groups (units)          bit
============  ======================  ===================================
diode pa      55, 12                  trim3 removes the 12
outputs of pa 37, 1, 2, 4             trim0, trim1, trim2 add 1, 2, 4
diode nb, nc  15, 18                  trim5 removes the 18
outputs of nb 27, 13                  trim4 adds the 13
============  ======================  ===================================

The ideal counts give steps of 2.33 % to 2.70 % and a largest deviation
from the law of 0.56 %, set by the linear fine steps.

Results
-------

The trim_steps bench runs hs_bias with hs_frontend at every code at the
corner (``signoff sim signoff/hatsense.toml trim_steps --corner CORNER``),
schematic.

==========  ===================  ===================  ======================
corner      step_max_pct         step_min_pct         law_deviation_pct
==========  ===================  ===================  ======================
tt          2.689 (old 2.868)    2.311 (old 2.226)    1.008 (old 0.717)
slow_cold   2.693 (old 6.053)    2.314 (old -3.787)   0.866 (old 4.035)
fast_hot    no result            no result (old       no result (old 5.831)
            (old 8.886)          1.592)
==========  ===================  ===================  ======================

At fast_hot the operating point of one code failed with a singular matrix,
and the law deviation at tt is just over the 1 % row. The mismatch run
(``make trim_mismatch``, 30 samples at slow_cold) was started but its result
is not recorded here.
