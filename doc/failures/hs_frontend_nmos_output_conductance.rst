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
current. With switches of one unit finger per unit, the off group of trim4
leaked 31 nA from vgp and the off group of trim5 23 nA, 2 % to 3 % of the
groups they stand for. The PMOS switch of trim3 leaked 45 nA into pa. The
fast_hot operating point of code 0 also failed once with a singular matrix
at the gate of an off switch.

The fix is a single minimum switch (W 0.15 um to 0.18 um, L 0.13 um) for
every group that turns off, which leaks 1 nA to 2 nA there. The drain side
of a cascode and the drain of a PMOS output need no matched switch, so the
always-on switches were removed. The NMOS switches of the fine bits keep
their source on nc, so they sit at negative VGS when off.

The NMOS diode still ran at 76 mV to 110 mV of VDS at fast_hot, under 4 VT,
so its current fell short of the outputs' by 4 % at the lowest codes and by
2 % at code 32. An NMOS unit of W 0.5 um, L 16 um has four times the current
density of W 1 um, L 8 um at the same area, and doubling the current of the
NMOS diode (a PMOS diode of 33 units instead of 72) raised nb further. A
diode cascode finger wider than the output finger (W 0.5 um against 0.3 um,
both L 8 um) puts the output drains near nb. The ratio of the NMOS outputs
to the diode now moves by 0.1 % over the 64 codes at fast_hot (trim_steps
bench, schematic).
