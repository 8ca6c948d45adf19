v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT bias and references} 0 -520 0 0 0.5 0.5 {}
T {Junction areas come from the kit device subcircuit, which computes as, ad, ps and pd from w and ng when as is 0.} 0 -470 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} 80 -400 0 0 {name=p3 lab=vg}
C {opin.sym} 80 -370 0 0 {name=p4 lab=vq}
C {opin.sym} 80 -340 0 0 {name=p5 lab=vbp}
C {opin.sym} 80 -310 0 0 {name=p6 lab=vbn}

T {beta multiplier core} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l11 lab=g}
C {lab_pin.sym} 120 30 0 1 {name=l12 lab=g}
C {lab_pin.sym} 120 0 0 1 {name=l13 lab=VDD}
T {W/L 40 keeps the 1x side in weak inversion at 1 uA} 140 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=s2}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=g}
C {lab_pin.sym} 520 30 0 1 {name=l16 lab=z}
C {lab_pin.sym} 520 0 0 1 {name=l17 lab=s2}
T {K = 8, well tied to source so that I = n VT ln8 / R} 540 10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=R1 w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 500 -90 0 1 {name=l19 lab=s2}
T {about 60 kohm for 1 uA at 27 C} 520 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MN1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l20 lab=g}
C {lab_pin.sym} 80 120 0 0 {name=l21 lab=z}
C {lab_pin.sym} 120 150 0 1 {name=l22 lab=y1}
C {lab_pin.sym} 120 120 0 1 {name=l23 lab=VSS}
T {cascode holds MN1 at the VDS of MN2, DIBL of the L 2 um unit is 30 % over 0.6 V} 140 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l24 lab=y1}
C {lab_pin.sym} 80 240 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 120 270 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 120 240 0 1 {name=l27 lab=VSS}
T {NMOS unit} 140 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN2C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l28 lab=z}
C {lab_pin.sym} 480 120 0 0 {name=l29 lab=z}
C {lab_pin.sym} 520 150 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 520 120 0 1 {name=l31 lab=VSS}
T {stacked diode sets the cascode gate z} 540 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l32 lab=vbn}
C {lab_pin.sym} 480 240 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 520 270 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 520 240 0 1 {name=l35 lab=VSS}
T {NMOS unit, its diode defines vbn} 540 250 0 0 0.2 0.2 {}

T {start-up} 900 -200 0 0 0.3 0.3 {}
T {CSU lifts su with the supply ramp and MSENSE, a copy of the core current, pulls it to VSS once the core runs. No static pull-up is used, because a sub-1 % pull-up current cannot be made at every corner.} 900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSTART l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l36 lab=g}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=su}
C {lab_pin.sym} 920 30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l39 lab=VSS}
T {long L keeps its off leakage under 0.3 % of the core at fast_hot} 940 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MSENSE l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l40 lab=su}
C {lab_pin.sym} 880 120 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 920 150 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l43 lab=VSS}
T {NMOS unit} 940 130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 -90 0 0 {name=CSU model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -120 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 900 -60 0 1 {name=l45 lab=su}
T {100 fF, about five times the load on su} 920 -100 0 0 0.2 0.2 {}

T {vbp branch} 1300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1320 30 0 1 {name=l48 lab=vbp}
C {lab_pin.sym} 1320 0 0 1 {name=l49 lab=VDD}
T {PMOS unit} 1340 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MN3C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l50 lab=vbp}
C {lab_pin.sym} 1280 120 0 0 {name=l51 lab=z}
C {lab_pin.sym} 1320 150 0 1 {name=l52 lab=y3}
C {lab_pin.sym} 1320 120 0 1 {name=l53 lab=VSS}
T {as MN1C} 1340 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l54 lab=y3}
C {lab_pin.sym} 1280 240 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 1320 270 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1320 240 0 1 {name=l57 lab=VSS}
T {NMOS unit} 1340 250 0 0 0.2 0.2 {}

T {level shift replica and divider} 1700 -200 0 0 0.3 0.3 {}
T {MN4 carries one unit from MP4 into d and MN5 takes it out again, so t sits one follower VGS above the 0.45 VDD tap.} 1700 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 1720 30 0 1 {name=l60 lab=t}
C {lab_pin.sym} 1720 0 0 1 {name=l61 lab=VDD}
T {PMOS unit} 1740 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MN4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l62 lab=t}
C {lab_pin.sym} 1680 120 0 0 {name=l63 lab=t}
C {lab_pin.sym} 1720 150 0 1 {name=l64 lab=d}
C {lab_pin.sym} 1720 120 0 1 {name=l65 lab=VSS}
T {replica of MN11, same current density as MN6} 1740 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=MN5C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=l66 lab=d}
C {lab_pin.sym} 1680 240 0 0 {name=l67 lab=z}
C {lab_pin.sym} 1720 270 0 1 {name=l68 lab=y5}
C {lab_pin.sym} 1720 240 0 1 {name=l69 lab=VSS}
T {as MN1C} 1740 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l70 lab=y5}
C {lab_pin.sym} 1680 360 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 1720 390 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1720 360 0 1 {name=l73 lab=VSS}
T {NMOS unit} 1740 370 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=R2 w=0.5e-6 l=407e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2100 30 0 1 {name=l75 lab=d}
T {0.55 of 2.4 Mohm, 0.5 uA divider} 2120 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2100 120 0 0 {name=R3 w=0.5e-6 l=333e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 90 0 1 {name=l76 lab=d}
C {lab_pin.sym} 2100 150 0 1 {name=l77 lab=VSS}
T {0.45 of 2.4 Mohm} 2120 110 0 0 0.2 0.2 {}

T {vg follower} 2500 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN6 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l79 lab=t}
C {lab_pin.sym} 2520 30 0 1 {name=l80 lab=vg}
C {lab_pin.sym} 2520 0 0 1 {name=l81 lab=VSS}
T {4x MN4 at 4 uA, weak inversion for about 110 uS} 2540 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 120 0 0 {name=MN7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 90 0 1 {name=l82 lab=vg}
C {lab_pin.sym} 2480 120 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 2520 150 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2520 120 0 1 {name=l85 lab=VSS}
T {NMOS unit} 2540 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 240 0 0 {name=MN8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 210 0 1 {name=l86 lab=vg}
C {lab_pin.sym} 2480 240 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 2520 270 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2520 240 0 1 {name=l89 lab=VSS}
T {NMOS unit} 2540 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 360 0 0 {name=MN9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 330 0 1 {name=l90 lab=vg}
C {lab_pin.sym} 2480 360 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 2520 390 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2520 360 0 1 {name=l93 lab=VSS}
T {NMOS unit} 2540 370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=MN10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 450 0 1 {name=l94 lab=vg}
C {lab_pin.sym} 2480 480 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 2520 510 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2520 480 0 1 {name=l97 lab=VSS}
T {NMOS unit} 2540 490 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=C1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l98 lab=vg}
C {lab_pin.sym} 2900 30 0 1 {name=l99 lab=VSS}
T {C1 to C4 make 5 pF} 2920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 120 0 0 {name=C2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 90 0 1 {name=l100 lab=vg}
C {lab_pin.sym} 2900 150 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 240 0 0 {name=C3 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 210 0 1 {name=l102 lab=vg}
C {lab_pin.sym} 2900 270 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 360 0 0 {name=C4 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 330 0 1 {name=l104 lab=vg}
C {lab_pin.sym} 2900 390 0 1 {name=l105 lab=VSS}

T {vq follower} 3300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MN11 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l107 lab=t}
C {lab_pin.sym} 3320 30 0 1 {name=l108 lab=vq}
C {lab_pin.sym} 3320 0 0 1 {name=l109 lab=VSS}
T {same as MN4, so vq equals the tap} 3340 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3300 120 0 0 {name=MN12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 90 0 1 {name=l110 lab=vq}
C {lab_pin.sym} 3280 120 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 3320 150 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 3320 120 0 1 {name=l113 lab=VSS}
T {NMOS unit} 3340 130 0 0 0.2 0.2 {}

T {wire load estimates} 3300 300 0 0 0.3 0.3 {}
C {capa.sym} 3300 400 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 3300 370 0 1 {name=l114 lab=vbn}
C {lab_pin.sym} 3300 430 0 1 {name=l115 lab=VSS}
T {estimate, vbn line to the other blocks} 3320 390 0 0 0.2 0.2 {}
C {capa.sym} 3300 520 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 3300 490 0 1 {name=l116 lab=vbp}
C {lab_pin.sym} 3300 550 0 1 {name=l117 lab=VSS}
T {estimate, vbp line to the other blocks} 3320 510 0 0 0.2 0.2 {}

T {bias line decoupling} 3700 300 0 0 0.3 0.3 {}
T {The quantizer tail and the switched loads kick vbp and vbn through their
gate-drain capacitance at every clock edge. 0.5 pF on each line holds them
(both lines stopped a whole-circuit transient before they were decoupled).} 3700 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 460 0 0 {name=CDP model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 430 0 1 {name=l118 lab=vbp}
C {lab_pin.sym} 3700 490 0 1 {name=l119 lab=VDD}
T {0.5 pF to VDD, the source of every vbp device} 3720 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 620 0 0 {name=CDN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 590 0 1 {name=l120 lab=vbn}
C {lab_pin.sym} 3700 650 0 1 {name=l121 lab=VSS}
T {0.5 pF to VSS, the source of every vbn device} 3720 630 0 0 0.2 0.2 {}
