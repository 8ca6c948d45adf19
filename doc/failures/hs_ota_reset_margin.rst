hs_ota: phase margin under 55 degrees in reset and hold
=========================================================

With one 50 fF compensation unit at vint, ota_loop (schematic) gave a phase margin of 53 to 55 degrees in the reset and hold configurations at every corner, while the transfer configuration had over 80 degrees. In reset the feedback factor is 1 and C_int no longer loads vint, so the crossover moves up to 15 MHz, near the mirror and folding poles.

Six units (300 fF) at vint bring the reset crossover down to about 11 MHz and the margin to 62 degrees. The transfer crossover stays above 4 MHz (tau below 40 ns).
