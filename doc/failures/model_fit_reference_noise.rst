Reference noise on vg dominates the model's noise estimate
==========================================================

The noise estimate of the model fit at tt (schematic) found that vg carries
0.94 mV rms from 1 kHz to 1 GHz, about 0.54 uV/sqrt(Hz) flat up to a pole
near 3 MHz. A .noise run of the integrator deck from 100 kHz to 10 MHz lists
MP4, MP3, MN5 and MN3 of hs_bias, the branch that sets the gate of the vg
follower MN6, as its largest contributors.

vg changes by 1.24 mV rms between the end of ph1 and the end of ph2. The
right plate of the transferring capacitor samples vg at the end of ph1 and
sits on vinv, which follows vg, at the end of ph2, so that change lands on
C_int through C_s and adds 1.55 mV rms to vint in a cycle that transfers
C_ptat. The first estimate also referred it through the parasitic
capacitance at vinv, which gave 2.59 mV. That was wrong, because vinv
follows vg in both phases, so the charge of the parasitic capacitance sums
to its value at the end of a conversion and adds nothing a cycle. The front
end, the OTA and kT/C of the sampling capacitors add 0.37 mV. Over a fine
conversion the vg term amounts to about half a count, and the resolution is
0.108 C rms at tt against the specification's 0.2 C (model, sign-off run of
.ci/run on a clean clone of commit 98ca2ae).

The fit keeps the term in noise_sigma and prints the figure without it in
the parameter file. A low-pass on the gate of the vg follower MN6 or a
quieter reference branch in hs_bias would remove most of it. It was not made,
because the resolution row is met with the term.
