Uneven trim steps of hs_frontend at slow_cold and fast_hot
==========================================================

The model fit runs hs_frontend with hs_bias at all 64 trim codes at 27 C.
At tt the steps of the unit current run from 2.20 % to 2.83 % a code. At
slow_cold they run from 1.22 % to 4.47 %, and at fast_hot from 0.76 % to
3.83 % (schematic, the fit's development runs at the locked corners). The pattern repeats with
the low trim bits: the step of bit 0 is near 2 % and the step where bit 2
turns on is near 4.5 %, so the binary weights of the low bits drift apart at
the process corners. The law stays monotonic at every corner.

The model carries the simulated table, so the trim error that this causes is
inside the model's fine error. A step of 4.5 % moves the reading by about
0.33 C, and half of that can remain after the trim. The fine error after
trim is 0.54 C at slow_cold and 0.65 C at fast_hot (model, sign-off run of
.ci/run on a clean clone of commit 98ca2ae), so the weights were not
changed. The cause inside the trim array was not analysed further.
To make the steps even, give the low trim bits the same drain voltage and
switch resistance as the high ones.

The trim was later rebuilt from groups of one unit device, so every weight
is a ratio of unit counts, and its steps now lie within 2.14 % to 2.84 % at
every corner (trim_steps bench, schematic, sign-off run of .ci/run on a clean
clone of commit 4490c34; doc/trim.rst).
