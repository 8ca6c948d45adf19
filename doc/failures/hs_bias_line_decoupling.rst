Bias lines kicked by switched loads
===================================

ctrl_check (schematic, tt) with the real hs_bias in place of an ideal current
stopped on "Timestep too small" at node vbp, 3 ns after a falling clock edge,
when the quantizer tail steps and couples into vbp through its gate-drain
capacitance. vbp and vbn carried only 20 fF of estimated wire load on a
diode of about 40 kOhm.

Each line now has 0.5 pF of cap_cmim to the source rail of its devices (CDP,
CDN in hs_bias).
