v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator OTA} -400 -400 0 0 0.6 0.6 {}
T {Junction areas are left to the kit's device subcircuit, which computes as, ad, ps and pd from w and ng.} -400 -340 0 0 0.25 0.25 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -200 0 0 {name=p3 lab=vbp}
C {ipin.sym} -360 -170 0 0 {name=p4 lab=vbn}
C {ipin.sym} -360 -140 0 0 {name=p5 lab=vinv}
C {ipin.sym} -360 -110 0 0 {name=p6 lab=vg}
C {opin.sym} -340 -80 0 0 {name=p7 lab=vint}

T {PMOS mirror, 4.5 uA} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fold1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W/L 4 keeps VSG above Vsd + cascode Vdsat at fast_hot} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MS2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=fold2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {matches MS1} 340 20 0 0 0.2 0.2 {}

T {PMOS cascodes, 2 uA} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCP1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=fold1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vint}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
T {wide for low Vdsat and a high folding pole} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MCP2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=fold2}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VDD}
T {matches MCP1} 340 220 0 0 0.2 0.2 {}

T {NMOS cascodes, 2 uA} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vint}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=sink1}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {L 2 um for output resistance} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MCN2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=sink2}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=VSS}
T {matches MCN1} 340 420 0 0 0.2 0.2 {}

T {Branch sinks, four stacked pairs of vbn units a side} 0 520 0 0 0.3 0.3 {}
T {Each stacked pair of units carries about 0.5 uA. Eight units a side average their threshold mismatch, which otherwise dominates the offset.} 0 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MK1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=sink1}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=stack10}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MK2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l111 lab=stack10}
C {lab_pin.sym} -20 680 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 20 710 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l114 lab=VSS}
T {vbn units} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=MK3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l29 lab=sink1}
C {lab_pin.sym} 130 600 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 170 630 0 1 {name=l31 lab=stack11}
C {lab_pin.sym} 170 600 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 680 0 0 {name=MK4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 650 0 1 {name=l115 lab=stack11}
C {lab_pin.sym} 130 680 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 170 710 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 170 680 0 1 {name=l118 lab=VSS}
T {vbn units} 190 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MK5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=sink1}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 320 630 0 1 {name=l35 lab=stack12}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=MK6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 650 0 1 {name=l119 lab=stack12}
C {lab_pin.sym} 280 680 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 320 710 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 320 680 0 1 {name=l122 lab=VSS}
T {vbn units} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MK7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l37 lab=sink1}
C {lab_pin.sym} 430 600 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 470 630 0 1 {name=l39 lab=stack13}
C {lab_pin.sym} 470 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 680 0 0 {name=MK8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 650 0 1 {name=l123 lab=stack13}
C {lab_pin.sym} 430 680 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 470 710 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 470 680 0 1 {name=l126 lab=VSS}
T {vbn units} 490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MK9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l127 lab=sink2}
C {lab_pin.sym} 580 600 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 620 630 0 1 {name=l129 lab=stack20}
C {lab_pin.sym} 620 600 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MK10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l131 lab=stack20}
C {lab_pin.sym} 580 680 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 620 710 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 620 680 0 1 {name=l134 lab=VSS}
T {vbn units} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MK11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l135 lab=sink2}
C {lab_pin.sym} 730 600 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 770 630 0 1 {name=l137 lab=stack21}
C {lab_pin.sym} 770 600 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 680 0 0 {name=MK12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 650 0 1 {name=l139 lab=stack21}
C {lab_pin.sym} 730 680 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 770 710 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 770 680 0 1 {name=l142 lab=VSS}
T {vbn units} 790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MK13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l143 lab=sink2}
C {lab_pin.sym} 880 600 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 920 630 0 1 {name=l145 lab=stack22}
C {lab_pin.sym} 920 600 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=MK14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l147 lab=stack22}
C {lab_pin.sym} 880 680 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 920 710 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 920 680 0 1 {name=l150 lab=VSS}
T {vbn units} 940 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 600 0 0 {name=MK15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 570 0 1 {name=l151 lab=sink2}
C {lab_pin.sym} 1030 600 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 1070 630 0 1 {name=l153 lab=stack23}
C {lab_pin.sym} 1070 600 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 680 0 0 {name=MK16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 650 0 1 {name=l155 lab=stack23}
C {lab_pin.sym} 1030 680 0 0 {name=l156 lab=vbn}
C {lab_pin.sym} 1070 710 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1070 680 0 1 {name=l158 lab=VSS}
T {vbn units} 1090 700 0 0 0.2 0.2 {}

T {Input pair, 2.5 uA each} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MI1 l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=fold1}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=vinv}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=VSS}
T {weak inversion for gm, 96 um2 for offset} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MI2 l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l45 lab=fold2}
C {lab_pin.sym} 280 800 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 320 830 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 320 800 0 1 {name=l48 lab=VSS}
T {matches MI1} 340 820 0 0 0.2 0.2 {}

T {Tail, five vbn units} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=VSS}
T {vbn unit} 40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 180 1000 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 220 1030 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l56 lab=VSS}
T {vbn unit} 240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 380 1000 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 420 1030 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l60 lab=VSS}
T {vbn unit} 440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 580 1000 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 620 1030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l64 lab=VSS}
T {vbn unit} 640 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MT5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 780 1000 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 820 1030 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l68 lab=VSS}
T {vbn unit} 840 1020 0 0 0.2 0.2 {}

T {PMOS cascode bias} 700 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RBP w=0.5e-6 l=360e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l70 lab=lift}
T {about 190 kohm, sets about 0.2 V PTAT across the mirror} 740 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MBP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l71 lab=lift}
C {lab_pin.sym} 680 200 0 0 {name=l72 lab=vcp}
C {lab_pin.sym} 720 230 0 1 {name=l73 lab=vcp}
C {lab_pin.sym} 720 200 0 1 {name=l74 lab=VDD}
T {replica of MCP1 at 1 uA} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MBPS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l75 lab=vcp}
C {lab_pin.sym} 680 400 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 720 430 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l78 lab=VSS}
T {vbn unit} 740 420 0 0 0.2 0.2 {}

T {NMOS cascode bias} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MBNS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 1020 30 0 1 {name=l81 lab=vcn}
C {lab_pin.sym} 1020 0 0 1 {name=l82 lab=VDD}
T {vbp unit} 1040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MBN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l83 lab=vcn}
C {lab_pin.sym} 980 200 0 0 {name=l84 lab=vcn}
C {lab_pin.sym} 1020 230 0 1 {name=l85 lab=shift}
C {lab_pin.sym} 1020 200 0 1 {name=l86 lab=VSS}
T {replica of MCN1 at 1 uA} 1040 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 400 0 0 {name=RBN w=0.5e-6 l=340e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 370 0 1 {name=l87 lab=shift}
C {lab_pin.sym} 1020 430 0 1 {name=l88 lab=VSS}
T {about 180 kohm, 0.18 V PTAT on the sinks} 1040 410 0 0 0.2 0.2 {}

T {Compensation, ten 50 fF units} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CC1 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l89 lab=vint}
C {lab_pin.sym} 0 1230 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 1200 0 0 {name=CC2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 150 1170 0 1 {name=l91 lab=vint}
C {lab_pin.sym} 150 1230 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CC3 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l93 lab=vint}
C {lab_pin.sym} 300 1230 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 450 1200 0 0 {name=CC4 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 450 1170 0 1 {name=l95 lab=vint}
C {lab_pin.sym} 450 1230 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CC5 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l97 lab=vint}
C {lab_pin.sym} 600 1230 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 750 1200 0 0 {name=CC6 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1170 0 1 {name=l99 lab=vint}
C {lab_pin.sym} 750 1230 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CC7 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l99a lab=vint}
C {lab_pin.sym} 900 1230 0 1 {name=l100a lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 1200 0 0 {name=CC8 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1170 0 1 {name=l99b lab=vint}
C {lab_pin.sym} 1050 1230 0 1 {name=l100b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CC9 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l99c lab=vint}
C {lab_pin.sym} 1200 1230 0 1 {name=l100c lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1350 1200 0 0 {name=CC10 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1170 0 1 {name=l99d lab=vint}
C {lab_pin.sym} 1350 1230 0 1 {name=l100d lab=VSS}
T {500 fF holds 55 degrees in hold and reset with the real quantizer load, transfer crossover stays above 4 MHz} 1450 1190 0 0 0.2 0.2 {}

T {Wire loads, estimates} 0 1320 0 0 0.3 0.3 {}
C {capa.sym} 0 1400 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l101 lab=fold1}
C {lab_pin.sym} 0 1430 0 1 {name=l102 lab=VSS}
C {capa.sym} 150 1400 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 150 1370 0 1 {name=l103 lab=fold2}
C {lab_pin.sym} 150 1430 0 1 {name=l104 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 300 1370 0 1 {name=l105 lab=vint}
C {lab_pin.sym} 300 1430 0 1 {name=l106 lab=VSS}
C {capa.sym} 450 1400 0 0 {name=CW4 value=5f m=1}
C {lab_pin.sym} 450 1370 0 1 {name=l107 lab=mirror}
C {lab_pin.sym} 450 1430 0 1 {name=l108 lab=VSS}
C {capa.sym} 600 1400 0 0 {name=CW5 value=5f m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l109 lab=vinv}
C {lab_pin.sym} 600 1430 0 1 {name=l110 lab=VSS}
