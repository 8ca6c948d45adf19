quant_decide stops at slow_cold with timestep too small
=======================================================

quant_decide at slow_cold, -40 C (schematic) stopped at 3.52 us with
'timestep too small' on node vbp, while tt and fast_hot ran through. The bias
line had only the gates of the tail and the diode-connected unit on it, and
the clock edge coupled through the tail devices onto that light node.

The bench now carries a 100 fF estimate of the bias line's wire load from vbp
to VDD, as the real line crosses the macro. A later run at tt, -40 C stopped the
same way at 16.5 us, so both quantizer benches now also run with abstol 1e-13
and vntol 1e-7. All twelve corner and temperature runs then complete.
The bench also stopped printing figures from a transient that ended early,
because the first version counted the missing decisions as a result.
