v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator OTA} -560 -820 0 0 0.6 0.6 {}
T {Folded cascode, NMOS input pair, PMOS folding mirror. Junction areas are left to the kit's device subcircuit, which computes as, ad, ps and pd from w and ng.} -560 -760 0 0 0.25 0.25 {}
C {iopin.sym} -560 -700 2 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -670 2 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -700 0 0 {name=p3 lab=vbp}
C {ipin.sym} -440 -670 0 0 {name=p4 lab=vbn}
C {ipin.sym} -320 -700 0 0 {name=p5 lab=vinv}
C {ipin.sym} -320 -670 0 0 {name=p6 lab=vg}

T {PMOS folding mirror, 5.0 uA} 220 -630 0 0 0.3 0.3 {}
N -40 -640 0 -640 {lab=VDD}
N 0 -640 840 -640 {lab=VDD}
C {lab_pin.sym} -40 -640 0 0 {name=l1 lab=VDD}
N 0 -640 0 -610 {lab=VDD}
N 840 -640 840 -610 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -580 0 1 {name=MS1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -580 0 0 {name=l2 lab=VDD}
T {W/L 4 keeps VSG above Vsd + cascode Vdsat at fast_hot} -50 -600 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -580 0 0 {name=MS2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -580 0 1 {name=l3 lab=VDD}
T {matches MS1} 890 -600 0 0 0.2 0.2 {}
N 40 -580 420 -580 {lab=mirror}
N 420 -580 800 -580 {lab=mirror}
C {lab_pin.sym} 420 -580 0 1 {name=l4 lab=mirror}

T {PMOS cascodes, 2 uA} 220 -500 0 0 0.3 0.3 {}
N 0 -550 0 -520 {lab=fold1}
N 0 -520 0 -490 {lab=fold1}
C {lab_pin.sym} 0 -520 0 0 {name=l84 lab=fold1}
N 840 -550 840 -520 {lab=fold2}
N 840 -520 840 -490 {lab=fold2}
C {lab_pin.sym} 840 -520 0 1 {name=l85 lab=fold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -460 0 1 {name=MCP1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -460 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 40 -460 0 1 {name=l6 lab=vcp}
T {wide for low Vdsat and a high folding pole} -50 -480 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -460 0 0 {name=MCP2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -460 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 800 -460 0 0 {name=l8 lab=vcp}
T {matches MCP1} 890 -480 0 0 0.2 0.2 {}

N 0 -430 0 -400 {lab=vint}
N 0 -400 0 -370 {lab=vint}
N -120 -400 0 -400 {lab=vint}
C {opin.sym} -120 -400 2 0 {name=p7 lab=vint}
N 840 -430 840 -400 {lab=mirror}
N 840 -400 840 -370 {lab=mirror}
N 840 -400 880 -400 {lab=mirror}
C {lab_pin.sym} 880 -400 0 1 {name=l9 lab=mirror}

T {NMOS cascodes, 2 uA} 220 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -340 0 1 {name=MCN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -340 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 40 -340 0 1 {name=l11 lab=vcn}
T {L 2 um for output resistance} -50 -360 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -340 0 0 {name=MCN2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -340 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -340 0 0 {name=l13 lab=vcn}
T {matches MCN1} 890 -360 0 0 0.2 0.2 {}

T {Input pair, 3.2 uA a side} 330 -350 0 0 0.25 0.25 {}
N 160 -330 160 -360 {lab=fold1}
N 280 -330 280 -360 {lab=fold1}
N 160 -360 280 -360 {lab=fold1}
N 160 -360 160 -520 {lab=fold1}
N 0 -520 160 -520 {lab=fold1}
N 520 -330 520 -360 {lab=fold2}
N 640 -330 640 -360 {lab=fold2}
N 520 -360 640 -360 {lab=fold2}
N 640 -360 640 -520 {lab=fold2}
N 640 -520 840 -520 {lab=fold2}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=MI1A l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -300 0 0 {name=l14 lab=vinv}
C {lab_pin.sym} 160 -300 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 1 {name=MI1B l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=vinv}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MI2A l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 520 -300 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -300 0 1 {name=MI2B l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 1 {name=l20 lab=vg}
C {lab_pin.sym} 640 -300 0 0 {name=l21 lab=VSS}
T {Each input side is two 48u/2u halves, 192 um2 in weak inversion. The area sets the pair's own offset, and 3.2 uA raises its gm over that of the mirror and sinks.} 160 -20 0 0 0.2 0.2 {}
N 160 -270 160 -240 {lab=tail}
N 280 -270 280 -240 {lab=tail}
N 520 -270 520 -240 {lab=tail}
N 640 -270 640 -240 {lab=tail}

T {Tail, six vbn units} 160 -50 0 0 0.3 0.3 {}
N 160 -240 280 -240 {lab=tail}
N 280 -240 400 -240 {lab=tail}
N 400 -240 520 -240 {lab=tail}
N 520 -240 640 -240 {lab=tail}
N 640 -240 760 -240 {lab=tail}
N 160 -240 160 -210 {lab=tail}
N 280 -240 280 -210 {lab=tail}
N 400 -240 400 -210 {lab=tail}
C {lab_pin.sym} 400 -240 0 1 {name=l86 lab=tail}
N 520 -240 520 -210 {lab=tail}
N 640 -240 640 -210 {lab=tail}
N 760 -240 760 -210 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -180 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 160 -180 0 1 {name=l23 lab=VSS}
T {vbn unit} 110 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -180 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -180 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 280 -180 0 1 {name=l25 lab=VSS}
T {vbn unit} 230 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -180 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 400 -180 0 1 {name=l27 lab=VSS}
T {vbn unit} 350 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -180 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 520 -180 0 1 {name=l29 lab=VSS}
T {vbn unit} 470 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -180 0 0 {name=MT5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 640 -180 0 1 {name=l31 lab=VSS}
T {vbn unit} 590 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -180 0 0 {name=MT6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 760 -180 0 1 {name=l33 lab=VSS}
T {vbn unit} 710 -150 0 1 0.2 0.2 {}

T {Branch sinks, four stacked pairs of vbn units a side, 0.5 uA a pair. Eight units a side average their threshold mismatch.} -560 20 0 0 0.2 0.2 {}
N 0 -310 0 -280 {lab=sink1}
C {lab_pin.sym} 0 -280 0 1 {name=l87 lab=sink1}
N 0 -280 -120 -280 {lab=sink1}
N -120 -280 -240 -280 {lab=sink1}
N -240 -280 -360 -280 {lab=sink1}
N -360 -280 -480 -280 {lab=sink1}
N -120 -280 -120 -250 {lab=sink1}
N -240 -280 -240 -250 {lab=sink1}
N -360 -280 -360 -250 {lab=sink1}
N -480 -280 -480 -250 {lab=sink1}
N -120 -190 -120 -170 {lab=stack10}
N -240 -190 -240 -170 {lab=stack11}
N -360 -190 -360 -170 {lab=stack12}
N -480 -190 -480 -170 {lab=stack13}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -220 0 1 {name=MK1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -220 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} -120 -220 0 0 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -140 0 1 {name=MK2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -140 0 1 {name=l38 lab=vbn}
C {lab_pin.sym} -120 -140 0 0 {name=l39 lab=VSS}
T {vbn units} -110 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -220 0 1 {name=MK3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -220 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} -240 -220 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -140 0 1 {name=MK4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -140 0 1 {name=l42 lab=vbn}
C {lab_pin.sym} -240 -140 0 0 {name=l43 lab=VSS}
T {vbn units} -230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -220 0 1 {name=MK5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -220 0 1 {name=l44 lab=vbn}
C {lab_pin.sym} -360 -220 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -140 0 1 {name=MK6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -140 0 1 {name=l46 lab=vbn}
C {lab_pin.sym} -360 -140 0 0 {name=l47 lab=VSS}
T {vbn units} -350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -220 0 1 {name=MK7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -220 0 1 {name=l48 lab=vbn}
C {lab_pin.sym} -480 -220 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -140 0 1 {name=MK8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -140 0 1 {name=l50 lab=vbn}
C {lab_pin.sym} -480 -140 0 0 {name=l51 lab=VSS}
T {vbn units} -470 -70 0 0 0.2 0.2 {}

N 840 -310 840 -280 {lab=sink2}
C {lab_pin.sym} 840 -280 0 0 {name=l88 lab=sink2}
N 840 -280 960 -280 {lab=sink2}
N 960 -280 1080 -280 {lab=sink2}
N 1080 -280 1200 -280 {lab=sink2}
N 1200 -280 1320 -280 {lab=sink2}
N 960 -280 960 -250 {lab=sink2}
N 1080 -280 1080 -250 {lab=sink2}
N 1200 -280 1200 -250 {lab=sink2}
N 1320 -280 1320 -250 {lab=sink2}
N 960 -190 960 -170 {lab=stack20}
N 1080 -190 1080 -170 {lab=stack21}
N 1200 -190 1200 -170 {lab=stack22}
N 1320 -190 1320 -170 {lab=stack23}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -220 0 0 {name=MK9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -220 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 960 -220 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -140 0 0 {name=MK10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -140 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 960 -140 0 1 {name=l55 lab=VSS}
T {vbn units} 910 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -220 0 0 {name=MK11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -220 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1080 -220 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -140 0 0 {name=MK12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -140 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1080 -140 0 1 {name=l59 lab=VSS}
T {vbn units} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -220 0 0 {name=MK13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -220 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1200 -220 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -140 0 0 {name=MK14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -140 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1200 -140 0 1 {name=l63 lab=VSS}
T {vbn units} 1150 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MK15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -220 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 1320 -220 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=MK16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -140 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1320 -140 0 1 {name=l67 lab=VSS}
T {vbn units} 1270 -70 0 0 0.2 0.2 {}

N -540 -80 -480 -80 {lab=VSS}
N -480 -80 -360 -80 {lab=VSS}
N -360 -80 -240 -80 {lab=VSS}
N -240 -80 -120 -80 {lab=VSS}
N -120 -80 160 -80 {lab=VSS}
N 160 -80 280 -80 {lab=VSS}
N 280 -80 400 -80 {lab=VSS}
N 400 -80 520 -80 {lab=VSS}
N 520 -80 640 -80 {lab=VSS}
N 640 -80 760 -80 {lab=VSS}
N 760 -80 960 -80 {lab=VSS}
N 960 -80 1080 -80 {lab=VSS}
N 1080 -80 1200 -80 {lab=VSS}
N 1200 -80 1320 -80 {lab=VSS}
C {lab_pin.sym} -540 -80 0 0 {name=l68 lab=VSS}
N -120 -110 -120 -80 {lab=VSS}
N -240 -110 -240 -80 {lab=VSS}
N -360 -110 -360 -80 {lab=VSS}
N -480 -110 -480 -80 {lab=VSS}
N 160 -150 160 -80 {lab=VSS}
N 280 -150 280 -80 {lab=VSS}
N 400 -150 400 -80 {lab=VSS}
N 520 -150 520 -80 {lab=VSS}
N 640 -150 640 -80 {lab=VSS}
N 760 -150 760 -80 {lab=VSS}
N 960 -110 960 -80 {lab=VSS}
N 1080 -110 1080 -80 {lab=VSS}
N 1200 -110 1200 -80 {lab=VSS}
N 1320 -110 1320 -80 {lab=VSS}

T {Compensation, sixteen 50 fF units} -480 250 0 0 0.3 0.3 {}
T {800 fF holds 55 degrees in hold and reset with the real quantizer load and the drawn wiring, and keeps the transfer crossover above 3 MHz at slow_cold.} -480 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 100 0 0 {name=l69 lab=vint}
C {lab_pin.sym} -520 220 0 0 {name=l70 lab=VSS}
N -520 100 -480 100 {lab=vint}
N -480 100 -360 100 {lab=vint}
N -360 100 -240 100 {lab=vint}
N -240 100 -120 100 {lab=vint}
N -120 100 0 100 {lab=vint}
N 0 100 120 100 {lab=vint}
N 120 100 240 100 {lab=vint}
N 240 100 360 100 {lab=vint}
N 360 100 480 100 {lab=vint}
N 480 100 600 100 {lab=vint}
N 600 100 720 100 {lab=vint}
N 720 100 840 100 {lab=vint}
N 840 100 960 100 {lab=vint}
N 960 100 1080 100 {lab=vint}
N 1080 100 1200 100 {lab=vint}
N 1200 100 1320 100 {lab=vint}
N -520 220 -480 220 {lab=VSS}
N -480 220 -360 220 {lab=VSS}
N -360 220 -240 220 {lab=VSS}
N -240 220 -120 220 {lab=VSS}
N -120 220 0 220 {lab=VSS}
N 0 220 120 220 {lab=VSS}
N 120 220 240 220 {lab=VSS}
N 240 220 360 220 {lab=VSS}
N 360 220 480 220 {lab=VSS}
N 480 220 600 220 {lab=VSS}
N 600 220 720 220 {lab=VSS}
N 720 220 840 220 {lab=VSS}
N 840 220 960 220 {lab=VSS}
N 960 220 1080 220 {lab=VSS}
N 1080 220 1200 220 {lab=VSS}
N 1200 220 1320 220 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -480 160 0 0 {name=CC1 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 160 0 0 {name=CC2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -240 160 0 0 {name=CC3 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 160 0 0 {name=CC4 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CC5 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 160 0 0 {name=CC6 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 160 0 0 {name=CC7 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=CC8 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 160 0 0 {name=CC9 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=CC10 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 160 0 0 {name=CC11 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 160 0 0 {name=CC12 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 160 0 0 {name=CC13 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 160 0 0 {name=CC14 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=CC15 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 160 0 0 {name=CC16 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
N -480 100 -480 130 {lab=vint}
N -360 100 -360 130 {lab=vint}
N -240 100 -240 130 {lab=vint}
N -120 100 -120 130 {lab=vint}
N 0 100 0 130 {lab=vint}
N 120 100 120 130 {lab=vint}
N 240 100 240 130 {lab=vint}
N 360 100 360 130 {lab=vint}
N 480 100 480 130 {lab=vint}
N 600 100 600 130 {lab=vint}
N 720 100 720 130 {lab=vint}
N 840 100 840 130 {lab=vint}
N 960 100 960 130 {lab=vint}
N 1080 100 1080 130 {lab=vint}
N 1200 100 1200 130 {lab=vint}
N 1320 100 1320 130 {lab=vint}
N -480 190 -480 220 {lab=VSS}
N -360 190 -360 220 {lab=VSS}
N -240 190 -240 220 {lab=VSS}
N -120 190 -120 220 {lab=VSS}
N 0 190 0 220 {lab=VSS}
N 120 190 120 220 {lab=VSS}
N 240 190 240 220 {lab=VSS}
N 360 190 360 220 {lab=VSS}
N 480 190 480 220 {lab=VSS}
N 600 190 600 220 {lab=VSS}
N 720 190 720 220 {lab=VSS}
N 840 190 840 220 {lab=VSS}
N 960 190 960 220 {lab=VSS}
N 1080 190 1080 220 {lab=VSS}
N 1200 190 1200 220 {lab=VSS}
N 1320 190 1320 220 {lab=VSS}

T {PMOS cascode bias} 1440 -700 0 0 0.3 0.3 {}
N 1460 -640 1500 -640 {lab=VDD}
N 1500 -640 1700 -640 {lab=VDD}
C {lab_pin.sym} 1460 -640 0 0 {name=l71 lab=VDD}
N 1500 -640 1500 -610 {lab=VDD}
C {sg13g2_pr/rppd.sym} 1500 -580 0 0 {name=RBP w=0.5e-6 l=360e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 190 kohm, 0.2 V PTAT across the mirror} 1360 -595 0 1 0.2 0.2 {}
N 1500 -550 1500 -520 {lab=lift}
N 1500 -520 1500 -490 {lab=lift}
C {lab_pin.sym} 1500 -520 0 1 {name=l72 lab=lift}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -460 0 0 {name=MBP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -460 0 1 {name=l73 lab=VDD}
T {replica of MCP1 at 1 uA} 1360 -475 0 1 0.2 0.2 {}
N 1460 -460 1440 -460 {lab=vcp}
N 1440 -460 1440 -400 {lab=vcp}
N 1440 -400 1500 -400 {lab=vcp}
N 1500 -430 1500 -400 {lab=vcp}
N 1500 -400 1500 -370 {lab=vcp}
N 1500 -400 1540 -400 {lab=vcp}
C {lab_pin.sym} 1540 -400 0 1 {name=l74 lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -340 0 0 {name=MBPS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -340 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1500 -340 0 1 {name=l76 lab=VSS}
N 1500 -310 1500 -280 {lab=VSS}
C {lab_pin.sym} 1500 -280 0 1 {name=l77 lab=VSS}
T {vbn unit} 1410 -320 0 1 0.2 0.2 {}

T {NMOS cascode bias} 1660 -700 0 0 0.3 0.3 {}
N 1700 -640 1700 -610 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -580 0 0 {name=MBNS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -580 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1700 -580 0 1 {name=l79 lab=VDD}
T {vbp unit} 1750 -600 0 0 0.2 0.2 {}
N 1700 -550 1700 -520 {lab=vcn}
N 1700 -520 1700 -490 {lab=vcn}
N 1700 -520 1740 -520 {lab=vcn}
C {lab_pin.sym} 1740 -520 0 1 {name=l80 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -460 0 0 {name=MBN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -460 0 1 {name=l81 lab=VSS}
N 1660 -460 1640 -460 {lab=vcn}
N 1640 -460 1640 -520 {lab=vcn}
N 1640 -520 1700 -520 {lab=vcn}
T {replica of MCN1 at 1 uA} 1750 -480 0 0 0.2 0.2 {}
N 1700 -430 1700 -400 {lab=shift}
N 1700 -400 1700 -370 {lab=shift}
C {lab_pin.sym} 1700 -400 0 1 {name=l82 lab=shift}
C {sg13g2_pr/rppd.sym} 1700 -340 0 0 {name=RBN w=0.5e-6 l=340e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 180 kohm, 0.18 V PTAT on the sinks} 1750 -355 0 0 0.2 0.2 {}
N 1700 -310 1700 -280 {lab=VSS}
C {lab_pin.sym} 1700 -280 0 1 {name=l83 lab=VSS}
