hs_frontend ratio sigma over its limit
======================================

With unit sources of W 18 um, L 5 um (90 um2, overdrive near 0.1 V), frontend_ratio at tt, 1.08 V, -40 C over 30 mismatch samples gave a ratio error sigma of 0.62 %. The limit is 0.6 %.

At that overdrive the threshold mismatch, multiplied by gm/ID, dominated. The units are now W 10 um, L 10 um (100 um2, W/L 1), which lowers gm/ID at about the same area. The sigma is 0.34 % and the units keep 0.28 V of V_DS at slow_cold (schematic).
