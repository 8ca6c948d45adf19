Model fit integrator decks converge only by source stepping
===========================================================

At slow_cold the operating points of the three integrator decks of the model
fit (open-loop gain and noise, offset, and the capacitance at vinv) print
"Dynamic gmin stepping failed" and "True gmin stepping failed" before source
stepping converges. The first fit read any line with "failed" as a failed run
and stopped.

The fit now fails a run only on a failed source stepping, a transient
operating point, an iteration limit or an error line. Because a converged
point can still be the wrong one, it also checks that vint lies within 20 mV
of vg in the gain and offset decks, and that QA's unit current lies between
50 nA and 50 uA in every front-end run.
