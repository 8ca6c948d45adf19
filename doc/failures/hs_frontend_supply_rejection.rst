Reading moves with the supply in the front end's trim mirror chain
==================================================================

The first run of the supply_sensitivity bench missed its 1 C/V bound at
every corner. The reading of hs_bias with hs_frontend at trim code 32 fell
from 27.45 C at 1.08 V to 26.55 C at 1.32 V at tt, 3.75 C/V, and the unit
current of QA rose by 15.1 % of its 1.2 V value over the range. Nearly all
of the change is in VBE at one unit (663.09 mV to 667.12 mV), while
delta-VBE moves by only 61 uV.

The bias core was suspected first, because its PMOS pair has L 1 um and no
cascode. To separate the two blocks, hs_bias and hs_frontend were fed from
their own supplies in private operating-point decks, with one supply moved
from 1.08 V to 1.32 V and the other held at 1.2 V.

| corner | both move, C/V | hs_bias alone, C/V | hs_frontend alone, C/V | core current, % | unit current, % |
| --- | --- | --- | --- | --- | --- |
| tt | 3.75 | 0.094 | 3.66 | 0.44 | 15.1 |
| slow_cold | 2.55 | 0.069 | 2.47 | 0.58 | 19.8 |
| fast_hot | 5.06 | 0.229 | 4.83 | 0.63 | 10.4 |

The core current (MN2) moves by less than 0.7 % at every corner, so the
NMOS cascodes already hold the beta multiplier. A PMOS pair of L 2 um (W
doubled) changed the core's share to 0.076 C/V at tt and 0.31 C/V at
fast_hot, and tying the body of R1 to VDD changed nothing, so hs_bias was
left as it is.

The loss is in the trim mirror chain of hs_frontend. At tt the first NMOS
unit MNA0 (W 2 um, L 2 um) takes 9.2 % more current over the range, because
its drain pa sits one PMOS VSG below VDD and follows the supply while the
diode MN2 in hs_bias holds its own drain at vbn. The second NMOS stage MNC0
(L 8 um, drain vgp) adds about 6 %, and MPB and the unit sources add less
than 1 % each. The fix belongs in that chain (cascodes on MNA0 and MNC0, or
drains held at the voltage of their diodes), which was being rebuilt
separately when this was found. Until then the supply_sensitivity row
stands in signoff/pending.

The figures come from `signoff sim signoff/hatsense.toml supply_sensitivity
--corner X` at tt, slow_cold and fast_hot on the schematic, and the split
from private decks of the same cells at the same corners.

In the rebuilt chain every NMOS output sits under a cascode whose gate is
the top of the stacked diode nc, so its drain no longer follows VDD. The
reading now moves 0.269 C/V at tt, 0.093 C/V at slow_cold and 0.831 C/V at
fast_hot, and the unit current by 2.0 %, 2.8 % and 1.9 % over the supply
range (`signoff sim signoff/hatsense.toml supply_sensitivity --corner X`,
schematic).
