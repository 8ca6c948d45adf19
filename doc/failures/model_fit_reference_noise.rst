Reference noise on vg dominates the model's noise estimate
==========================================================

The noise estimate of the model fit at tt (schematic) found that vg carries
0.94 mV rms from 1 kHz to 1 GHz, about 0.54 uV/sqrt(Hz) flat up to a pole
near 3 MHz. A .noise run of the integrator deck from 100 kHz to 10 MHz lists
MP4, MP3, MN5 and MN3 of hs_bias, the branch that sets the gate of the vg
follower MN6, as its largest contributors.

vg changes by 1.24 mV rms between the end of ph1 and the end of ph2, and
every plate on vinv follows it, so it adds 2.59 mV rms to vint each cycle.
The front end, the OTA and kT/C of the sampling capacitors add 0.37 mV. Over
a fine conversion the vg term amounts to about one count.

The fit keeps the term in noise_sigma and prints the figure without it in
the parameter file. The fix belongs to hs_bias (a low-pass on the gate of MN6
or a quieter reference branch) and was not made here.
