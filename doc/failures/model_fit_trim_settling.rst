Model fit trim runs read VBE before it settled
==============================================

The first trim sweep of model/fit.py read QA at 5.9 us after a 1 us supply
ramp. In its development runs at tt (schematic), at code 32, VBE_A still moved 0.48 mV between 4.9 us and 5.9 us,
because vbe only starts to rise about 3 us into the run, once the bias and
the front-end mirrors have started. That is most of a trim step (0.64 mV).

Each trim run now lasts 12 us and is read at 11.9 us, where VBE_A is within
1 uV of its value at 30 us. Every operating-point run of the fit compares
VBE_A with its value 1 us or 2 us earlier and fails above 20 uV.
