NMOS output conductance and leakage in the hs_frontend trim
===========================================================

The first unit-count trim ran every NMOS output unit (W 1 um, L 8 um) at
the drain voltage of the next diode. Its current rose 36 % from 0.25 V to
0.7 V of drain voltage at 200 nA, and a 2/2 um unit 27 %, so the reference
copy of vbn gave 1.29 uA for 1 uA and the law bent by 7 % at tt (schematic,
trim_steps bench). A PMOS unit of W 1 um, L 8 um moved 0.4 % over the same
range.

The fix is a stacked diode on nb and nc with a cascode finger on every NMOS
unit, so that each NMOS unit sits at the drain voltage of its diode, and a
self-cascode on the copy of vbn. The knobs stay on the PMOS side where
possible.

At fast_hot the lv NMOS devices run at 60 mV to 80 mV of VGS at 30 nA and a
0.5/0.5 um switch leaks 13 nA at VGS = 0, so an off group still carries
current. Switches of L 0.13 um leak about 15 times less. An NMOS switch of
L 0.13 um that passes nc (0.6 V) is too weak at slow_cold and left the PMOS
outputs 45 mV of drain voltage, so the outputs of pa keep L 0.5 um switches.
The fast_hot operating point of the trim bench still failed with a singular
matrix at an off switch in the last run, which is open.
