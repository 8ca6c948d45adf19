* Test case: capacitor instances of a small hs_scnet
.subckt hs_scnet VDD VSS vbe vg vinv vint
XCV1 vbe_r vbe_l cap_cmim w=5u l=5u m=1
XCV2 vbe_r vbe_l cap_cmim w=5u l=5u m=1
XCP1 ptat_r vbe cap_cmim w=5u l=5u m=1
XCP2 ptat_r vbe cap_cmim w=5u l=5u m=1
XCP3 ptat_r vbe cap_cmim w=5e-6 l=5e-6 m=1
XCI1 int_a int_b cap_cmim w=5u l=5u m=1
XCI2 int_a int_b cap_cmim w=5u l=5u m=1
XSP1 ptat_r p_vg vg VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
CW1 vinv VSS 10f m=1
.ends
