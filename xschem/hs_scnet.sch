v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator switch network} -400 -400 0 0 0.6 0.6 {}
T {Junction areas are left to the kit's device subcircuit, which computes as, ad, ps and pd from w and ng.} -400 -340 0 0 0.25 0.25 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -200 0 0 {name=p3 lab=vbe}
C {ipin.sym} -360 -170 0 0 {name=p4 lab=vg}
C {iopin.sym} -380 -140 0 0 {name=p5 lab=vinv}
C {iopin.sym} -380 -110 0 0 {name=p6 lab=vint}
C {ipin.sym} -360 -80 0 0 {name=p7 lab=p_vg}
C {ipin.sym} -360 -50 0 0 {name=p8 lab=p_inv}
C {ipin.sym} -360 -20 0 0 {name=p9 lab=v_vg}
C {ipin.sym} -360 10 0 0 {name=p10 lab=v_inv}
C {ipin.sym} -360 40 0 0 {name=p11 lab=v_lo}
C {ipin.sym} -360 70 0 0 {name=p12 lab=v_hi_n}
C {ipin.sym} -360 100 0 0 {name=p13 lab=i_nor}
C {ipin.sym} -360 130 0 0 {name=p14 lab=i_nor_n}
C {ipin.sym} -360 160 0 0 {name=p15 lab=i_swp}
C {ipin.sym} -360 190 0 0 {name=p16 lab=i_swp_n}
C {ipin.sym} -360 220 0 0 {name=p17 lab=rst}
C {ipin.sym} -360 250 0 0 {name=p18 lab=rst_n}

T {C_vbe, two 50 fF units} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CV1 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=lv1a lab=vbe_r}
C {lab_pin.sym} 0 30 0 1 {name=lv1b lab=vbe_l}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CV2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 1 {name=lv2a lab=vbe_r}
C {lab_pin.sym} 150 30 0 1 {name=lv2b lab=vbe_l}

T {C_ptat, fifteen 50 fF units, left plate on vbe} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CP1 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=lp1a lab=ptat_r}
C {lab_pin.sym} 0 230 0 1 {name=lp1b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=CP2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 1 {name=lp2a lab=ptat_r}
C {lab_pin.sym} 150 230 0 1 {name=lp2b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CP3 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=lp3a lab=ptat_r}
C {lab_pin.sym} 300 230 0 1 {name=lp3b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=CP4 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 450 170 0 1 {name=lp4a lab=ptat_r}
C {lab_pin.sym} 450 230 0 1 {name=lp4b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CP5 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=lp5a lab=ptat_r}
C {lab_pin.sym} 600 230 0 1 {name=lp5b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 750 200 0 0 {name=CP6 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 750 170 0 1 {name=lp6a lab=ptat_r}
C {lab_pin.sym} 750 230 0 1 {name=lp6b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CP7 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=lp7a lab=ptat_r}
C {lab_pin.sym} 900 230 0 1 {name=lp7b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1050 200 0 0 {name=CP8 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 170 0 1 {name=lp8a lab=ptat_r}
C {lab_pin.sym} 1050 230 0 1 {name=lp8b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CP9 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=lp9a lab=ptat_r}
C {lab_pin.sym} 1200 230 0 1 {name=lp9b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1350 200 0 0 {name=CP10 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 170 0 1 {name=lp10a lab=ptat_r}
C {lab_pin.sym} 1350 230 0 1 {name=lp10b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CP11 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=lp11a lab=ptat_r}
C {lab_pin.sym} 1500 230 0 1 {name=lp11b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1650 200 0 0 {name=CP12 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 170 0 1 {name=lp12a lab=ptat_r}
C {lab_pin.sym} 1650 230 0 1 {name=lp12b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CP13 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=lp13a lab=ptat_r}
C {lab_pin.sym} 1800 230 0 1 {name=lp13b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 1950 200 0 0 {name=CP14 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 170 0 1 {name=lp14a lab=ptat_r}
C {lab_pin.sym} 1950 230 0 1 {name=lp14b lab=vbe}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CP15 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=lp15a lab=ptat_r}
C {lab_pin.sym} 2100 230 0 1 {name=lp15b lab=vbe}

T {C_int, twelve 50 fF units} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CI1 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=li1a lab=int_a}
C {lab_pin.sym} 0 430 0 1 {name=li1b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=CI2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 1 {name=li2a lab=int_a}
C {lab_pin.sym} 150 430 0 1 {name=li2b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CI3 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=li3a lab=int_a}
C {lab_pin.sym} 300 430 0 1 {name=li3b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 450 400 0 0 {name=CI4 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 450 370 0 1 {name=li4a lab=int_a}
C {lab_pin.sym} 450 430 0 1 {name=li4b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CI5 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=li5a lab=int_a}
C {lab_pin.sym} 600 430 0 1 {name=li5b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 750 400 0 0 {name=CI6 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 750 370 0 1 {name=li6a lab=int_a}
C {lab_pin.sym} 750 430 0 1 {name=li6b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CI7 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=li7a lab=int_a}
C {lab_pin.sym} 900 430 0 1 {name=li7b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 1050 400 0 0 {name=CI8 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 370 0 1 {name=li8a lab=int_a}
C {lab_pin.sym} 1050 430 0 1 {name=li8b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CI9 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=li9a lab=int_a}
C {lab_pin.sym} 1200 430 0 1 {name=li9b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 1350 400 0 0 {name=CI10 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 370 0 1 {name=li10a lab=int_a}
C {lab_pin.sym} 1350 430 0 1 {name=li10b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CI11 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=li11a lab=int_a}
C {lab_pin.sym} 1500 430 0 1 {name=li11b lab=int_b}
C {sg13g2_pr/cap_cmim.sym} 1650 400 0 0 {name=CI12 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 370 0 1 {name=li12a lab=int_a}
C {lab_pin.sym} 1650 430 0 1 {name=li12b lab=int_b}

T {C_ptat right plate} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=SP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=ptat_r}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=p_vg}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=vg}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
T {R_on about 10 kohm on 750 fF, L 0.5 um for a low threshold} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=SP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l5 lab=ptat_r}
C {lab_pin.sym} 380 600 0 0 {name=l6 lab=p_inv}
C {lab_pin.sym} 420 630 0 1 {name=l7 lab=vinv}
C {lab_pin.sym} 420 600 0 1 {name=l8 lab=VSS}
T {as SP1} 440 620 0 0 0.2 0.2 {}

T {C_vbe right plate} 800 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=SV1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l9 lab=vbe_r}
C {lab_pin.sym} 780 600 0 0 {name=l10 lab=v_vg}
C {lab_pin.sym} 820 630 0 1 {name=l11 lab=vg}
C {lab_pin.sym} 820 600 0 1 {name=l12 lab=VSS}
T {half width for 100 fF, less injection} 840 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=SV2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l13 lab=vbe_r}
C {lab_pin.sym} 1180 600 0 0 {name=l14 lab=v_inv}
C {lab_pin.sym} 1220 630 0 1 {name=l15 lab=vinv}
C {lab_pin.sym} 1220 600 0 1 {name=l16 lab=VSS}
T {as SV1} 1240 620 0 0 0.2 0.2 {}

T {C_vbe left plate} 1600 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=SV3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l17 lab=vbe_l}
C {lab_pin.sym} 1580 600 0 0 {name=l18 lab=v_lo}
C {lab_pin.sym} 1620 630 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l20 lab=VSS}
T {full gate drive, 100 fF} 1640 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=SV4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l21 lab=vbe}
C {lab_pin.sym} 1980 600 0 0 {name=l22 lab=v_hi_n}
C {lab_pin.sym} 2020 630 0 1 {name=l23 lab=vbe_l}
C {lab_pin.sym} 2020 600 0 1 {name=l24 lab=VDD}
T {PMOS because vbe reaches 0.85 V, VSG = vbe} 2040 620 0 0 0.2 0.2 {}

T {C_int normal} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=SN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=int_a}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=i_nor}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=vinv}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=VSS}
T {NMOS half of the gate} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=SN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l29 lab=vinv}
C {lab_pin.sym} 380 800 0 0 {name=l30 lab=i_nor_n}
C {lab_pin.sym} 420 830 0 1 {name=l31 lab=int_a}
C {lab_pin.sym} 420 800 0 1 {name=l32 lab=VDD}
T {twice the NMOS width for the lower hole mobility} 440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=SN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l33 lab=int_b}
C {lab_pin.sym} 780 800 0 0 {name=l34 lab=i_nor}
C {lab_pin.sym} 820 830 0 1 {name=l35 lab=vint}
C {lab_pin.sym} 820 800 0 1 {name=l36 lab=VSS}
T {as SN1} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=SN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l37 lab=vint}
C {lab_pin.sym} 1180 800 0 0 {name=l38 lab=i_nor_n}
C {lab_pin.sym} 1220 830 0 1 {name=l39 lab=int_b}
C {lab_pin.sym} 1220 800 0 1 {name=l40 lab=VDD}
T {as SN2} 1240 820 0 0 0.2 0.2 {}

T {C_int swapped} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=SW1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l41 lab=int_a}
C {lab_pin.sym} -20 1000 0 0 {name=l42 lab=i_swp}
C {lab_pin.sym} 20 1030 0 1 {name=l43 lab=vint}
C {lab_pin.sym} 20 1000 0 1 {name=l44 lab=VSS}
T {as SN1} 40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=SW2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l45 lab=vint}
C {lab_pin.sym} 380 1000 0 0 {name=l46 lab=i_swp_n}
C {lab_pin.sym} 420 1030 0 1 {name=l47 lab=int_a}
C {lab_pin.sym} 420 1000 0 1 {name=l48 lab=VDD}
T {as SN2} 440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=SW3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l49 lab=int_b}
C {lab_pin.sym} 780 1000 0 0 {name=l50 lab=i_swp}
C {lab_pin.sym} 820 1030 0 1 {name=l51 lab=vinv}
C {lab_pin.sym} 820 1000 0 1 {name=l52 lab=VSS}
T {as SN1} 840 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=SW4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l53 lab=vinv}
C {lab_pin.sym} 1180 1000 0 0 {name=l54 lab=i_swp_n}
C {lab_pin.sym} 1220 1030 0 1 {name=l55 lab=int_b}
C {lab_pin.sym} 1220 1000 0 1 {name=l56 lab=VDD}
T {as SN2} 1240 1020 0 0 0.2 0.2 {}

T {Reset} 1600 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=SR1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l57 lab=vinv}
C {lab_pin.sym} 1580 800 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 1620 830 0 1 {name=l59 lab=vint}
C {lab_pin.sym} 1620 800 0 1 {name=l60 lab=VSS}
T {as SN1} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=SR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l61 lab=vint}
C {lab_pin.sym} 1980 800 0 0 {name=l62 lab=rst_n}
C {lab_pin.sym} 2020 830 0 1 {name=l63 lab=vinv}
C {lab_pin.sym} 2020 800 0 1 {name=l64 lab=VDD}
T {as SN2} 2040 820 0 0 0.2 0.2 {}

T {Wire loads, estimates} 0 1120 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=CW1 value=10f m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l65 lab=vinv}
C {lab_pin.sym} 0 1230 0 1 {name=l66 lab=VSS}
C {capa.sym} 150 1200 0 0 {name=CW2 value=10f m=1}
C {lab_pin.sym} 150 1170 0 1 {name=l67 lab=vint}
C {lab_pin.sym} 150 1230 0 1 {name=l68 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l69 lab=vg}
C {lab_pin.sym} 300 1230 0 1 {name=l70 lab=VSS}
C {capa.sym} 450 1200 0 0 {name=CW4 value=10f m=1}
C {lab_pin.sym} 450 1170 0 1 {name=l71 lab=vbe}
C {lab_pin.sym} 450 1230 0 1 {name=l72 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=CW5 value=8f m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l73 lab=ptat_r}
C {lab_pin.sym} 600 1230 0 1 {name=l74 lab=VSS}
C {capa.sym} 750 1200 0 0 {name=CW6 value=6f m=1}
C {lab_pin.sym} 750 1170 0 1 {name=l75 lab=int_a}
C {lab_pin.sym} 750 1230 0 1 {name=l76 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=CW7 value=6f m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l77 lab=int_b}
C {lab_pin.sym} 900 1230 0 1 {name=l78 lab=VSS}
C {capa.sym} 1050 1200 0 0 {name=CW8 value=2f m=1}
C {lab_pin.sym} 1050 1170 0 1 {name=l79 lab=vbe_r}
C {lab_pin.sym} 1050 1230 0 1 {name=l80 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=CW9 value=2f m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l81 lab=vbe_l}
C {lab_pin.sym} 1200 1230 0 1 {name=l82 lab=VSS}
