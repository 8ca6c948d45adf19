hs_ota: offset over 3 mV at 3 sigma from the branch sinks
===========================================================

ota_offset with 30 mismatch samples at tt (schematic) gave a sigma of 1.21 mV and 3.84 mV at 3 sigma, over the 3 mV target, with two vbn units (4 um2 each) as the sink of each cascode branch. Those sinks carried most of the referred threshold mismatch.

Each sink is now four stacked pairs of vbn units, which keeps the unit geometry and the branch current near 2 uA while averaging eight units a side. The input pair went from 64 to 96 um2. The same run now gives a sigma of 0.635 mV and 1.98 mV at 3 sigma.

Degenerating the sinks with rppd was also tried and dropped. The gate bias comes from an undegenerated unit in hs_bias, so the sink current fell to half.
