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
diode nb, nc  22, 27                  trim5 removes the 27
outputs of nb 37, 18                  trim4 adds the 18
diode vgp     2 unit sources          none
============  ======================  ===================================

The counts lean the coarse factors slightly above the law (trim3 by 0.3 %,
trim5 by 1.1 %, trim4 by 0.1 %), because the chain compresses them by 0.3 %
to 1 % at the corners. A trim5 diode of 44 and 20 units sits on the law and
left the step at code 32 at 1.35 % to 1.71 % (trim_steps bench, schematic,
runs build/sim_trim_r4_CORNER).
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
MKR                    W 20 L 0.5               cascode of MNR, W/L 40
MNS, MDN               W 0.5 L 8                W/L 1/16 of the hs_bias unit, so the replica
                                                draws about 0.19 uA at tt
MPS, MPR               3 and 2 PMOS units       put MDN near the density of the hs_bias unit
MDK                    W 5 L 0.5                3.3 times the density match of MKR, because
                                                the DIBL of MKR at 0.5 V of VDS lowers its VGS
                                                by about 40 mV
=====================  =======================  ================================================

The diode group of 22 NMOS units and the output group of 37 units have no
switch. The cascode of every NMOS output holds its drain near nb, so the
output current does not follow VDD. The PMOS outputs move by 0.3 % over
their range of drain voltage, so their switches need no replica. The cell
has 62 instances (59 MOS devices, 3 wire capacitors).

Copy of vbn
-----------

MNR (W 2 um, L 2 um) copies the NMOS unit of hs_bias into the diode pa.
Every unit of hs_bias sits at the drain voltage vbn under a cascode whose
gate z is one VGS above vbn, and z is not a port. MNR gets the same drain
voltage from its cascode MKR, whose gate kg is made by a replica stack. MNS
copies vbn at W/L 1/16 into the PMOS diode pr, and two thirds of that
current run through the diode MDN, near the current density of the hs_bias
unit, and the diode MDK stacked on it. MDN sits 16 mV below vbn at tt, kg
one VGS of MKR above that, and the drain dr of MNR stays within 25 mV of
vbn from -40 C to 125 C at every corner.

The replica takes its current from vbn and not from pa. A replica fed from
pa closes a loop through MKR that has a state at zero current. A revision
with such a replica (not committed) stopped in the supply_sensitivity bench
at slow_cold, because VBE still moved 22.9 uV in the tenth microsecond after
power-up at 1.08 V (schematic, its run folder was reused).

The gain from the core current of hs_bias (MN2) to the mean current of the
nine unit sources at code 32 was read from private operating-point decks of
the schematics of hs_bias and hs_frontend at the supply and process of each
corner (decks in build/gain, tag g).

==========  ======  ==================  ===================  ===========
corner      temp C  core current (uA)   unit current (uA)    gain
==========  ======  ==================  ===================  ===========
tt          -40     0.7738              0.7299               0.9433
tt          27      1.0008              0.9418               0.9411
tt          125     1.3491              1.2681               0.9400
slow_cold   -40     0.6933              0.6388               0.9214
slow_cold   27      0.8984              0.8298               0.9237
slow_cold   125     1.2089              1.1197               0.9262
fast_hot    -40     0.8711              0.8367               0.9606
fast_hot    27      1.1253              1.0740               0.9545
fast_hot    125     1.5229              1.4502               0.9523
==========  ======  ==================  ===================  ===========

From -40 C to 125 C the gain moves by -0.35 % at tt, +0.52 % at slow_cold
and -0.87 % at fast_hot. The same decks on the front end before the
replica gave +14.3 %, +17.2 % and +11.7 %, and a unit current of 0.9306 uA
at tt and 27 C, so the unit current is now 1.2 % higher.

Results
-------

Every figure below is from the schematic of hs_frontend with the schematic
of hs_bias, at the commit that added the replica gate of MKR. Each run
folder is named after the table.

The trim_steps bench runs one operating point at every code at the
corner's supply and temperature (``signoff sim signoff/hatsense.toml
trim_steps --corner CORNER --out build/sim_trim_g_CORNER``).

==========  ============  ============  =================  ==================
corner      step_max_pct  step_min_pct  law_deviation_pct  unit at code 32 uA
==========  ============  ============  =================  ==================
tt          2.773         2.309         0.543              0.9427
slow_cold   2.842         2.265         0.493              0.6399
fast_hot    2.739         2.137         0.745              1.4537
==========  ============  ============  =================  ==================

The limits are a step of at most 3.0 % and at least 2.0 % and a deviation
of at most 1 % at every corner. At fast_hot the unit sources see a drain
voltage that falls with the code while the drain of vgp rises, and the PMOS
outputs sit 0.8 V below their diode. Both compress the range of the unit
current by about 1.1 %, which is where the fast_hot deviation comes from.

The model bench at fast_hot (``signoff sim signoff/hatsense.toml model
--corner fast_hot``) read 3.33 C of fine error after trim at 124 C, against
2.5 C, on the front end before the replica gate. On this design, with the
transfer constants fitted again by ``make transfer``, the model bench of the
sign-off run of ``.ci/run`` on a clean clone of commit 4490c34 read 0.80 C,
1.05 C and 0.77 C at tt, slow_cold and fast_hot.

The supply_sensitivity bench runs the front end with its bias at trim code
32 from 1.08 V to 1.32 V and reads the temperature through the model's
equation (``signoff sim signoff/hatsense.toml supply_sensitivity --corner
CORNER --out build/sim_ss_g_CORNER``). Its row requires at most 1 C/V at
tt.

==========  ======================  ==================================
corner      reading_slope_c_per_v   unit current change, 1.08 to 1.32 V
==========  ======================  ==================================
tt          0.311                   2.18 %
slow_cold   0.106                   2.98 %
fast_hot    0.931                   2.02 %
==========  ======================  ==================================

The reading moves more with the supply than on the front end before the
replica gate (0.269, 0.093 and 0.831 C/V). The copy MNS has its drain on
pr, which follows VDD, so the replica current and kg rise with the supply.
This is the likely cause, but it was not separated.

The other rows that the front end touches were run on the same design with
``signoff sim signoff/hatsense.toml BENCH --corner CORNER --out FOLDER``.

====================  ==============  ===========  =========================
row                   bench           corner       result
====================  ==============  ===========  =========================
current_ratio_error   frontend_ratio  tt           sigma 0.357 %
bias_startup          bias_startup    tt           0.114 us
bias_startup          bias_startup    slow_cold    0.271 us
bias_startup          bias_startup    fast_hot     0.141 us
supply_current        supply          tt           39.643 uA
====================  ==============  ===========  =========================

The folders are build/sim_ratio_g, build/sim_startup_g_CORNER and
build/sim_supply_g. The limits are a sigma of at most 0.6 %, a start-up
within 20 us and at most 40 uA for the whole macro.

Mismatch
--------

You can run the trim law on 30 fixed-seed mismatch samples at slow_cold
with ``make trim_mismatch``. It runs
``signoff sim -j 2 sweeps/trim.toml trim_steps --corner slow_cold --out
build/trim_mismatch``, so no more than two simulations run at once, and it
takes about 4 minutes. The largest and smallest step of each sample are in
the command.log of each sample's folder.

In the run on the current design (``make trim_mismatch``, schematic of
hs_frontend and hs_bias, on the commit that merged the replica gate of MKR)
all 30 samples gave a result, and every one is monotonic: the smallest step
of any sample is 1.07 %. The largest step of a sample runs from 2.71 % to
7.23 %, and 21 of the 30 samples have a step above 3.0 %. The make target
fails, because sweeps/trim.toml holds the largest step to 3 % in every
sample. The steps follow the mismatch of the small unit groups in weak
inversion, so the trim of a single part can land one code away from the
code that a uniform 2.5 % step would give, about 0.2 C. An even trim for
every part needs larger unit groups than the cell carries now.
