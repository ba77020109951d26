v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=REF}
C {opin.sym} -400 -310 0 0 {name=p3 lab=PBIAS}
C {opin.sym} -400 -280 0 0 {name=p4 lab=REPLICA}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=SENSE}
T {A replica of half a group tail drives a replica load, and the error amplifier sets PBIAS so that the replica output equals REF (REFP at the macro). The preamp output common mode then stays at its typical value over process, supply and temperature, and with it the input pairs' drain-source margin and the preamp gain. The level above ties SENSE to REPLICA, and a testbench opens the loop there. The amplifier runs from a resistor, so the loop has no state without current and needs no start-up circuit} -400 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MR l=0.5u w=9.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=PBIAS}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=REPLICA}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDA}
T {replica tail, one finger of a group tail, so half its current} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=RR1 w=1.25u l=31.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -330 0 0 {name=l4 lab=REPLICA}
C {lab_pin.sym} 560 -270 0 0 {name=l5 lab=mid}
T {replica load, a group preamp load} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=RR2 w=1.25u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 920 -270 0 0 {name=l7 lab=VSS}
T {5.2 kohm more, so REPLICA meets REF where the preamp outputs sit at their typical common mode (0.355 V boundary, 0.375 V group)} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=RT w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 1280 -270 0 0 {name=l9 lab=tail}
T {40 kohm, about 10 uA at typical and 4 uA at slow_cold, where the pair leaves 0.2 V for it} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 1620 -300 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 1660 -270 0 1 {name=l12 lab=na}
C {lab_pin.sym} 1660 -300 0 1 {name=l13 lab=VDDA}
T {input pair, PMOS for the 0.35 V inputs, 1 um long for offset} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 180 -140 0 0 {name=l15 lab=SENSE}
C {lab_pin.sym} 220 -110 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 220 -140 0 1 {name=l17 lab=VDDA}
T {input pair, matched to M1} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l18 lab=na}
C {lab_pin.sym} 540 -140 0 0 {name=l19 lab=na}
C {lab_pin.sym} 580 -110 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 580 -140 0 1 {name=l21 lab=VSS}
T {mirror diode} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -140 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 900 -140 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 940 -110 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 940 -140 0 1 {name=l25 lab=VSS}
T {mirror diode} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -140 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l26 lab=nc}
C {lab_pin.sym} 1260 -140 0 0 {name=l27 lab=na}
C {lab_pin.sym} 1300 -110 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1300 -140 0 1 {name=l29 lab=VSS}
T {mirror of M3} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -140 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 1 {name=l30 lab=PBIAS}
C {lab_pin.sym} 1620 -140 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 1660 -110 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1660 -140 0 1 {name=l33 lab=VSS}
T {output sink, mirror of M4} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 180 20 0 0 {name=l35 lab=nc}
C {lab_pin.sym} 220 50 0 1 {name=l36 lab=nc}
C {lab_pin.sym} 220 20 0 1 {name=l37 lab=VDDA}
T {mirror diode} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 540 20 0 0 {name=l39 lab=nc}
C {lab_pin.sym} 580 50 0 1 {name=l40 lab=PBIAS}
C {lab_pin.sym} 580 20 0 1 {name=l41 lab=VDDA}
T {output source, so PBIAS can rise to within 0.2 V of VDDA at fast and 85 C} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 20 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -10 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 920 50 0 0 {name=l43 lab=PBIAS}
T {1 pF holds PBIAS to VDDA against kicks from 70 tails, and with the tail gates sets the dominant pole of the loop} 980 60 0 0 0.2 0.2 {}
