v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_group} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=OP}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=ON}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -310 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
T {Group comparator latch: the latch with PMOS gates in place of its MIM kick cancellation. A group preamp recovers from the reset kick more slowly than a boundary preamp, and an ungated group clock stays low for only 0.30 ns at slow, so a kick left over by the fixed MIM made the decisions alternate over about 10 mV at slow and hold over 2 to 3 mV at fast. The cell is not drawn; the drawn latch keeps its MIM because Magic gives a device whose source and drain are one net that net's whole diffusion area a second time} -400 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=VDDL}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDL}
T {clock inverter, drives the tail switch in about 40 ps} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MI2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l4 lab=clkb}
C {lab_pin.sym} 540 -300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 580 -270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=VSS}
T {clock inverter, 2.5 um so that clkb falls as soon with the wider pre-discharge gates on it} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l8 lab=VDDL}
C {lab_pin.sym} 900 -300 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 940 -270 0 1 {name=l10 lab=x}
C {lab_pin.sym} 940 -300 0 1 {name=l11 lab=VDDL}
T {reset switch and tail, narrow enough to hold the pair near its threshold in the integration phase, where the 2 nm length spread weighs less, and to limit the current of the losing side until reset} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=M1 l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l12 lab=x}
C {lab_pin.sym} 1260 -300 0 0 {name=l13 lab=OP}
C {lab_pin.sym} 1300 -270 0 1 {name=l14 lab=yn}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 lab=VDDL}
T {transfer pair, 3.6 um2 each, wide for gm over Id in the integration phase and short to keep the preamp load light} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=M2 l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l16 lab=x}
C {lab_pin.sym} 1620 -300 0 0 {name=l17 lab=ON}
C {lab_pin.sym} 1660 -270 0 1 {name=l18 lab=yp}
C {lab_pin.sym} 1660 -300 0 1 {name=l19 lab=VDDL}
T {transfer pair, matched to M1} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=M5 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=yn}
C {lab_pin.sym} 180 -140 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 -140 0 1 {name=l23 lab=VSS}
T {flip-flop, its mismatch is divided by the integration gain} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=M6 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l24 lab=yp}
C {lab_pin.sym} 540 -140 0 0 {name=l25 lab=yn}
C {lab_pin.sym} 580 -110 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 -140 0 1 {name=l27 lab=VSS}
T {flip-flop} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -140 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l28 lab=yn}
C {lab_pin.sym} 900 -140 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} 940 -110 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 940 -140 0 1 {name=l31 lab=VSS}
T {pre-discharge, outputs low in reset; 3 um so that the last winner is within 10 mV of VSS at the end of the 0.30 ns low phase of an ungated group clock at slow (0.14 to 0.30 V at 1 um); two fingers on one drain, so its load on yn is that of one 1.5 um finger} 980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -140 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l32 lab=yp}
C {lab_pin.sym} 1260 -140 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} 1300 -110 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1300 -140 0 1 {name=l35 lab=VSS}
T {pre-discharge, matched to M7} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -140 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 1 {name=l36 lab=VDDL}
C {lab_pin.sym} 1620 -140 0 0 {name=l37 lab=yp}
C {lab_pin.sym} 1660 -110 0 1 {name=l38 lab=zp}
C {lab_pin.sym} 1660 -140 0 1 {name=l39 lab=VDDL}
T {small first buffer, equal load on both sides} 1700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l40 lab=zp}
C {lab_pin.sym} 180 20 0 0 {name=l41 lab=yp}
C {lab_pin.sym} 220 50 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 220 20 0 1 {name=l43 lab=VSS}
T {first buffer} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=MB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l44 lab=VDDL}
C {lab_pin.sym} 540 20 0 0 {name=l45 lab=yn}
C {lab_pin.sym} 580 50 0 1 {name=l46 lab=zn}
C {lab_pin.sym} 580 20 0 1 {name=l47 lab=VDDL}
T {first buffer} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -10 0 1 {name=l48 lab=zn}
C {lab_pin.sym} 900 20 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 940 50 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 940 20 0 1 {name=l51 lab=VSS}
T {first buffer} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 20 0 0 {name=MB5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 1 {name=l52 lab=VDDL}
C {lab_pin.sym} 1260 20 0 0 {name=l53 lab=zp}
C {lab_pin.sym} 1300 50 0 1 {name=l54 lab=outp}
C {lab_pin.sym} 1300 20 0 1 {name=l55 lab=VDDL}
T {output inverter, drives the logic} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 20 0 0 {name=MB6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -10 0 1 {name=l56 lab=outp}
C {lab_pin.sym} 1620 20 0 0 {name=l57 lab=zp}
C {lab_pin.sym} 1660 50 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1660 20 0 1 {name=l59 lab=VSS}
T {output inverter} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MB7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l60 lab=VDDL}
C {lab_pin.sym} 180 180 0 0 {name=l61 lab=zn}
C {lab_pin.sym} 220 210 0 1 {name=l62 lab=outn}
C {lab_pin.sym} 220 180 0 1 {name=l63 lab=VDDL}
T {output inverter} 260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=MB8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 540 180 0 0 {name=l65 lab=zn}
C {lab_pin.sym} 580 210 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 580 180 0 1 {name=l67 lab=VSS}
T {output inverter} 620 220 0 0 0.2 0.2 {}
C {capa.sym} 920 180 0 0 {name=Cw1 m=1 value=4f}
C {lab_pin.sym} 920 150 0 0 {name=l68 lab=outp}
C {lab_pin.sym} 920 210 0 0 {name=l69 lab=VSS}
T {estimated wire load} 980 220 0 0 0.2 0.2 {}
C {capa.sym} 1280 180 0 0 {name=Cw2 m=1 value=4f}
C {lab_pin.sym} 1280 150 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 1280 210 0 0 {name=l71 lab=VSS}
T {estimated wire load} 1340 220 0 0 0.2 0.2 {}
C {capa.sym} 1640 180 0 0 {name=Cw3 m=1 value=7.5f}
C {lab_pin.sym} 1640 150 0 0 {name=l72 lab=yp}
C {lab_pin.sym} 1640 210 0 0 {name=l73 lab=VSS}
T {wire load of the drawn latch (detector slice extraction)} 1700 220 0 0 0.2 0.2 {}
C {capa.sym} 200 340 0 0 {name=Cw4 m=1 value=7.5f}
C {lab_pin.sym} 200 310 0 0 {name=l74 lab=yn}
C {lab_pin.sym} 200 370 0 0 {name=l75 lab=VSS}
T {wire load of the drawn latch} 260 380 0 0 0.2 0.2 {}
C {capa.sym} 560 340 0 0 {name=Cw5 m=1 value=6.5f}
C {lab_pin.sym} 560 310 0 0 {name=l76 lab=clkb}
C {lab_pin.sym} 560 370 0 0 {name=l77 lab=VSS}
T {wire load of the drawn latch} 620 380 0 0 0.2 0.2 {}
C {capa.sym} 920 340 0 0 {name=Cw6 m=1 value=6.5f}
C {lab_pin.sym} 920 310 0 0 {name=l78 lab=x}
C {lab_pin.sym} 920 370 0 0 {name=l79 lab=VSS}
T {wire load of the drawn latch} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 340 0 0 {name=MCN l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 310 0 1 {name=l80 lab=yn}
C {lab_pin.sym} 1260 340 0 0 {name=l81 lab=ON}
C {lab_pin.sym} 1300 370 0 1 {name=l84 lab=yn}
C {lab_pin.sym} 1300 340 0 1 {name=l85 lab=VDDL}
T {kick cancellation: a PMOS gate from yn to the other input, whose channel forms when yn rises past ON by a threshold, as M1 enters triode when yn rises past OP by one, so its kick on ON tracks M1's on OP over process and temperature and a reset leaves no differential memory on the preamp; 5 um at 0.3 um, found on a ramp up and down at the four corners (a fixed MIM needs about 6 fF at slow and more than 8 fF at fast)} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 340 0 0 {name=MCP l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 310 0 1 {name=l82 lab=yp}
C {lab_pin.sym} 1620 340 0 0 {name=l83 lab=OP}
C {lab_pin.sym} 1660 370 0 1 {name=l86 lab=yp}
C {lab_pin.sym} 1660 340 0 1 {name=l87 lab=VDDL}
T {kick cancellation, matched to MCN} 1700 380 0 0 0.2 0.2 {}
