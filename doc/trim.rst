Trim of hs_frontend
===================

The one-point trim scales the current of all nine unit sources by
1.025^(code - 32) over the 64 codes of trim[5:0]. The trim sits in the
mirror chain that copies the NMOS unit of hs_bias into the gate line vgp of
the unit sources. The chain has two mirrors, a PMOS mirror from the diode pa
into the NMOS diode nc, nb and an NMOS mirror from nb into the diode vgp.
Each bit adds units to an output or removes units from a diode.

Every weight is a count of identical unit devices. A group of n units is
one instance with n fingers of the unit width. The kit model divides the
width of an instance by its finger count, so every finger is the unit
device.

============  ======================  ===================================
side          groups (units)          bit
============  ======================  ===================================
diode pa      27, 6                   trim3 removes the 6
outputs of pa 37, 1, 2, 4             trim0, trim1, trim2 add 1, 2, 4
diode nb, nc  18, 22                  trim5 removes the 22
outputs of nb 33, 16                  trim4 adds the 16
diode vgp     2 unit sources          none
============  ======================  ===================================

The ideal counts give steps of 2.16 % to 2.97 % and a largest deviation
from the law of 0.83 %. The counts lean the coarse factors slightly above
the law, because the chain compresses them by 0.3 % to 1 % at the corners.
The fine bits add linearly to 37 units, so they deviate from the law by up
to 0.39 % on their own.

Devices
-------

=====================  =======================  ================================================
group                  unit                     reason
=====================  =======================  ================================================
PMOS units             W 0.5 L 4                W/L 1/8 at a small area, so pa settles early
NMOS units             W 0.5 L 16               four times the density of W 1 L 8, keeps nb
                                                near 4 VT at fast_hot
NMOS cascode fingers   L 8, W 0.5 diode,        the narrower output finger puts the output
                       W 0.3 outputs            drains near nb
switches of trim3,     W 0.15 to 0.18, L 0.13   single minimum devices, so an off group leaks
trim4, trim5                                    about 0.1 % of its current at fast_hot
switches of trim0..2   W 2 L 0.5 a unit finger  pass nc near 0.7 V at slow_cold, and sit at
                                                negative VGS when off
diode vgp              two unit sources         halves the settling time of vgp
=====================  =======================  ================================================

The diode group of 18 NMOS units and the output group of 33 units have no
switch. The cascode of every NMOS output holds its drain near nb, so the
output current does not follow VDD. The PMOS outputs move by 0.3 % over
their range of drain voltage, so their switches need no replica. The cell
has 57 instances (54 MOS devices, 3 wire capacitors).

Results
-------

Every figure below is from the schematic of hs_frontend with the schematic
of hs_bias, at the commit that added this section.

The trim_steps bench runs one operating point at every code at the
corner's supply and temperature
(``signoff sim signoff/hatsense.toml trim_steps --corner CORNER``).

==========  ============  ============  =================
corner      step_max_pct  step_min_pct  law_deviation_pct
==========  ============  ============  =================
tt          2.712         2.308         0.477
slow_cold   2.724         2.294         0.441
fast_hot    2.742         2.118         0.884
==========  ============  ============  =================

The limits are a step of at most 3.0 % and at least 2.0 % and a deviation
of at most 1 % at every corner. At fast_hot the unit sources see a drain
voltage that falls with the code while the drain of vgp rises, and the PMOS
outputs sit 0.8 V below their diode. Both compress the range of the unit
current by about 1.1 %, which is where the fast_hot deviation comes from.

The model bench at fast_hot (``signoff sim signoff/hatsense.toml model
--corner fast_hot``) runs this front end at all 64 codes and ten
temperatures and completes, but reads 3.33 C of fine error after trim at
124 C, against 2.5 C. The copy of vbn at the input of the chain drifts with
temperature, which is described in the note on the temperature drift of the
vbn copy in doc/failures.

The supply_sensitivity bench runs the front end with its bias at trim code
32 from 1.08 V to 1.32 V and reads the temperature through the model's
equation (``signoff sim signoff/hatsense.toml supply_sensitivity --corner
CORNER``). Its row requires at most 1 C/V at tt.

==========  ======================  ==================================
corner      reading_slope_c_per_v   unit current change, 1.08 to 1.32 V
==========  ======================  ==================================
tt          0.269                   2.01 %
slow_cold   0.093                   2.77 %
fast_hot    0.831                   1.87 %
==========  ======================  ==================================

Mismatch
--------

You can run the trim law on 30 fixed-seed mismatch samples at slow_cold
with ``make trim_mismatch``. It runs
``signoff sim -j 2 sweeps/trim.toml trim_steps --corner slow_cold --out
build/trim_mismatch``, so no more than two simulations run at once, and it
takes about 4 minutes. The largest and smallest step of each sample are in
the command.log of each sample's folder.

In the run on the design above (schematic), 29 samples gave a result. Every
one of them is monotonic, with a smallest step of 1.04 %. The largest step
is 5.90 %, and 17 of the 29 samples have a step above 3.0 %, with a median
largest step of 3.14 %. The 30th sample (sample 23) stopped with a singular
matrix at the gate of the off switch SWB1, which the bench counts as a
failure, so the run as a whole failed. The steps follow the mismatch of
the unit groups in weak inversion, so an even trim for every part needs
larger groups than the cell carries now.
