Temperature drift of the vbn copy in the hs_frontend trim
=========================================================

The unit-count trim copied the NMOS unit of hs_bias with MNR (W 2 um, L
2 um) under a self-cascode MKR whose gate was vbn. MKR held the drain of
MNR one VGS of MKR below vbn, 0.20 V below it at -40 C and 0.055 V below
it at 125 C at tt, while the unit in hs_bias sits at vbn. The copy
therefore lost current to the drain-induced barrier lowering of a 2 um
device, and lost more when cold. The gain from the core current of hs_bias
to the unit current at code 32 rose by 15 % from -40 C to 125 C at tt
(0.849, 0.908, 0.980). The front end before the unit-count trim fell by
5 % over the same range (1.029, 0.994, 0.979), and the transfer constants
in model/transfer.json were fitted on that front end. With the new drift
the model bench at fast_hot reads 3.33 C of fine error after trim, at
124 C, against the 2.5 C of its row (`signoff sim signoff/hatsense.toml
model --corner fast_hot`, schematic, private operating points for the gain).

A replica stack fed from pa was tried first. Nine PMOS units of pa, and two
more that trim3 switches off with the diode group of pa, fed a third of the
MNR current into an NMOS diode at the current density of the unit of
hs_bias and a diode at the density of MKR. The gain then stayed within
0.5 % from -40 C to 125 C, but the unit current rose by 13 % at tt and 26 %
at slow_cold (trim_steps bench, schematic). The same stack with a wider MKR
diode and rebalanced counts met every trim row, but the loop through pa,
the replica and MKR has a state at zero current. In the supply_sensitivity
bench at slow_cold, VBE still moved 22.9 uV in the tenth microsecond after
power-up at 1.08 V, against 20 uV, so the bench stopped (schematic, the
revision was not committed).

Fix
---

The replica now takes its current from its own copy of vbn. MNS (W 0.5 um,
L 8 um) feeds the PMOS diode pr of three units, and two units of pr drive
the stacked diodes MDN (W 0.5 um, L 8 um, near the density of the hs_bias
unit) and MDK (W 5 um, L 0.5 um) that set the gate kg of MKR. MDK is 3.3
times wider than a density match with MKR, because MKR runs at about 0.5 V
of VDS, where its DIBL lowers its VGS by about 40 mV, and MDN sits 16 mV
below vbn. The drain of MNR now stays within 25 mV of vbn from -40 C to
125 C at every corner. The NMOS diode of the trim grew from 18 and 22
units to 22 and 27, and the NMOS outputs from 33 and 16 units to 37 and 18,
to take back the current that MNR gains.

The previous revision of the cell had MNS and MDN at L 4 um and MDK at W
6.6 um. Its replica drew 0.31 uA instead of 0.19 uA, and the supply bench
read 39.793 uA at tt (schematic, the run folder was reused).

The gain from the core current to the unit current at code 32 now moves by
-0.35 % at tt, +0.52 % at slow_cold and -0.87 % at fast_hot from -40 C to
125 C (private operating-point decks, schematic, build/gain tag g). The
unit current at tt and 27 C is 0.9418 uA against 0.9306 uA before. The
trim rows are met at the three corners (build/sim_trim_g_CORNER), and
supply_sensitivity reads 0.311 C/V at tt (build/sim_ss_g_tt). The replica
draws about 0.19 uA, and the supply bench reads 39.643 uA at tt
(build/sim_supply_g). All runs are ``signoff sim signoff/hatsense.toml``
on the schematic. The model bench was not run again, and the transfer
constants in model/transfer.json still come from the front end before the
unit-count trim, so they need fitting again (``make transfer``) before the
model row at fast_hot can be judged.
