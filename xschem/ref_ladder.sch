v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_ladder} 0 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=REFP}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=REFN}
C {opin.sym} -400 -340 0 0 {name=p2 lab=t1}
C {opin.sym} -400 -310 0 0 {name=p3 lab=t2}
C {opin.sym} -400 -280 0 0 {name=p4 lab=t3}
C {opin.sym} -400 -250 0 0 {name=p5 lab=t4}
C {opin.sym} -400 -220 0 0 {name=p6 lab=t5}
C {opin.sym} -400 -190 0 0 {name=p7 lab=t6}
C {opin.sym} -400 -160 0 0 {name=p8 lab=t7}
C {opin.sym} -400 -130 0 0 {name=p9 lab=t8}
C {opin.sym} -400 -100 0 0 {name=p10 lab=t9}
C {opin.sym} -400 -70 0 0 {name=p11 lab=t10}
C {opin.sym} -400 -40 0 0 {name=p12 lab=t11}
C {opin.sym} -400 -10 0 0 {name=p13 lab=t12}
C {opin.sym} -400 20 0 0 {name=p14 lab=t13}
C {opin.sym} -400 50 0 0 {name=p15 lab=t14}
C {opin.sym} -400 80 0 0 {name=p16 lab=t15}
C {opin.sym} -400 110 0 0 {name=p17 lab=t16}
C {opin.sym} -400 140 0 0 {name=p18 lab=t17}
C {opin.sym} -400 170 0 0 {name=p19 lab=t18}
C {opin.sym} -400 200 0 0 {name=p20 lab=t19}
C {opin.sym} -400 230 0 0 {name=p21 lab=t20}
C {opin.sym} -400 260 0 0 {name=p22 lab=t21}
C {opin.sym} -400 290 0 0 {name=p23 lab=t22}
C {opin.sym} -400 320 0 0 {name=p24 lab=t23}
C {opin.sym} -400 350 0 0 {name=p25 lab=t24}
C {opin.sym} -400 380 0 0 {name=p26 lab=t25}
C {opin.sym} -400 410 0 0 {name=p27 lab=t26}
C {opin.sym} -400 440 0 0 {name=p28 lab=t27}
C {opin.sym} -400 470 0 0 {name=p29 lab=t28}
C {opin.sym} -400 500 0 0 {name=p30 lab=t29}
C {opin.sym} -400 530 0 0 {name=p31 lab=t30}
C {opin.sym} -400 560 0 0 {name=p32 lab=t31}
C {opin.sym} -400 590 0 0 {name=p33 lab=TRA}
C {opin.sym} -400 620 0 0 {name=p34 lab=TRB}
C {opin.sym} -400 650 0 0 {name=p35 lab=TS}
C {iopin.sym} -400 680 0 0 {name=p36 lab=VSS}
T {32 equal rppd segments from REFN (tap 0) to REFP (tap 32). Segments 15, 18 and 31 are split in halves at taps 14.5 (TRB), 17.5 (TRA) and 30.5 (TS). The core leaves all three open: the trim pairs steer between REFP and REFN, and the strobe replica compares REFP with tap 26} -400 730 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l0 lab=t1}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=REFN}
T {35 ohm, 1.12 kohm in all, so 0.27 mA and 280 ohm at the middle tap} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=R2 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -330 0 0 {name=l2 lab=t2}
C {lab_pin.sym} 560 -270 0 0 {name=l3 lab=t1}
T {equal segment} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=R3 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 0 {name=l4 lab=t3}
C {lab_pin.sym} 920 -270 0 0 {name=l5 lab=t2}
T {equal segment} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=R4 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l6 lab=t4}
C {lab_pin.sym} 1280 -270 0 0 {name=l7 lab=t3}
T {equal segment} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -300 0 0 {name=R5 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -330 0 0 {name=l8 lab=t5}
C {lab_pin.sym} 1640 -270 0 0 {name=l9 lab=t4}
T {equal segment} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -140 0 0 {name=R6 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -170 0 0 {name=l10 lab=t6}
C {lab_pin.sym} 200 -110 0 0 {name=l11 lab=t5}
T {equal segment} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -140 0 0 {name=R7 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -170 0 0 {name=l12 lab=t7}
C {lab_pin.sym} 560 -110 0 0 {name=l13 lab=t6}
T {equal segment} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -140 0 0 {name=R8 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -170 0 0 {name=l14 lab=t8}
C {lab_pin.sym} 920 -110 0 0 {name=l15 lab=t7}
T {equal segment} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -140 0 0 {name=R9 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -170 0 0 {name=l16 lab=t9}
C {lab_pin.sym} 1280 -110 0 0 {name=l17 lab=t8}
T {equal segment} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -140 0 0 {name=R10 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -170 0 0 {name=l18 lab=t10}
C {lab_pin.sym} 1640 -110 0 0 {name=l19 lab=t9}
T {equal segment} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 20 0 0 {name=R11 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -10 0 0 {name=l20 lab=t11}
C {lab_pin.sym} 200 50 0 0 {name=l21 lab=t10}
T {equal segment} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 20 0 0 {name=R12 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -10 0 0 {name=l22 lab=t12}
C {lab_pin.sym} 560 50 0 0 {name=l23 lab=t11}
T {equal segment} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 20 0 0 {name=R13 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -10 0 0 {name=l24 lab=t13}
C {lab_pin.sym} 920 50 0 0 {name=l25 lab=t12}
T {equal segment} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 20 0 0 {name=R14 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l26 lab=t14}
C {lab_pin.sym} 1280 50 0 0 {name=l27 lab=t13}
T {equal segment} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 20 0 0 {name=R15a w=20u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -10 0 0 {name=l28 lab=TRB}
C {lab_pin.sym} 1640 50 0 0 {name=l29 lab=t14}
T {half segment, same length at twice the width} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=R15b w=20u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 150 0 0 {name=l30 lab=t15}
C {lab_pin.sym} 200 210 0 0 {name=l31 lab=TRB}
T {half segment} 260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 180 0 0 {name=R16 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 150 0 0 {name=l32 lab=t16}
C {lab_pin.sym} 560 210 0 0 {name=l33 lab=t15}
T {equal segment} 620 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 180 0 0 {name=R17 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 150 0 0 {name=l34 lab=t17}
C {lab_pin.sym} 920 210 0 0 {name=l35 lab=t16}
T {equal segment} 980 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 180 0 0 {name=R18a w=20u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 150 0 0 {name=l36 lab=TRA}
C {lab_pin.sym} 1280 210 0 0 {name=l37 lab=t17}
T {half segment} 1340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 180 0 0 {name=R18b w=20u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 150 0 0 {name=l38 lab=t18}
C {lab_pin.sym} 1640 210 0 0 {name=l39 lab=TRA}
T {half segment} 1700 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=R19 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 310 0 0 {name=l40 lab=t19}
C {lab_pin.sym} 200 370 0 0 {name=l41 lab=t18}
T {equal segment} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 340 0 0 {name=R20 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 310 0 0 {name=l42 lab=t20}
C {lab_pin.sym} 560 370 0 0 {name=l43 lab=t19}
T {equal segment} 620 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 340 0 0 {name=R21 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 310 0 0 {name=l44 lab=t21}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=t20}
T {equal segment} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 340 0 0 {name=R22 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 310 0 0 {name=l46 lab=t22}
C {lab_pin.sym} 1280 370 0 0 {name=l47 lab=t21}
T {equal segment} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 340 0 0 {name=R23 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 310 0 0 {name=l48 lab=t23}
C {lab_pin.sym} 1640 370 0 0 {name=l49 lab=t22}
T {equal segment} 1700 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R24 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l50 lab=t24}
C {lab_pin.sym} 200 530 0 0 {name=l51 lab=t23}
T {equal segment} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 500 0 0 {name=R25 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 470 0 0 {name=l52 lab=t25}
C {lab_pin.sym} 560 530 0 0 {name=l53 lab=t24}
T {equal segment} 620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 500 0 0 {name=R26 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 470 0 0 {name=l54 lab=t26}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=t25}
T {equal segment} 980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 500 0 0 {name=R27 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 470 0 0 {name=l56 lab=t27}
C {lab_pin.sym} 1280 530 0 0 {name=l57 lab=t26}
T {equal segment} 1340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 500 0 0 {name=R28 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 470 0 0 {name=l58 lab=t28}
C {lab_pin.sym} 1640 530 0 0 {name=l59 lab=t27}
T {equal segment} 1700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=R29 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 630 0 0 {name=l60 lab=t29}
C {lab_pin.sym} 200 690 0 0 {name=l61 lab=t28}
T {equal segment} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 660 0 0 {name=R30 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 630 0 0 {name=l62 lab=t30}
C {lab_pin.sym} 560 690 0 0 {name=l63 lab=t29}
T {equal segment} 620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 660 0 0 {name=R31a w=20u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 630 0 0 {name=l64 lab=TS}
C {lab_pin.sym} 920 690 0 0 {name=l65 lab=t30}
T {half segment} 980 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=R31b w=20u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=l66 lab=t31}
C {lab_pin.sym} 1280 690 0 0 {name=l67 lab=TS}
T {half segment} 1340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 660 0 0 {name=R32 w=10u l=1.07u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 630 0 0 {name=l68 lab=REFP}
C {lab_pin.sym} 1640 690 0 0 {name=l69 lab=t31}
T {equal segment} 1700 700 0 0 0.2 0.2 {}
