v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DTMOS body-input track and latch} 100 -560 0 0 0.6 0.6 {}
T {The input PMOS have their gates at VSS and take the signal on their n-wells. Each half sits alone in its own n-well,
and that well is the input net. The halves are placed A B B A about a common centroid in the layout.
Junction areas come from the kit device subcircuit, which computes as, ad, ps and pd from w and ng when as is 0.} 100 -500 0 0 0.25 0.25 {}
C {iopin.sym} 330 -390 0 1 {name=p1 lab=VDD}
C {iopin.sym} 220 230 0 1 {name=p2 lab=VSS}
C {ipin.sym} 330 -260 0 0 {name=p3 lab=vbp}
C {ipin.sym} 60 -120 0 0 {name=p4 lab=inp}
C {ipin.sym} 980 -120 2 0 {name=p5 lab=inn}
C {ipin.sym} 100 480 0 0 {name=p6 lab=clk_q}
C {opin.sym} 1660 340 2 0 {name=p7 lab=qa}
C {opin.sym} 1340 340 0 0 {name=p8 lab=qb}

T {tail source} 400 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -320 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -320 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -320 0 0 {name=MT3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three copies of the 1 uA hs_bias PMOS unit,
so the tail mirrors its bias exactly} 720 -400 0 0 0.2 0.2 {}
N 330 -390 430 -390 {lab=VDD}
N 430 -390 450 -390 {lab=VDD}
N 450 -390 550 -390 {lab=VDD}
N 550 -390 570 -390 {lab=VDD}
N 570 -390 670 -390 {lab=VDD}
N 670 -390 690 -390 {lab=VDD}
N 430 -350 430 -390 {lab=VDD}
N 550 -350 550 -390 {lab=VDD}
N 670 -350 670 -390 {lab=VDD}
N 430 -320 450 -320 {lab=VDD}
N 450 -320 450 -390 {lab=VDD}
N 550 -320 570 -320 {lab=VDD}
N 570 -320 570 -390 {lab=VDD}
N 670 -320 690 -320 {lab=VDD}
N 690 -320 690 -390 {lab=VDD}
N 330 -260 390 -260 {lab=vbp}
N 390 -260 510 -260 {lab=vbp}
N 510 -260 630 -260 {lab=vbp}
N 390 -320 390 -260 {lab=vbp}
N 510 -320 510 -260 {lab=vbp}
N 630 -320 630 -260 {lab=vbp}
N 430 -290 430 -230 {lab=tail}
N 550 -290 550 -230 {lab=tail}
N 670 -290 670 -230 {lab=tail}
N 430 -230 550 -230 {lab=tail}
N 550 -230 670 -230 {lab=tail}
N 550 -230 550 -180 {lab=tail}
C {lab_pin.sym} 670 -230 0 1 {name=l1 lab=tail}

T {body-driven input pair, two halves an input} 240 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 1 {name=MIP1 l=1u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -120 0 1 {name=MIP2 l=1u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=MIN1 l=1u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MIN2 l=1u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 um2 an input keeps the body-referred offset near 6 mV,
as gmb/gm is only 0.16. Each half is 5 um in two fingers.} 240 0 0 0 0.2 0.2 {}
T {matched to MIP1 and MIP2} 700 0 0 0 0.2 0.2 {}
N 280 -150 280 -180 {lab=tail}
N 440 -150 440 -180 {lab=tail}
N 660 -150 660 -180 {lab=tail}
N 820 -150 820 -180 {lab=tail}
N 280 -180 440 -180 {lab=tail}
N 440 -180 550 -180 {lab=tail}
N 550 -180 660 -180 {lab=tail}
N 660 -180 820 -180 {lab=tail}
N 320 -120 320 -80 {lab=VSS}
C {lab_pin.sym} 320 -80 0 0 {name=l2 lab=VSS}
N 480 -120 550 -120 {lab=VSS}
N 550 -120 620 -120 {lab=VSS}
N 550 -120 550 -80 {lab=VSS}
C {lab_pin.sym} 550 -80 0 0 {name=l3 lab=VSS}
N 780 -120 780 -80 {lab=VSS}
C {lab_pin.sym} 780 -80 0 1 {name=l4 lab=VSS}
N 60 -120 140 -120 {lab=inp}
N 140 -120 240 -120 {lab=inp}
N 280 -120 240 -120 {lab=inp}
N 440 -120 400 -120 {lab=inp}
N 400 -120 400 -60 {lab=inp}
N 400 -60 240 -60 {lab=inp}
N 240 -60 240 -120 {lab=inp}
N 660 -120 700 -120 {lab=inn}
N 700 -120 700 -60 {lab=inn}
N 700 -60 860 -60 {lab=inn}
N 860 -60 860 -120 {lab=inn}
N 820 -120 860 -120 {lab=inn}
N 860 -120 920 -120 {lab=inn}
N 920 -120 980 -120 {lab=inn}
N 280 -90 280 -20 {lab=dp}
N 440 -90 440 -20 {lab=dp}
N 280 -20 440 -20 {lab=dp}
N 440 -20 460 -20 {lab=dp}
N 660 -90 660 -20 {lab=dn}
N 820 -90 820 -20 {lab=dn}
N 660 -20 820 -20 {lab=dn}
N 640 -20 660 -20 {lab=dn}
C {lab_pin.sym} 280 -20 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 820 -20 0 1 {name=l6 lab=dn}

C {capa.sym} 140 -90 0 0 {name=CWP value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 140 -60 0 0 {name=l7 lab=VSS}
C {capa.sym} 920 -90 0 0 {name=CWN value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 920 -60 0 1 {name=l8 lab=VSS}
T {n-well to substrate of the two
halves, estimate, left out of
the LVS netlist (lvs_ignore)} 0 -30 0 0 0.2 0.2 {}
T {as CWP} 940 -40 0 0 0.2 0.2 {}

T {cross-coupled pull-down and reset} 240 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 1 {name=MLP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MLN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MLP, MLN: W/L 4 sinks the tail with its gate
at 0.42 V (ss, -40 C). The gate area keeps
the latch share of the offset small.} 420 260 0 0 0.2 0.2 {}
N 460 -20 460 100 {lab=dp}
N 460 100 460 130 {lab=dp}
N 640 -20 640 80 {lab=dn}
N 640 80 640 130 {lab=dn}
N 640 80 530 80 {lab=dn}
N 530 80 530 160 {lab=dn}
N 530 160 500 160 {lab=dn}
N 460 100 570 100 {lab=dp}
N 570 100 570 160 {lab=dp}
N 570 160 600 160 {lab=dp}
N 460 190 460 230 {lab=VSS}
N 640 190 640 230 {lab=VSS}
N 460 160 430 160 {lab=VSS}
N 430 160 430 230 {lab=VSS}
N 640 160 670 160 {lab=VSS}
N 670 160 670 230 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 1 {name=MRN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRP, MRN: hold dp and dn near 0 V
against the whole tail current} 740 260 0 0 0.2 0.2 {}
N 280 100 460 100 {lab=dp}
N 280 130 280 100 {lab=dp}
N 820 130 820 80 {lab=dn}
N 820 80 640 80 {lab=dn}
N 280 190 280 230 {lab=VSS}
N 280 160 310 160 {lab=VSS}
N 310 160 310 230 {lab=VSS}
N 820 190 820 230 {lab=VSS}
N 820 160 790 160 {lab=VSS}
N 790 160 790 230 {lab=VSS}
N 220 230 280 230 {lab=VSS}
N 280 230 310 230 {lab=VSS}
N 310 230 430 230 {lab=VSS}
N 430 230 460 230 {lab=VSS}
N 460 230 640 230 {lab=VSS}
N 640 230 670 230 {lab=VSS}
N 670 230 790 230 {lab=VSS}
N 790 230 820 230 {lab=VSS}
C {lab_pin.sym} 240 160 0 0 {name=l9 lab=reset}
C {lab_pin.sym} 860 160 0 1 {name=l10 lab=reset}


T {clock inverter, reset while clk_q is low} 20 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 420 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 540 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, drives only
the two reset gates. PMOS twice
the NMOS width for equal edges.} 260 520 0 0 0.2 0.2 {}
N 180 390 180 360 {lab=VDD}
N 180 420 210 420 {lab=VDD}
N 210 420 210 360 {lab=VDD}
N 180 360 210 360 {lab=VDD}
C {lab_pin.sym} 180 360 0 0 {name=l11 lab=VDD}
N 180 450 180 480 {lab=reset}
N 180 480 180 510 {lab=reset}
N 180 480 260 480 {lab=reset}
C {lab_pin.sym} 260 480 0 1 {name=l12 lab=reset}
N 100 480 140 480 {lab=clk_q}
N 140 480 140 420 {lab=clk_q}
N 140 480 140 540 {lab=clk_q}
N 180 570 180 600 {lab=VSS}
N 180 540 210 540 {lab=VSS}
N 210 540 210 600 {lab=VSS}
N 180 600 210 600 {lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l13 lab=VSS}


T {skewed restore stage, precharged high while clk_q is low} 1100 -330 0 0 0.4 0.4 {}
T {Only the winning side discharges, so the stage draws no static current. Its pull-down is far weaker
than the latch, so both nodes rising together before the latch splits them barely move sp and sn.} 1100 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -100 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -100 0 1 {name=MKP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -100 0 0 {name=MKN l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -100 0 1 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 90 0 0 {name=MSP l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 90 0 1 {name=MSN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPP, MPN: precharge, a few fF
in well under the 500 ns reset} 960 -220 0 0 0.2 0.2 {}
T {MKP, MKN: weak keepers, hold the losing
side high against leakage at 125 C} 1390 -210 0 0 0.2 0.2 {}
T {MSP, MSN: W/L 0.15 against 4 in the latch,
long for a low threshold at 0.25 V (ff, 125 C)} 1350 60 0 0 0.2 0.2 {}
N 1160 -130 1160 -170 {lab=VDD}
N 1360 -130 1360 -170 {lab=VDD}
N 1160 -100 1190 -100 {lab=VDD}
N 1190 -100 1190 -170 {lab=VDD}
N 1360 -100 1330 -100 {lab=VDD}
N 1330 -100 1330 -170 {lab=VDD}
N 1160 -170 1190 -170 {lab=VDD}
N 1190 -170 1330 -170 {lab=VDD}
N 1330 -170 1360 -170 {lab=VDD}
C {lab_pin.sym} 1160 -170 0 0 {name=l14 lab=VDD}
N 1640 -130 1640 -170 {lab=VDD}
N 1840 -130 1840 -170 {lab=VDD}
N 1640 -100 1670 -100 {lab=VDD}
N 1670 -100 1670 -170 {lab=VDD}
N 1840 -100 1810 -100 {lab=VDD}
N 1810 -100 1810 -170 {lab=VDD}
N 1640 -170 1670 -170 {lab=VDD}
N 1670 -170 1810 -170 {lab=VDD}
N 1810 -170 1840 -170 {lab=VDD}
C {lab_pin.sym} 1840 -170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1120 -100 0 0 {name=l16 lab=clk_q}
C {lab_pin.sym} 1880 -100 0 1 {name=l17 lab=clk_q}
N 1160 -70 1160 -20 {lab=sp}
N 1360 -70 1360 -20 {lab=sp}
N 1160 -20 1240 -20 {lab=sp}
N 1240 -20 1360 -20 {lab=sp}
N 1240 -20 1240 0 {lab=sp}
N 1240 0 1240 60 {lab=sp}
N 1640 -70 1640 -20 {lab=sn}
N 1840 -70 1840 -20 {lab=sn}
N 1640 -20 1760 -20 {lab=sn}
N 1760 -20 1840 -20 {lab=sn}
N 1760 -20 1760 20 {lab=sn}
N 1760 20 1760 60 {lab=sn}
N 1240 0 1520 0 {lab=sp}
N 1520 0 1520 -100 {lab=sp}
N 1520 -100 1600 -100 {lab=sp}
N 1400 -100 1480 -100 {lab=sn}
N 1480 -100 1480 20 {lab=sn}
N 1480 20 1760 20 {lab=sn}
C {lab_pin.sym} 1160 -20 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 1840 -20 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 1200 90 0 0 {name=l20 lab=dp}
C {lab_pin.sym} 1800 90 0 1 {name=l21 lab=dn}
N 1240 120 1240 160 {lab=VSS}
N 1240 90 1270 90 {lab=VSS}
N 1270 90 1270 160 {lab=VSS}
N 1240 160 1270 160 {lab=VSS}
C {lab_pin.sym} 1240 160 0 0 {name=l22 lab=VSS}
N 1760 120 1760 160 {lab=VSS}
N 1760 90 1730 90 {lab=VSS}
N 1730 90 1730 160 {lab=VSS}
N 1730 160 1760 160 {lab=VSS}
C {lab_pin.sym} 1760 160 0 1 {name=l23 lab=VSS}

T {output inverters, qa high when inp is above inn} 1100 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 280 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 400 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 280 0 1 {name=MAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 400 0 1 {name=MAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, each drives one NOR
input of the SR latch. PMOS twice
the NMOS width for equal edges.} 1400 420 0 0 0.2 0.2 {}
N 1240 250 1240 220 {lab=VDD}
N 1240 280 1270 280 {lab=VDD}
N 1270 280 1270 220 {lab=VDD}
N 1240 220 1270 220 {lab=VDD}
C {lab_pin.sym} 1270 220 0 1 {name=l24 lab=VDD}
N 1200 280 1200 340 {lab=sp}
N 1200 400 1200 340 {lab=sp}
N 1200 340 1160 340 {lab=sp}
C {lab_pin.sym} 1160 340 0 0 {name=l25 lab=sp}
N 1240 310 1240 340 {lab=qb}
N 1240 340 1240 370 {lab=qb}
N 1240 340 1340 340 {lab=qb}
N 1240 430 1240 460 {lab=VSS}
N 1240 400 1270 400 {lab=VSS}
N 1270 400 1270 460 {lab=VSS}
N 1240 460 1270 460 {lab=VSS}
C {lab_pin.sym} 1270 460 0 1 {name=l26 lab=VSS}
N 1760 250 1760 220 {lab=VDD}
N 1760 280 1730 280 {lab=VDD}
N 1730 280 1730 220 {lab=VDD}
N 1730 220 1760 220 {lab=VDD}
C {lab_pin.sym} 1730 220 0 0 {name=l27 lab=VDD}
N 1800 280 1800 340 {lab=sn}
N 1800 400 1800 340 {lab=sn}
N 1800 340 1840 340 {lab=sn}
C {lab_pin.sym} 1840 340 0 1 {name=l28 lab=sn}
N 1760 310 1760 340 {lab=qa}
N 1760 340 1760 370 {lab=qa}
N 1760 340 1660 340 {lab=qa}
N 1760 430 1760 460 {lab=VSS}
N 1760 400 1730 400 {lab=VSS}
N 1730 400 1730 460 {lab=VSS}
N 1730 460 1760 460 {lab=VSS}
C {lab_pin.sym} 1730 460 0 0 {name=l29 lab=VSS}
