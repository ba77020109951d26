v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track_hold} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=track}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=trackb}
C {opin.sym} -400 -280 0 0 {name=p4 lab=HP}
C {opin.sym} -400 -250 0 0 {name=p5 lab=HN}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
T {The input spans 0.05 to 0.35 V, so the NMOS carries the signal and the PMOS halves never conduct. Full-size dummies take the signal-dependent switch charge, and CKP and CKN take out the common-mode pedestal that the dummies leave. A pedestal matters because the 35 preamp gates give HP and HN unequal, signal-dependent capacitance, which turns a common-mode step into a differential error. The PMOS halves and their dummies are there for their charge. In weak inversion their gate charge grows with the input, and their clock edges run opposite to the NMOS edges, so they cancel part of the signal-dependent hold step that the NMOS leaves at fast} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MSP l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=INP}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=track}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=HP}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VSS}
T {160 um so the switch stays well under the 50 ohm source at 0.35 V and slow} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MSN l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l4 lab=INN}
C {lab_pin.sym} 540 -300 0 0 {name=l5 lab=track}
C {lab_pin.sym} 580 -270 0 1 {name=l6 lab=HN}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=VSS}
T {matched to MSP} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MPP l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l8 lab=INP}
C {lab_pin.sym} 900 -300 0 0 {name=l9 lab=trackb}
C {lab_pin.sym} 940 -270 0 1 {name=l10 lab=HP}
C {lab_pin.sym} 940 -300 0 1 {name=l11 lab=VDDA}
T {24 um for its charge, not for conduction. The hold step it cancels at fast changes sign at slow, so a larger PMOS helps fast and hurts slow} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MPN l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l12 lab=INN}
C {lab_pin.sym} 1260 -300 0 0 {name=l13 lab=trackb}
C {lab_pin.sym} 1300 -270 0 1 {name=l14 lab=HN}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 lab=VDDA}
T {matched to MPP} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MDP l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l16 lab=HP}
C {lab_pin.sym} 1620 -300 0 0 {name=l17 lab=trackb}
C {lab_pin.sym} 1660 -270 0 1 {name=l18 lab=HP}
C {lab_pin.sym} 1660 -300 0 1 {name=l19 lab=VSS}
T {full-size dummy, the switch charge splits about evenly with 40 ps clock edges} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MDN l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=HN}
C {lab_pin.sym} 180 -140 0 0 {name=l21 lab=trackb}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=HN}
C {lab_pin.sym} 220 -140 0 1 {name=l23 lab=VSS}
T {full-size dummy} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=MEP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l24 lab=HP}
C {lab_pin.sym} 540 -140 0 0 {name=l25 lab=track}
C {lab_pin.sym} 580 -110 0 1 {name=l26 lab=HP}
C {lab_pin.sym} 580 -140 0 1 {name=l27 lab=VDDA}
T {half-size PMOS dummy, scaled with MPP} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -140 0 0 {name=MEN l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l28 lab=HN}
C {lab_pin.sym} 900 -140 0 0 {name=l29 lab=track}
C {lab_pin.sym} 940 -110 0 1 {name=l30 lab=HN}
C {lab_pin.sym} 940 -140 0 1 {name=l31 lab=VDDA}
T {matched to MEP} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -140 0 0 {name=CHP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 0 {name=l32 lab=HP}
C {lab_pin.sym} 1280 -110 0 0 {name=l33 lab=VSS}
T {150 fF hold capacitor, a linear floor under the preamp gates and no larger, because the full-scale step must settle in the 1 ns track phase at slow} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -140 0 0 {name=CHN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -170 0 0 {name=l34 lab=HN}
C {lab_pin.sym} 1640 -110 0 0 {name=l35 lab=VSS}
T {hold capacitor, matched to CHP} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=CKP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -10 0 0 {name=l36 lab=track}
C {lab_pin.sym} 200 50 0 0 {name=l37 lab=HP}
T {73 fF from the falling track edge cancels the pedestal of the full-size dummies} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 20 0 0 {name=CKN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -10 0 0 {name=l38 lab=track}
C {lab_pin.sym} 560 50 0 0 {name=l39 lab=HN}
T {pedestal cancellation, matched to CKP} 620 60 0 0 0.2 0.2 {}
C {capa.sym} 920 20 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} 920 -10 0 0 {name=l40 lab=HP}
C {lab_pin.sym} 920 50 0 0 {name=l41 lab=VSS}
T {estimated wire load, the hold line along 35 preamps} 980 60 0 0 0.2 0.2 {}
C {capa.sym} 1280 20 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 1280 -10 0 0 {name=l42 lab=HN}
C {lab_pin.sym} 1280 50 0 0 {name=l43 lab=VSS}
T {estimated wire load} 1340 60 0 0 0.2 0.2 {}
