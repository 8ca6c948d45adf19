v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bipolar front end with current trim} 0 -520 0 0 0.5 0.5 {}
T {Junction areas come from the kit device subcircuit, which computes as, ad, ps and pd from w and ng when as is 0.} 0 -470 0 0 0.2 0.2 {}
T {PMOS fingers are kept at 10 um or less, because the model's VSG drifts above about 18 um a finger.} 0 -445 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=trim5}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=trim4}
C {ipin.sym} 0 -250 0 0 {name=p6 lab=trim3}
C {ipin.sym} 0 -220 0 0 {name=p7 lab=trim2}
C {ipin.sym} 0 -190 0 0 {name=p8 lab=trim1}
C {ipin.sym} 0 -160 0 0 {name=p9 lab=trim0}
C {ipin.sym} 0 -130 0 0 {name=p10 lab=sel_a}
C {ipin.sym} 0 -100 0 0 {name=p11 lab=sel_b}
C {opin.sym} 120 -400 0 0 {name=p12 lab=vbe}

T {trim reference} 0 -20 0 0 0.3 0.3 {}
T {MKR holds the drain of MNR near vbn over temperature and supply, as the cascodes of hs_bias hold its own units, because the L 2 um copy gains about 0.6 % for every 10 mV of drain voltage.} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MNR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l1 lab=dr}
C {lab_pin.sym} 80 220 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 120 250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l4 lab=VSS}
T {copy of the NMOS unit of hs_bias} 140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MKR l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l5 lab=pa}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=kg}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=dr}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
T {cascode, W/L 40, gate from the replica kg} 140 110 0 0 0.2 0.2 {}
T {diode pa, trim3 removes 6 of 33 units} 500 -20 0 0 0.3 0.3 {}
T {PMOS unit W 0.5 L 4 at W/L 1/8. A group of n units is one instance with n fingers of the unit width, so that every weight is a count. The small unit keeps pa and nc settled within 2 us of power-up at slow_cold. The PMOS outputs need no switch replica, because their drains all sit near nc.} 500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPA0 l=4u w=13.5u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=pa}
C {lab_pin.sym} 520 130 0 1 {name=l11 lab=pa}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=VDD}
T {27 units} 540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPA1 l=4u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 920 130 0 1 {name=l19 lab=da1}
C {lab_pin.sym} 920 100 0 1 {name=l20 lab=VDD}
T {6 units, in while trim3 is low. One minimum switch, because a switch of unit fingers leaked 45 nA into pa at fast_hot.} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=SWA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l21 lab=da1}
C {lab_pin.sym} 880 220 0 0 {name=l22 lab=trim3}
C {lab_pin.sym} 920 250 0 1 {name=l23 lab=pa}
C {lab_pin.sym} 920 220 0 1 {name=l24 lab=VDD}
T {outputs of pa into nc, trim2..0 add 1, 2 and 4 units to 37} 1300 -20 0 0 0.3 0.3 {}
T {NMOS switches, so that each bit drives its switch directly. An off switch has its source on nc, so it sits at negative VGS. W 2 L 0.5 a unit finger still passes nc near 0.7 V at slow_cold.} 1300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MPB0 l=4u w=18.5u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l26 lab=pa}
C {lab_pin.sym} 1320 130 0 1 {name=l27 lab=nc}
C {lab_pin.sym} 1320 100 0 1 {name=l28 lab=VDD}
T {37 units} 1340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MPB1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l34 lab=pa}
C {lab_pin.sym} 1720 130 0 1 {name=l35 lab=db1}
C {lab_pin.sym} 1720 100 0 1 {name=l36 lab=VDD}
T {1 unit} 1740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=SWB1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 1 {name=l37 lab=db1}
C {lab_pin.sym} 1680 220 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 1720 250 0 1 {name=l39 lab=nc}
C {lab_pin.sym} 1720 220 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MPB2 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l42 lab=pa}
C {lab_pin.sym} 2120 130 0 1 {name=l43 lab=db2}
C {lab_pin.sym} 2120 100 0 1 {name=l44 lab=VDD}
T {2 units} 2140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=SWB2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=db2}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=nc}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=MPB3 l=4u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2480 100 0 0 {name=l50 lab=pa}
C {lab_pin.sym} 2520 130 0 1 {name=l51 lab=db3}
C {lab_pin.sym} 2520 100 0 1 {name=l52 lab=VDD}
T {4 units} 2540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 220 0 0 {name=SWB3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l53 lab=db3}
C {lab_pin.sym} 2480 220 0 0 {name=l54 lab=trim2}
C {lab_pin.sym} 2520 250 0 1 {name=l55 lab=nc}
C {lab_pin.sym} 2520 220 0 1 {name=l56 lab=VSS}
T {stacked diode nb, nc, trim5 removes 27 of 49 units} 2900 -20 0 0 0.3 0.3 {}
T {NMOS unit W 0.5 L 16, four times the current density of W 1 L 8 at the same area, so that nb stays above 4 VT at fast_hot. Cascode fingers are L 8, W 0.5 in the diode and W 0.3 on the outputs. The diode cascode runs at a small VDS, and the narrower output cascode puts the output drains back near nb.} 2900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=MKN0 l=8u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l61 lab=nc}
C {lab_pin.sym} 2980 220 0 0 {name=l62 lab=nc}
C {lab_pin.sym} 3020 250 0 1 {name=l63 lab=nb}
C {lab_pin.sym} 3020 220 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 340 0 0 {name=MNN0 l=16u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 310 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 2980 340 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 3020 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3020 340 0 1 {name=l68 lab=VSS}
T {22 units, no switch. 49/22 sets the trim5 factor 1 % above the law, because the chain compresses it.} 3040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=SWN1 l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l69 lab=nc}
C {lab_pin.sym} 3380 100 0 0 {name=l70 lab=trim5_n}
C {lab_pin.sym} 3420 130 0 1 {name=l71 lab=cn1}
C {lab_pin.sym} 3420 100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 220 0 0 {name=MKN1 l=8u w=13.5u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 190 0 1 {name=l73 lab=cn1}
C {lab_pin.sym} 3380 220 0 0 {name=l74 lab=nc}
C {lab_pin.sym} 3420 250 0 1 {name=l75 lab=dn1}
C {lab_pin.sym} 3420 220 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 340 0 0 {name=MNN1 l=16u w=13.5u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 310 0 1 {name=l77 lab=dn1}
C {lab_pin.sym} 3380 340 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 3420 370 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 3420 340 0 1 {name=l80 lab=VSS}
T {27 units, in while trim5 is low. One minimum switch, because a switch of unit fingers leaked 23 nA at fast_hot.} 3440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 100 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 3780 100 0 0 {name=l82 lab=trim5}
C {lab_pin.sym} 3820 130 0 1 {name=l83 lab=trim5_n}
C {lab_pin.sym} 3820 100 0 1 {name=l84 lab=VDD}
T {trim5 inverter} 3840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 220 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 190 0 1 {name=l85 lab=trim5_n}
C {lab_pin.sym} 3780 220 0 0 {name=l86 lab=trim5}
C {lab_pin.sym} 3820 250 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3820 220 0 1 {name=l88 lab=VSS}
T {outputs of nb into vgp, trim4 adds 18 units to 37} 4200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 220 0 0 {name=MKC0 l=8u w=11.1u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l93 lab=vgp}
C {lab_pin.sym} 4180 220 0 0 {name=l94 lab=nc}
C {lab_pin.sym} 4220 250 0 1 {name=l95 lab=dc0}
C {lab_pin.sym} 4220 220 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 340 0 0 {name=MNC0 l=16u w=18.5u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 310 0 1 {name=l97 lab=dc0}
C {lab_pin.sym} 4180 340 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 4220 370 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 4220 340 0 1 {name=l100 lab=VSS}
T {37 units, drain straight to vgp behind its cascode. With the diode of 49 they take back the 10 % that the replica gate adds to MNR.} 4240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 100 0 0 {name=SWC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 70 0 1 {name=l101 lab=vgp}
C {lab_pin.sym} 4580 100 0 0 {name=l102 lab=trim4}
C {lab_pin.sym} 4620 130 0 1 {name=l103 lab=cc1}
C {lab_pin.sym} 4620 100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 220 0 0 {name=MKC1 l=8u w=5.4u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 190 0 1 {name=l105 lab=cc1}
C {lab_pin.sym} 4580 220 0 0 {name=l106 lab=nc}
C {lab_pin.sym} 4620 250 0 1 {name=l107 lab=dc1}
C {lab_pin.sym} 4620 220 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 340 0 0 {name=MNC1 l=16u w=9u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 310 0 1 {name=l109 lab=dc1}
C {lab_pin.sym} 4580 340 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 4620 370 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 4620 340 0 1 {name=l112 lab=VSS}
T {18 units, in while trim4 is high. Minimum switch, because a switch of unit fingers leaked 31 nA from vgp at fast_hot.} 4640 350 0 0 0.2 0.2 {}
T {diode vgp} 5000 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 100 0 0 {name=MPC0 l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 70 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 4980 100 0 0 {name=l114 lab=vgp}
C {lab_pin.sym} 5020 130 0 1 {name=l115 lab=vgp}
C {lab_pin.sym} 5020 100 0 1 {name=l116 lab=VDD}
T {two unit sources, so that vgp slews and settles twice as fast after power-up} 5040 110 0 0 0.2 0.2 {}

T {replica gate kg of MKR} 5400 -20 0 0 0.3 0.3 {}
T {kg sits one VGS of MKR above vbn, as z does in hs_bias. With its gate on vbn, MKR held MNR 0.2 V below vbn at -40 C and 55 mV below at 125 C, and the chain gain rose 14 % over temperature at tt. The replica takes its current from its own copy of vbn and not from pa, because a replica fed from pa closes a loop through MKR that has a state at zero current, and it settled too slowly after power-up at slow_cold.} 5400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 460 0 0 {name=MNS l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 430 0 1 {name=l300 lab=pr}
C {lab_pin.sym} 5380 460 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 5420 490 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 5420 460 0 1 {name=l303 lab=VSS}
T {W/L 1/16 of the unit, a ninth of the core current at tt with the DIBL of its high drain} 5440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 100 0 0 {name=MPS l=4u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 70 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 5780 100 0 0 {name=l305 lab=pr}
C {lab_pin.sym} 5820 130 0 1 {name=l306 lab=pr}
C {lab_pin.sym} 5820 100 0 1 {name=l307 lab=VDD}
T {3 units, diode. The replica gets 2/3 of the MNS current, near the unit density in MDN.} 5840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 100 0 0 {name=MPR l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 70 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} 5380 100 0 0 {name=l309 lab=pr}
C {lab_pin.sym} 5420 130 0 1 {name=l310 lab=kg}
C {lab_pin.sym} 5420 100 0 1 {name=l311 lab=VDD}
T {2 units} 5440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 220 0 0 {name=MDK l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 190 0 1 {name=l312 lab=kg}
C {lab_pin.sym} 5380 220 0 0 {name=l313 lab=kg}
C {lab_pin.sym} 5420 250 0 1 {name=l314 lab=yr}
C {lab_pin.sym} 5420 220 0 1 {name=l315 lab=VSS}
T {3.3 times wider than the MKR density match. MKR runs at about 0.5 V of VDS, where the DIBL of L 0.5 um lowers its VGS by 40 mV, and MDN sits 16 mV below vbn. The width puts dr within 25 mV of vbn at every corner.} 5440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 340 0 0 {name=MDN l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 310 0 1 {name=l316 lab=yr}
C {lab_pin.sym} 5380 340 0 0 {name=l317 lab=yr}
C {lab_pin.sym} 5420 370 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 5420 340 0 1 {name=l319 lab=VSS}
T {as MNS, near the density of the hs_bias unit, so yr sits near vbn} 5440 350 0 0 0.2 0.2 {}

T {unit sources, 3 by 3, MU5 is the centre} 0 500 0 0 0.3 0.3 {}
T {W 10 L 10 (100 um2) at W/L 1 keeps the 1:8 sigma near 0.34 % and leaves V_DS 0.28 V at slow_cold. W 18 L 5 gave 0.62 %. Every unit is its own instance.} 0 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MU1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l118 lab=vgp}
C {lab_pin.sym} 120 670 0 1 {name=l119 lab=d1}
C {lab_pin.sym} 120 640 0 1 {name=l120 lab=VDD}
T {unit} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MU2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 380 640 0 0 {name=l122 lab=vgp}
C {lab_pin.sym} 420 670 0 1 {name=l123 lab=d2}
C {lab_pin.sym} 420 640 0 1 {name=l124 lab=VDD}
T {unit} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MU3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 680 640 0 0 {name=l126 lab=vgp}
C {lab_pin.sym} 720 670 0 1 {name=l127 lab=d3}
C {lab_pin.sym} 720 640 0 1 {name=l128 lab=VDD}
T {unit} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=MU4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=l130 lab=vgp}
C {lab_pin.sym} 120 790 0 1 {name=l131 lab=d4}
C {lab_pin.sym} 120 760 0 1 {name=l132 lab=VDD}
T {unit} 140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=MU5 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 380 760 0 0 {name=l134 lab=vgp}
C {lab_pin.sym} 420 790 0 1 {name=l135 lab=d5}
C {lab_pin.sym} 420 760 0 1 {name=l136 lab=VDD}
T {unit, the "1"} 440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 760 0 0 {name=MU6 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 680 760 0 0 {name=l138 lab=vgp}
C {lab_pin.sym} 720 790 0 1 {name=l139 lab=d6}
C {lab_pin.sym} 720 760 0 1 {name=l140 lab=VDD}
T {unit} 740 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=MU7 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 80 880 0 0 {name=l142 lab=vgp}
C {lab_pin.sym} 120 910 0 1 {name=l143 lab=d7}
C {lab_pin.sym} 120 880 0 1 {name=l144 lab=VDD}
T {unit} 140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MU8 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 380 880 0 0 {name=l146 lab=vgp}
C {lab_pin.sym} 420 910 0 1 {name=l147 lab=d8}
C {lab_pin.sym} 420 880 0 1 {name=l148 lab=VDD}
T {unit} 440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 880 0 0 {name=MU9 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 680 880 0 0 {name=l150 lab=vgp}
C {lab_pin.sym} 720 910 0 1 {name=l151 lab=d9}
C {lab_pin.sym} 720 880 0 1 {name=l152 lab=VDD}
T {unit} 740 890 0 0 0.2 0.2 {}

T {steering switches, SA to QA and SB to QB} 1100 500 0 0 0.3 0.3 {}
T {W 2 L 0.5 drops under 10 mV at 1 uA at slow_cold. Outer units go to QA while sel_a is high, the centre unit while it is low.} 1100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=SA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l153 lab=d1}
C {lab_pin.sym} 1180 640 0 0 {name=l154 lab=sel_b}
C {lab_pin.sym} 1220 670 0 1 {name=l155 lab=vbe}
C {lab_pin.sym} 1220 640 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=SB1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l157 lab=d1}
C {lab_pin.sym} 1480 640 0 0 {name=l158 lab=sel_a}
C {lab_pin.sym} 1520 670 0 1 {name=l159 lab=vbeb}
C {lab_pin.sym} 1520 640 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=SA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l161 lab=d2}
C {lab_pin.sym} 1180 760 0 0 {name=l162 lab=sel_b}
C {lab_pin.sym} 1220 790 0 1 {name=l163 lab=vbe}
C {lab_pin.sym} 1220 760 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=SB2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l165 lab=d2}
C {lab_pin.sym} 1480 760 0 0 {name=l166 lab=sel_a}
C {lab_pin.sym} 1520 790 0 1 {name=l167 lab=vbeb}
C {lab_pin.sym} 1520 760 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=SA3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l169 lab=d3}
C {lab_pin.sym} 1180 880 0 0 {name=l170 lab=sel_b}
C {lab_pin.sym} 1220 910 0 1 {name=l171 lab=vbe}
C {lab_pin.sym} 1220 880 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 880 0 0 {name=SB3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l173 lab=d3}
C {lab_pin.sym} 1480 880 0 0 {name=l174 lab=sel_a}
C {lab_pin.sym} 1520 910 0 1 {name=l175 lab=vbeb}
C {lab_pin.sym} 1520 880 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=SA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l177 lab=d4}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=sel_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l179 lab=vbe}
C {lab_pin.sym} 1220 1000 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=SB4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l181 lab=d4}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=sel_a}
C {lab_pin.sym} 1520 1030 0 1 {name=l183 lab=vbeb}
C {lab_pin.sym} 1520 1000 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1120 0 0 {name=SA5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l185 lab=d5}
C {lab_pin.sym} 1180 1120 0 0 {name=l186 lab=sel_a}
C {lab_pin.sym} 1220 1150 0 1 {name=l187 lab=vbe}
C {lab_pin.sym} 1220 1120 0 1 {name=l188 lab=VDD}
T {centre unit, gates swapped} 1040 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1120 0 0 {name=SB5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 1 {name=l189 lab=d5}
C {lab_pin.sym} 1480 1120 0 0 {name=l190 lab=sel_b}
C {lab_pin.sym} 1520 1150 0 1 {name=l191 lab=vbeb}
C {lab_pin.sym} 1520 1120 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1240 0 0 {name=SA6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1210 0 1 {name=l193 lab=d6}
C {lab_pin.sym} 1180 1240 0 0 {name=l194 lab=sel_b}
C {lab_pin.sym} 1220 1270 0 1 {name=l195 lab=vbe}
C {lab_pin.sym} 1220 1240 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1240 0 0 {name=SB6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1210 0 1 {name=l197 lab=d6}
C {lab_pin.sym} 1480 1240 0 0 {name=l198 lab=sel_a}
C {lab_pin.sym} 1520 1270 0 1 {name=l199 lab=vbeb}
C {lab_pin.sym} 1520 1240 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1360 0 0 {name=SA7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l201 lab=d7}
C {lab_pin.sym} 1180 1360 0 0 {name=l202 lab=sel_b}
C {lab_pin.sym} 1220 1390 0 1 {name=l203 lab=vbe}
C {lab_pin.sym} 1220 1360 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1360 0 0 {name=SB7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l205 lab=d7}
C {lab_pin.sym} 1480 1360 0 0 {name=l206 lab=sel_a}
C {lab_pin.sym} 1520 1390 0 1 {name=l207 lab=vbeb}
C {lab_pin.sym} 1520 1360 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1480 0 0 {name=SA8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 1 {name=l209 lab=d8}
C {lab_pin.sym} 1180 1480 0 0 {name=l210 lab=sel_b}
C {lab_pin.sym} 1220 1510 0 1 {name=l211 lab=vbe}
C {lab_pin.sym} 1220 1480 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1480 0 0 {name=SB8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 1 {name=l213 lab=d8}
C {lab_pin.sym} 1480 1480 0 0 {name=l214 lab=sel_a}
C {lab_pin.sym} 1520 1510 0 1 {name=l215 lab=vbeb}
C {lab_pin.sym} 1520 1480 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=SA9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l217 lab=d9}
C {lab_pin.sym} 1180 1600 0 0 {name=l218 lab=sel_b}
C {lab_pin.sym} 1220 1630 0 1 {name=l219 lab=vbe}
C {lab_pin.sym} 1220 1600 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=SB9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l221 lab=d9}
C {lab_pin.sym} 1480 1600 0 0 {name=l222 lab=sel_a}
C {lab_pin.sym} 1520 1630 0 1 {name=l223 lab=vbeb}
C {lab_pin.sym} 1520 1600 0 1 {name=l224 lab=VDD}

T {bipolars} 2000 500 0 0 0.3 0.3 {}
T {Self-heating is off (selft=0) in both devices. Its thermal node stalls the
transient when the steered current steps, and it would add about 70 mK at 8 units.} 2000 530 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 640 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2020 610 0 1 {name=l225 lab=vbe}
C {lab_pin.sym} 1980 640 0 0 {name=l226 lab=vbe}
C {lab_pin.sym} 2020 670 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2020 640 0 1 {name=l228 lab=VSS}
T {sampled device, Nx 1} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 760 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2020 730 0 1 {name=l229 lab=vbeb}
C {lab_pin.sym} 1980 760 0 0 {name=l230 lab=vbeb}
C {lab_pin.sym} 2020 790 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2020 760 0 1 {name=l232 lab=VSS}
T {same as QA, takes the other units} 2040 770 0 0 0.2 0.2 {}

T {wire load estimates} 2400 500 0 0 0.3 0.3 {}
C {capa.sym} 2400 640 0 0 {name=CW1 m=1 value=30f}
C {lab_pin.sym} 2400 610 0 1 {name=l233 lab=vgp}
C {lab_pin.sym} 2400 670 0 1 {name=l234 lab=VDD}
T {estimate, gate line across the array} 2420 630 0 0 0.2 0.2 {}
C {capa.sym} 2400 760 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 2400 730 0 1 {name=l235 lab=vbe}
C {lab_pin.sym} 2400 790 0 1 {name=l236 lab=VSS}
T {estimate, vbe line in the array} 2420 750 0 0 0.2 0.2 {}
C {capa.sym} 2400 880 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 2400 850 0 1 {name=l237 lab=vbeb}
C {lab_pin.sym} 2400 910 0 1 {name=l238 lab=VSS}
T {estimate, vbeb line in the array} 2420 870 0 0 0.2 0.2 {}
