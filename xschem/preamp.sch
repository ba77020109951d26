v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=HP}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=HN}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=TAPP}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=TAPN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PBIAS}
C {opin.sym} -400 -250 0 0 {name=p5 lab=OP}
C {opin.sym} -400 -220 0 0 {name=p6 lab=ON}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
T {v(OP) - v(ON) follows (HP - HN) - (TAPP - TAPN). The input wells are tied to VDDA. CNA and CNB neutralise the input devices' drain capacitance, which reaches about half their gate capacitance when a pair far from its threshold goes into triode, so a full-scale step on the hold node would otherwise settle with the output time constant} -400 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MA1 l=0.3u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=sa}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=HP}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=ON}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDA}
T {5.4 um2 for 2 mV offset, 0.3 um long to keep overlap capacitance off the hold node} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MA2 l=0.3u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l4 lab=sa}
C {lab_pin.sym} 540 -300 0 0 {name=l5 lab=TAPP}
C {lab_pin.sym} 580 -270 0 1 {name=l6 lab=OP}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=VDDA}
T {pair A, matched to MA1} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MB1 l=0.3u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l8 lab=sb}
C {lab_pin.sym} 900 -300 0 0 {name=l9 lab=HN}
C {lab_pin.sym} 940 -270 0 1 {name=l10 lab=OP}
C {lab_pin.sym} 940 -300 0 1 {name=l11 lab=VDDA}
T {pair B, matched to MA1} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MB2 l=0.3u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l12 lab=sb}
C {lab_pin.sym} 1260 -300 0 0 {name=l13 lab=TAPN}
C {lab_pin.sym} 1300 -270 0 1 {name=l14 lab=ON}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 lab=VDDA}
T {pair B, matched to MA1} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=MTA l=0.5u w=18.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 1620 -300 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 1660 -270 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 1660 -300 0 1 {name=l19 lab=VDDA}
T {58 uA from PBIAS, the least that keeps the group decision before capture at slow} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MTB l=0.5u w=18.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 180 -140 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 220 -140 0 1 {name=l23 lab=VDDA}
T {tail B} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -140 0 0 {name=RLP w=1.25u l=31.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -170 0 0 {name=l24 lab=OP}
C {lab_pin.sym} 560 -110 0 0 {name=l25 lab=VSS}
T {6.5 kohm, 0.38 V common mode at 58 uA, wide for matching} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -140 0 0 {name=RLN w=1.25u l=31.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -170 0 0 {name=l26 lab=ON}
C {lab_pin.sym} 920 -110 0 0 {name=l27 lab=VSS}
T {load, matched to RLP} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -140 0 0 {name=CNA model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 0 {name=l28 lab=HP}
C {lab_pin.sym} 1280 -110 0 0 {name=l29 lab=OP}
T {12 fF, found by settling a full-scale step at slow with all 35 preamps and their latches on the hold node. More overshoots at slow_cold} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -140 0 0 {name=CNB model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -170 0 0 {name=l30 lab=HN}
C {lab_pin.sym} 1640 -110 0 0 {name=l31 lab=ON}
T {neutralising, matched to CNA} 1700 -100 0 0 0.2 0.2 {}
C {capa.sym} 200 20 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 200 -10 0 0 {name=l32 lab=OP}
C {lab_pin.sym} 200 50 0 0 {name=l33 lab=VSS}
T {estimated wire load} 260 60 0 0 0.2 0.2 {}
C {capa.sym} 560 20 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 560 -10 0 0 {name=l34 lab=ON}
C {lab_pin.sym} 560 50 0 0 {name=l35 lab=VSS}
T {estimated wire load} 620 60 0 0 0.2 0.2 {}
