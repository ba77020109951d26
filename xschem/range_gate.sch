v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range_gate} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=hold}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=ra}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=rb}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=GATE_EN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=gclk}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
T {gclk = hold and ((ra and rb) or not GATE_EN), one complex gate and a driver for eight latch clocks} -400 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=VDDL}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=GATE_EN}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDL}
T {static pin, minimum size} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l4 lab=enb}
C {lab_pin.sym} 540 -300 0 0 {name=l5 lab=GATE_EN}
C {lab_pin.sym} 580 -270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=VSS}
T {static pin} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -300 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l8 lab=gb}
C {lab_pin.sym} 900 -300 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 940 -270 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 940 -300 0 1 {name=l11 lab=VSS}
T {three in series, 2u each for a 100 ps fall} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -300 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l12 lab=s1}
C {lab_pin.sym} 1260 -300 0 0 {name=l13 lab=ra}
C {lab_pin.sym} 1300 -270 0 1 {name=l14 lab=s2}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 lab=VSS}
T {rail A} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l16 lab=s2}
C {lab_pin.sym} 1620 -300 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 1660 -270 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1660 -300 0 1 {name=l19 lab=VSS}
T {rail B} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=s1}
C {lab_pin.sym} 180 -140 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 -140 0 1 {name=l23 lab=VSS}
T {override path, not timing critical} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l24 lab=VDDL}
C {lab_pin.sym} 540 -140 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 580 -110 0 1 {name=l26 lab=gb}
C {lab_pin.sym} 580 -140 0 1 {name=l27 lab=VDDL}
T {pull-up when hold is low} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -140 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l28 lab=s3}
C {lab_pin.sym} 900 -140 0 0 {name=l29 lab=ra}
C {lab_pin.sym} 940 -110 0 1 {name=l30 lab=gb}
C {lab_pin.sym} 940 -140 0 1 {name=l31 lab=VDDL}
T {pull-up through either rail} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -140 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l32 lab=s3}
C {lab_pin.sym} 1260 -140 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 1300 -110 0 1 {name=l34 lab=gb}
C {lab_pin.sym} 1300 -140 0 1 {name=l35 lab=VDDL}
T {pull-up through either rail} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -140 0 0 {name=MP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 1 {name=l36 lab=VDDL}
C {lab_pin.sym} 1620 -140 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1660 -110 0 1 {name=l38 lab=s3}
C {lab_pin.sym} 1660 -140 0 1 {name=l39 lab=VDDL}
T {in series with the rails, so wider} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=MD1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l40 lab=VDDL}
C {lab_pin.sym} 180 20 0 0 {name=l41 lab=gb}
C {lab_pin.sym} 220 50 0 1 {name=l42 lab=gclk}
C {lab_pin.sym} 220 20 0 1 {name=l43 lab=VDDL}
T {driver, eight clock inverters and the wire} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MD2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l44 lab=gclk}
C {lab_pin.sym} 540 20 0 0 {name=l45 lab=gb}
C {lab_pin.sym} 580 50 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 580 20 0 1 {name=l47 lab=VSS}
T {driver} 620 60 0 0 0.2 0.2 {}
C {capa.sym} 920 20 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 920 -10 0 0 {name=l48 lab=gclk}
C {lab_pin.sym} 920 50 0 0 {name=l49 lab=VSS}
T {estimated wire load, clock line along eight latches} 980 60 0 0 0.2 0.2 {}
C {capa.sym} 1280 20 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1280 -10 0 0 {name=l50 lab=gb}
C {lab_pin.sym} 1280 50 0 0 {name=l51 lab=VSS}
T {estimated wire load} 1340 60 0 0 0.2 0.2 {}
