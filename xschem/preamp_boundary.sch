v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp_boundary} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=HP}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=HN}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=TAPP}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=TAPN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=T2}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=T1}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=T0}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=TRA}
C {ipin.sym} -400 -130 0 0 {name=p9 lab=TRB}
C {opin.sym} -400 -100 0 0 {name=p10 lab=OP}
C {opin.sym} -400 -70 0 0 {name=p11 lab=ON}
C {iopin.sym} -400 -40 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -400 -10 0 0 {name=p13 lab=VSS}
T {Each trim bit swaps the gates of its own auxiliary pair between TRA and TRB, which the core ties to REFP and REFN. The 0.3 V between them sends the whole trim tail current to one output, so the correction is a fixed share of the tail current and scales with it over process, supply and temperature, as the input pairs' own current mismatch does. The threshold moves by (code - 3.5) steps of about 2.47 mV at typical, and a higher code raises it. There is no zero code, so code 4 is half a step high} -400 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MA1 l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=sa}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=HP}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=ON}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDA}
T {9.6 um2 for offset, 0.2 um long because the 2 nm length spread of a 0.15 um device adds 1.3% of current mismatch} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MA2 l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l4 lab=sa}
C {lab_pin.sym} 540 -300 0 0 {name=l5 lab=TAPP}
C {lab_pin.sym} 580 -270 0 1 {name=l6 lab=OP}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=VDDA}
T {pair A, matched to MA1} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MB1 l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l8 lab=sb}
C {lab_pin.sym} 900 -300 0 0 {name=l9 lab=HN}
C {lab_pin.sym} 940 -270 0 1 {name=l10 lab=OP}
C {lab_pin.sym} 940 -300 0 1 {name=l11 lab=VDDA}
T {pair B, matched to MA1} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MB2 l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l12 lab=sb}
C {lab_pin.sym} 1260 -300 0 0 {name=l13 lab=TAPN}
C {lab_pin.sym} 1300 -270 0 1 {name=l14 lab=ON}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 lab=VDDA}
T {pair B, matched to MA1} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=MTA l=0.5u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 1620 -300 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 1660 -270 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 1660 -300 0 1 {name=l19 lab=VDDA}
T {260 uA from PBIAS, for a 135 ps output time constant at slow with the drawn wiring} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MTB l=0.5u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 180 -140 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 220 -140 0 1 {name=l23 lab=VDDA}
T {tail B} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=MX0P l=0.2u w=2.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l24 lab=x0}
C {lab_pin.sym} 540 -140 0 0 {name=l25 lab=gp0}
C {lab_pin.sym} 580 -110 0 1 {name=l26 lab=ON}
C {lab_pin.sym} 580 -140 0 1 {name=l27 lab=VDDA}
T {trim pair, weight 1, switched fully by 0.3 V} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -140 0 0 {name=MX0N l=0.2u w=2.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l28 lab=x0}
C {lab_pin.sym} 900 -140 0 0 {name=l29 lab=gn0}
C {lab_pin.sym} 940 -110 0 1 {name=l30 lab=OP}
C {lab_pin.sym} 940 -140 0 1 {name=l31 lab=VDDA}
T {trim pair, weight 1} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -140 0 0 {name=MX0T l=1.25u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 1260 -140 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 1300 -110 0 1 {name=l34 lab=x0}
C {lab_pin.sym} 1300 -140 0 1 {name=l35 lab=VDDA}
T {trim tail, weight 1, sets the step: on PBIAS like the main tails, so the correction follows their current. Two 0.6 um fingers 1.25 um long, for a 2.46 mV step at typical; 0.3 by 0.55 um fingers drifted against the main tails and grew the step by 25% at fast and 85 C, where the gain falls by 11%} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -140 0 0 {name=MS0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 1 {name=l36 lab=gp0}
C {lab_pin.sym} 1620 -140 0 0 {name=l37 lab=T0}
C {lab_pin.sym} 1660 -110 0 1 {name=l38 lab=TRB}
C {lab_pin.sym} 1660 -140 0 1 {name=l39 lab=VSS}
T {gate switch, static} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MS0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l40 lab=gp0}
C {lab_pin.sym} 180 20 0 0 {name=l41 lab=Tb0}
C {lab_pin.sym} 220 50 0 1 {name=l42 lab=TRA}
C {lab_pin.sym} 220 20 0 1 {name=l43 lab=VSS}
T {gate switch} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MS0C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l44 lab=gn0}
C {lab_pin.sym} 540 20 0 0 {name=l45 lab=T0}
C {lab_pin.sym} 580 50 0 1 {name=l46 lab=TRA}
C {lab_pin.sym} 580 20 0 1 {name=l47 lab=VSS}
T {gate switch} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=MS0D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -10 0 1 {name=l48 lab=gn0}
C {lab_pin.sym} 900 20 0 0 {name=l49 lab=Tb0}
C {lab_pin.sym} 940 50 0 1 {name=l50 lab=TRB}
C {lab_pin.sym} 940 20 0 1 {name=l51 lab=VSS}
T {gate switch} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 20 0 0 {name=MI0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 1260 20 0 0 {name=l53 lab=T0}
C {lab_pin.sym} 1300 50 0 1 {name=l54 lab=Tb0}
C {lab_pin.sym} 1300 20 0 1 {name=l55 lab=VDDA}
T {trim bit inverter} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 20 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -10 0 1 {name=l56 lab=Tb0}
C {lab_pin.sym} 1620 20 0 0 {name=l57 lab=T0}
C {lab_pin.sym} 1660 50 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1660 20 0 1 {name=l59 lab=VSS}
T {trim bit inverter} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MX1P l=0.2u w=5.34u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l60 lab=x1}
C {lab_pin.sym} 180 180 0 0 {name=l61 lab=gp1}
C {lab_pin.sym} 220 210 0 1 {name=l62 lab=ON}
C {lab_pin.sym} 220 180 0 1 {name=l63 lab=VDDA}
T {trim pair, weight 2, switched fully} 260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 180 0 0 {name=MX1N l=0.2u w=5.34u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l64 lab=x1}
C {lab_pin.sym} 540 180 0 0 {name=l65 lab=gn1}
C {lab_pin.sym} 580 210 0 1 {name=l66 lab=OP}
C {lab_pin.sym} 580 180 0 1 {name=l67 lab=VDDA}
T {trim pair, weight 2} 620 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 180 0 0 {name=MX1T l=1.25u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 150 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 900 180 0 0 {name=l69 lab=PBIAS}
C {lab_pin.sym} 940 210 0 1 {name=l70 lab=x1}
C {lab_pin.sym} 940 180 0 1 {name=l71 lab=VDDA}
T {trim tail, weight 2, four fingers as MX0T} 980 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 180 0 0 {name=MS1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l72 lab=gp1}
C {lab_pin.sym} 1260 180 0 0 {name=l73 lab=T1}
C {lab_pin.sym} 1300 210 0 1 {name=l74 lab=TRB}
C {lab_pin.sym} 1300 180 0 1 {name=l75 lab=VSS}
T {gate switch, static} 1340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 180 0 0 {name=MS1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 150 0 1 {name=l76 lab=gp1}
C {lab_pin.sym} 1620 180 0 0 {name=l77 lab=Tb1}
C {lab_pin.sym} 1660 210 0 1 {name=l78 lab=TRA}
C {lab_pin.sym} 1660 180 0 1 {name=l79 lab=VSS}
T {gate switch} 1700 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MS1C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l80 lab=gn1}
C {lab_pin.sym} 180 340 0 0 {name=l81 lab=T1}
C {lab_pin.sym} 220 370 0 1 {name=l82 lab=TRA}
C {lab_pin.sym} 220 340 0 1 {name=l83 lab=VSS}
T {gate switch} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=MS1D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 310 0 1 {name=l84 lab=gn1}
C {lab_pin.sym} 540 340 0 0 {name=l85 lab=Tb1}
C {lab_pin.sym} 580 370 0 1 {name=l86 lab=TRB}
C {lab_pin.sym} 580 340 0 1 {name=l87 lab=VSS}
T {gate switch} 620 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 340 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 310 0 1 {name=l88 lab=VDDA}
C {lab_pin.sym} 900 340 0 0 {name=l89 lab=T1}
C {lab_pin.sym} 940 370 0 1 {name=l90 lab=Tb1}
C {lab_pin.sym} 940 340 0 1 {name=l91 lab=VDDA}
T {trim bit inverter} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 310 0 1 {name=l92 lab=Tb1}
C {lab_pin.sym} 1260 340 0 0 {name=l93 lab=T1}
C {lab_pin.sym} 1300 370 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1300 340 0 1 {name=l95 lab=VSS}
T {trim bit inverter} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 340 0 0 {name=MX2P l=0.2u w=10.68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 310 0 1 {name=l96 lab=x2}
C {lab_pin.sym} 1620 340 0 0 {name=l97 lab=gp2}
C {lab_pin.sym} 1660 370 0 1 {name=l98 lab=ON}
C {lab_pin.sym} 1660 340 0 1 {name=l99 lab=VDDA}
T {trim pair, weight 4, switched fully} 1700 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MX2N l=0.2u w=10.68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l100 lab=x2}
C {lab_pin.sym} 180 500 0 0 {name=l101 lab=gn2}
C {lab_pin.sym} 220 530 0 1 {name=l102 lab=OP}
C {lab_pin.sym} 220 500 0 1 {name=l103 lab=VDDA}
T {trim pair, weight 4} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 500 0 0 {name=MX2T l=1.25u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l104 lab=VDDA}
C {lab_pin.sym} 540 500 0 0 {name=l105 lab=PBIAS}
C {lab_pin.sym} 580 530 0 1 {name=l106 lab=x2}
C {lab_pin.sym} 580 500 0 1 {name=l107 lab=VDDA}
T {trim tail, weight 4, eight fingers as MX0T} 620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 0 0 {name=MS2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l108 lab=gp2}
C {lab_pin.sym} 900 500 0 0 {name=l109 lab=T2}
C {lab_pin.sym} 940 530 0 1 {name=l110 lab=TRB}
C {lab_pin.sym} 940 500 0 1 {name=l111 lab=VSS}
T {gate switch, static} 980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 500 0 0 {name=MS2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l112 lab=gp2}
C {lab_pin.sym} 1260 500 0 0 {name=l113 lab=Tb2}
C {lab_pin.sym} 1300 530 0 1 {name=l114 lab=TRA}
C {lab_pin.sym} 1300 500 0 1 {name=l115 lab=VSS}
T {gate switch} 1340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 0 0 {name=MS2C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 470 0 1 {name=l116 lab=gn2}
C {lab_pin.sym} 1620 500 0 0 {name=l117 lab=T2}
C {lab_pin.sym} 1660 530 0 1 {name=l118 lab=TRA}
C {lab_pin.sym} 1660 500 0 1 {name=l119 lab=VSS}
T {gate switch} 1700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MS2D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l120 lab=gn2}
C {lab_pin.sym} 180 660 0 0 {name=l121 lab=Tb2}
C {lab_pin.sym} 220 690 0 1 {name=l122 lab=TRB}
C {lab_pin.sym} 220 660 0 1 {name=l123 lab=VSS}
T {gate switch} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 660 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l124 lab=VDDA}
C {lab_pin.sym} 540 660 0 0 {name=l125 lab=T2}
C {lab_pin.sym} 580 690 0 1 {name=l126 lab=Tb2}
C {lab_pin.sym} 580 660 0 1 {name=l127 lab=VDDA}
T {trim bit inverter} 620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 660 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 630 0 1 {name=l128 lab=Tb2}
C {lab_pin.sym} 900 660 0 0 {name=l129 lab=T2}
C {lab_pin.sym} 940 690 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 940 660 0 1 {name=l131 lab=VSS}
T {trim bit inverter} 980 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=RLP w=2u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=l132 lab=OP}
C {lab_pin.sym} 1280 690 0 0 {name=l133 lab=VSS}
T {1.2 kohm, 0.32 V common mode at 266 uA, gain 1.7 at slow} 1340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 660 0 0 {name=RLN w=2u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 630 0 0 {name=l134 lab=ON}
C {lab_pin.sym} 1640 690 0 0 {name=l135 lab=VSS}
T {load, matched to RLP} 1700 700 0 0 0.2 0.2 {}
C {capa.sym} 200 820 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 200 790 0 0 {name=l136 lab=OP}
C {lab_pin.sym} 200 850 0 0 {name=l137 lab=VSS}
T {estimated wire load} 260 860 0 0 0.2 0.2 {}
C {capa.sym} 560 820 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 560 790 0 0 {name=l138 lab=ON}
C {lab_pin.sym} 560 850 0 0 {name=l139 lab=VSS}
T {estimated wire load} 620 860 0 0 0.2 0.2 {}
