Model fit trim runs read VBE before it settled
==============================================

The first trim sweep of model/fit.py read QA at 5.9 us after a 1 us supply
ramp. In its development runs at tt (schematic), at code 32, VBE_A still moved 0.48 mV between 4.9 us and 5.9 us,
because vbe only starts to rise about 3 us into the run, once the bias and
the front-end mirrors have started. That is most of a trim step (0.64 mV).

Each trim run now lasts 12 us and is read at 11.9 us, where VBE_A is within
1 uV of its value at 30 us. Every operating-point run of the fit compares
VBE_A with its value 1 us or 2 us earlier and fails above 20 uV.

The 64 separate runs from a supply ramp took about 15 minutes of wall time a
fit at tt in the sign-off run of .ci/run on commit c3d3bb8 (four runs of 16
codes, 192 s to 271 s each), and each sign-off run makes nine fits. The
sweep now runs in eight transients of eight adjacent codes: the first code
settles for 12 us from the ramp and each later one for 4 us after its bits
step, which moves the unit current by one trim step. Against the 64 separate
runs of the sign-off run of .ci/run on commit c3d3bb8, the sweeps gave VBE_A
within 2.1 uV at every code at slow_cold (private runs of the same decks,
schematic), and moved at most 9.3 uV in the last us, in about 18 s each, run
side by side on an otherwise idle machine.
