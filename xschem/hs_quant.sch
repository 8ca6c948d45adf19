v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DTMOS body-input track and latch} 0 -520 0 0 0.5 0.5 {}
T {Junction areas come from the kit device subcircuit, which computes as, ad, ps and pd from w and ng when as is 0.} 0 -470 0 0 0.2 0.2 {}
T {Each input PMOS sits alone in its own n-well, and that well is the input net.} 0 -445 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=vbp}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=inn}
C {ipin.sym} 0 -250 0 0 {name=p6 lab=clk_q}
C {opin.sym} 80 -400 0 0 {name=p7 lab=qa}
C {opin.sym} 80 -370 0 0 {name=p8 lab=qb}

T {tail, three bias units} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {copy of the hs_bias PMOS unit, 1 uA} 140 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {copy of the hs_bias PMOS unit, 1 uA} 440 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MT3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
T {copy of the hs_bias PMOS unit, 1 uA} 740 40 0 0 0.2 0.2 {}

T {body-driven input pair} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=MIP l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 80 240 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 120 270 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 120 240 0 1 {name=l16 lab=inp}
T {10 um2 keeps the body-referred offset near 6 mV, as gmb/gm is only 0.16} 140 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MIN l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 240 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 420 240 0 1 {name=l20 lab=inn}
T {matched to MIP} 440 280 0 0 0.2 0.2 {}

C {capa.sym} 700 240 0 0 {name=CWP value=10f m=1}
C {lab_pin.sym} 700 210 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 700 270 0 1 {name=l22 lab=VSS}
T {n-well to substrate, estimate} 720 250 0 0 0.2 0.2 {}

C {capa.sym} 1000 240 0 0 {name=CWN value=10f m=1}
C {lab_pin.sym} 1000 210 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 1000 270 0 1 {name=l24 lab=VSS}
T {n-well to substrate, estimate} 1020 250 0 0 0.2 0.2 {}

T {cross-coupled pull-down and reset} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MLP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 80 480 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 120 510 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 480 0 1 {name=l28 lab=VSS}
T {long and wide, so it sinks the tail with its gate at 0.42 V (ss, -40 C)} 140 520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MLN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l29 lab=dn}
C {lab_pin.sym} 380 480 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 420 510 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l32 lab=VSS}
T {matched to MLP} 440 520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l33 lab=dp}
C {lab_pin.sym} 680 480 0 0 {name=l34 lab=reset}
C {lab_pin.sym} 720 510 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 480 0 1 {name=l36 lab=VSS}
T {holds dp near 0 V with the whole tail current} 740 520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MRN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 980 480 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 1020 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l40 lab=VSS}
T {matched to MRP} 1040 520 0 0 0.2 0.2 {}

T {reset while clk_q is low} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l41 lab=reset}
C {lab_pin.sym} 80 720 0 0 {name=l42 lab=clk_q}
C {lab_pin.sym} 120 750 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 120 720 0 1 {name=l44 lab=VSS}
T {minimum inverter, drives two small gates} 140 760 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 380 720 0 0 {name=l46 lab=clk_q}
C {lab_pin.sym} 420 750 0 1 {name=l47 lab=reset}
C {lab_pin.sym} 420 720 0 1 {name=l48 lab=VDD}
T {twice the NMOS width for equal edges} 440 760 0 0 0.2 0.2 {}

T {restore stage, precharged high while clk_q is low} 0 840 0 0 0.3 0.3 {}
T {Only the winning node discharges its side, so the stage draws no static current. Its pull-down is made far weaker than the latch so that both nodes rising together before the latch splits them barely move sp and sn.} 0 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MSP l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l49 lab=sp}
C {lab_pin.sym} 80 980 0 0 {name=l50 lab=dp}
C {lab_pin.sym} 120 1010 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 980 0 1 {name=l52 lab=VSS}
T {W/L 0.15 against 4 in the latch, long for a low threshold at 0.25 V (ff, 125 C)} 140 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 0 0 {name=MSN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l53 lab=sn}
C {lab_pin.sym} 380 980 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 420 1010 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 980 0 1 {name=l56 lab=VSS}
T {matched to MSP} 440 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 980 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 950 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 680 980 0 0 {name=l58 lab=clk_q}
C {lab_pin.sym} 720 1010 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 720 980 0 1 {name=l60 lab=VDD}
T {precharge, a few fF in well under the 500 ns reset} 740 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 980 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 980 980 0 0 {name=l62 lab=clk_q}
C {lab_pin.sym} 1020 1010 0 1 {name=l63 lab=sn}
C {lab_pin.sym} 1020 980 0 1 {name=l64 lab=VDD}
T {matched to MPP} 1040 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1140 0 0 {name=MKP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 80 1140 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 120 1170 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 120 1140 0 1 {name=l68 lab=VDD}
T {weak keeper, holds the losing side high against leakage at 125 C} 140 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 1140 0 0 {name=MKN l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 380 1140 0 0 {name=l70 lab=sp}
C {lab_pin.sym} 420 1170 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 420 1140 0 1 {name=l72 lab=VDD}
T {matched to MKP} 440 1180 0 0 0.2 0.2 {}

T {output inverters, qa high when inp is above inn} 0 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1380 0 0 {name=MAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1350 0 1 {name=l73 lab=qa}
C {lab_pin.sym} 80 1380 0 0 {name=l74 lab=sn}
C {lab_pin.sym} 120 1410 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 120 1380 0 1 {name=l76 lab=VSS}
T {drives one NOR input of the SR latch} 140 1420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 1380 0 0 {name=MAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1350 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 380 1380 0 0 {name=l78 lab=sn}
C {lab_pin.sym} 420 1410 0 1 {name=l79 lab=qa}
C {lab_pin.sym} 420 1380 0 1 {name=l80 lab=VDD}
T {twice the NMOS width for equal edges} 440 1420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 1380 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1350 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 680 1380 0 0 {name=l82 lab=sp}
C {lab_pin.sym} 720 1410 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 720 1380 0 1 {name=l84 lab=VSS}
T {drives one NOR input of the SR latch} 740 1420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1380 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 980 1380 0 0 {name=l86 lab=sp}
C {lab_pin.sym} 1020 1410 0 1 {name=l87 lab=qb}
C {lab_pin.sym} 1020 1380 0 1 {name=l88 lab=VDD}
T {twice the NMOS width for equal edges} 1040 1420 0 0 0.2 0.2 {}
