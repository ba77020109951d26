v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_buffer} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=CLK}
C {opin.sym} -400 -370 0 0 {name=p1 lab=track}
C {opin.sym} -400 -340 0 0 {name=p2 lab=trackb}
C {opin.sym} -400 -310 0 0 {name=p3 lab=hold}
C {opin.sym} -400 -280 0 0 {name=p4 lab=capture}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VDDC}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
T {Delays are long-channel inverters, so hold scales with the latches over corners. The strobe for the logic comes from a latch and gate replica at the level above} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=VDDC}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=a1}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDC}
T {input stage, one gate on the CLK pin} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l4 lab=a1}
C {lab_pin.sym} 540 -300 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 580 -270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MA2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l8 lab=VDDC}
C {lab_pin.sym} 900 -300 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 940 -270 0 1 {name=l10 lab=a2}
C {lab_pin.sym} 940 -300 0 1 {name=l11 lab=VDDC}
T {taper of about 3} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -300 0 0 {name=MA2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l12 lab=a2}
C {lab_pin.sym} 1260 -300 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 1300 -270 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1300 -300 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=MA3P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l16 lab=VDDC}
C {lab_pin.sym} 1620 -300 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 1660 -270 0 1 {name=l18 lab=a3}
C {lab_pin.sym} 1660 -300 0 1 {name=l19 lab=VDDC}
T {taper} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MA3N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=a3}
C {lab_pin.sym} 180 -140 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 -140 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=MA4P l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l24 lab=VDDC}
C {lab_pin.sym} 540 -140 0 0 {name=l25 lab=a3}
C {lab_pin.sym} 580 -110 0 1 {name=l26 lab=track}
C {lab_pin.sym} 580 -140 0 1 {name=l27 lab=VDDC}
T {drives 80u of NMOS switch gates} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -140 0 0 {name=MA4N l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l28 lab=track}
C {lab_pin.sym} 900 -140 0 0 {name=l29 lab=a3}
C {lab_pin.sym} 940 -110 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 940 -140 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -140 0 0 {name=MB1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l32 lab=VDDC}
C {lab_pin.sym} 1260 -140 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 1300 -110 0 1 {name=l34 lab=b1}
C {lab_pin.sym} 1300 -140 0 1 {name=l35 lab=VDDC}
T {one stage fewer than track, so small to wait for it} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -140 0 0 {name=MB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 1 {name=l36 lab=b1}
C {lab_pin.sym} 1620 -140 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 1660 -110 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1660 -140 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=MB2P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l40 lab=VDDC}
C {lab_pin.sym} 180 20 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 220 50 0 1 {name=l42 lab=b2}
C {lab_pin.sym} 220 20 0 1 {name=l43 lab=VDDC}
T {taper} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MB2N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l44 lab=b2}
C {lab_pin.sym} 540 20 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 580 50 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 580 20 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=MB3P l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -10 0 1 {name=l48 lab=VDDC}
C {lab_pin.sym} 900 20 0 0 {name=l49 lab=b2}
C {lab_pin.sym} 940 50 0 1 {name=l50 lab=trackb}
C {lab_pin.sym} 940 20 0 1 {name=l51 lab=VDDC}
T {drives the dummies and the PMOS halves} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 20 0 0 {name=MB3N l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 1 {name=l52 lab=trackb}
C {lab_pin.sym} 1260 20 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 1300 50 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1300 20 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 20 0 0 {name=MX1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -10 0 1 {name=l56 lab=VDDC}
C {lab_pin.sym} 1620 20 0 0 {name=l57 lab=track}
C {lab_pin.sym} 1660 50 0 1 {name=l58 lab=trackb}
C {lab_pin.sym} 1660 20 0 1 {name=l59 lab=VDDC}
T {weak cross-coupled pair pulls the crossing together} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MX1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l60 lab=trackb}
C {lab_pin.sym} 180 180 0 0 {name=l61 lab=track}
C {lab_pin.sym} 220 210 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 180 0 0 {name=MX2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l64 lab=VDDC}
C {lab_pin.sym} 540 180 0 0 {name=l65 lab=trackb}
C {lab_pin.sym} 580 210 0 1 {name=l66 lab=track}
C {lab_pin.sym} 580 180 0 1 {name=l67 lab=VDDC}
T {weak cross-coupled pair} 620 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 180 0 0 {name=MX2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 150 0 1 {name=l68 lab=track}
C {lab_pin.sym} 900 180 0 0 {name=l69 lab=trackb}
C {lab_pin.sym} 940 210 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 940 180 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 180 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l72 lab=VDDC}
C {lab_pin.sym} 1260 180 0 0 {name=l73 lab=cb}
C {lab_pin.sym} 1300 210 0 1 {name=l74 lab=c1}
C {lab_pin.sym} 1300 180 0 1 {name=l75 lab=VDDC}
T {capture edge for the logic, after the delay pair cb} 1340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 180 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 150 0 1 {name=l76 lab=c1}
C {lab_pin.sym} 1620 180 0 0 {name=l77 lab=cb}
C {lab_pin.sym} 1660 210 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1660 180 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MC2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l80 lab=VDDC}
C {lab_pin.sym} 180 340 0 0 {name=l81 lab=c1}
C {lab_pin.sym} 220 370 0 1 {name=l82 lab=capture}
C {lab_pin.sym} 220 340 0 1 {name=l83 lab=VDDC}
T {drives the logic clock tree input} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=MC2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 310 0 1 {name=l84 lab=capture}
C {lab_pin.sym} 540 340 0 0 {name=l85 lab=c1}
C {lab_pin.sym} 580 370 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 580 340 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 340 0 0 {name=MS1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 310 0 1 {name=l88 lab=VDDC}
C {lab_pin.sym} 900 340 0 0 {name=l89 lab=CLK}
C {lab_pin.sym} 940 370 0 1 {name=l90 lab=s1}
C {lab_pin.sym} 940 340 0 1 {name=l91 lab=VDDC}
T {long channel, about 120 ps a stage} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=MS1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 310 0 1 {name=l92 lab=s1}
C {lab_pin.sym} 1260 340 0 0 {name=l93 lab=CLK}
C {lab_pin.sym} 1300 370 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1300 340 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 340 0 0 {name=MS2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 310 0 1 {name=l96 lab=VDDC}
C {lab_pin.sym} 1620 340 0 0 {name=l97 lab=s1}
C {lab_pin.sym} 1660 370 0 1 {name=l98 lab=sd}
C {lab_pin.sym} 1660 340 0 1 {name=l99 lab=VDDC}
T {delay stage} 1700 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MS2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l100 lab=sd}
C {lab_pin.sym} 180 500 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 220 530 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 500 0 0 {name=ML1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l104 lab=VDDC}
C {lab_pin.sym} 540 500 0 0 {name=l105 lab=sd}
C {lab_pin.sym} 580 530 0 1 {name=l106 lab=l1}
C {lab_pin.sym} 580 500 0 1 {name=l107 lab=VDDC}
T {delay stage} 620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 0 0 {name=ML1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l108 lab=l1}
C {lab_pin.sym} 900 500 0 0 {name=l109 lab=sd}
C {lab_pin.sym} 940 530 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 940 500 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 500 0 0 {name=ML2P l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l112 lab=VDDC}
C {lab_pin.sym} 1260 500 0 0 {name=l113 lab=le3}
C {lab_pin.sym} 1300 530 0 1 {name=l114 lab=ld}
C {lab_pin.sym} 1300 500 0 1 {name=l115 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 0 0 {name=ML2N l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 470 0 1 {name=l116 lab=ld}
C {lab_pin.sym} 1620 500 0 0 {name=l117 lab=le3}
C {lab_pin.sym} 1660 530 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1660 500 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l120 lab=VDDC}
C {lab_pin.sym} 180 660 0 0 {name=l121 lab=sd}
C {lab_pin.sym} 220 690 0 1 {name=l122 lab=h0}
C {lab_pin.sym} 220 660 0 1 {name=l123 lab=VDDC}
T {NAND, rises on the short delay and falls on the long one} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 660 0 0 {name=MH2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l124 lab=VDDC}
C {lab_pin.sym} 540 660 0 0 {name=l125 lab=ld}
C {lab_pin.sym} 580 690 0 1 {name=l126 lab=h0}
C {lab_pin.sym} 580 660 0 1 {name=l127 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 660 0 0 {name=MH1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 630 0 1 {name=l128 lab=h0}
C {lab_pin.sym} 900 660 0 0 {name=l129 lab=sd}
C {lab_pin.sym} 940 690 0 1 {name=l130 lab=hx}
C {lab_pin.sym} 940 660 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=MH2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l132 lab=hx}
C {lab_pin.sym} 1260 660 0 0 {name=l133 lab=ld}
C {lab_pin.sym} 1300 690 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 660 0 0 {name=MH3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 630 0 1 {name=l136 lab=VDDC}
C {lab_pin.sym} 1620 660 0 0 {name=l137 lab=h0}
C {lab_pin.sym} 1660 690 0 1 {name=l138 lab=h1}
C {lab_pin.sym} 1660 660 0 1 {name=l139 lab=VDDC}
T {buffer} 1700 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MH3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l140 lab=h1}
C {lab_pin.sym} 180 820 0 0 {name=l141 lab=h0}
C {lab_pin.sym} 220 850 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 220 820 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 820 0 0 {name=MH4P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 790 0 1 {name=l144 lab=VDDC}
C {lab_pin.sym} 540 820 0 0 {name=l145 lab=h1}
C {lab_pin.sym} 580 850 0 1 {name=l146 lab=hold}
C {lab_pin.sym} 580 820 0 1 {name=l147 lab=VDDC}
T {three boundary latches and four range gates} 620 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 820 0 0 {name=MH4N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 790 0 1 {name=l148 lab=hold}
C {lab_pin.sym} 900 820 0 0 {name=l149 lab=h1}
C {lab_pin.sym} 940 850 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 940 820 0 1 {name=l151 lab=VSS}
C {capa.sym} 1280 1140 0 0 {name=Cw1 m=1 value=40f}
C {lab_pin.sym} 1280 1110 0 0 {name=l192 lab=track}
C {lab_pin.sym} 1280 1170 0 0 {name=l193 lab=VSS}
T {estimated wire load, to the track-and-hold} 1340 1180 0 0 0.2 0.2 {}
C {capa.sym} 1640 1140 0 0 {name=Cw2 m=1 value=40f}
C {lab_pin.sym} 1640 1110 0 0 {name=l194 lab=trackb}
C {lab_pin.sym} 1640 1170 0 0 {name=l195 lab=VSS}
T {estimated wire load} 1700 1180 0 0 0.2 0.2 {}
C {capa.sym} 200 1300 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 200 1270 0 0 {name=l196 lab=hold}
C {lab_pin.sym} 200 1330 0 0 {name=l197 lab=VSS}
T {estimated wire load, to the detector} 260 1340 0 0 0.2 0.2 {}
C {capa.sym} 560 1300 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 560 1270 0 0 {name=l198 lab=capture}
C {lab_pin.sym} 560 1330 0 0 {name=l199 lab=VSS}
T {estimated wire load, to the logic} 620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MCAP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l200 lab=VDDC}
C {lab_pin.sym} 180 1500 0 0 {name=l201 lab=CLK}
C {lab_pin.sym} 220 1530 0 1 {name=l202 lab=ca}
C {lab_pin.sym} 220 1500 0 1 {name=l203 lab=VDDC}
T {capture delay, 0.5 um long, moves capture about 0.15 ns later at fast and 0.4 ns at slow} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1500 0 0 {name=MCAN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1470 0 1 {name=l204 lab=ca}
C {lab_pin.sym} 540 1500 0 0 {name=l205 lab=CLK}
C {lab_pin.sym} 580 1530 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 580 1500 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1500 0 0 {name=MCBP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1470 0 1 {name=l208 lab=VDDC}
C {lab_pin.sym} 900 1500 0 0 {name=l209 lab=ca}
C {lab_pin.sym} 940 1530 0 1 {name=l210 lab=cb}
C {lab_pin.sym} 940 1500 0 1 {name=l211 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=MCBN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 1 {name=l212 lab=cb}
C {lab_pin.sym} 1260 1500 0 0 {name=l213 lab=ca}
C {lab_pin.sym} 1300 1530 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1300 1500 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=MLE0P l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l216 lab=VDDC}
C {lab_pin.sym} 180 1660 0 0 {name=l217 lab=l1}
C {lab_pin.sym} 220 1690 0 1 {name=l218 lab=le0}
C {lab_pin.sym} 220 1660 0 1 {name=l219 lab=VDDC}
T {delay on the reset side, so hold still falls 0.37 ns or more after capture at fast} 260 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1660 0 0 {name=MLE0N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1630 0 1 {name=l220 lab=le0}
C {lab_pin.sym} 540 1660 0 0 {name=l221 lab=l1}
C {lab_pin.sym} 580 1690 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 580 1660 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1660 0 0 {name=MLE1P l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1630 0 1 {name=l224 lab=VDDC}
C {lab_pin.sym} 900 1660 0 0 {name=l225 lab=le0}
C {lab_pin.sym} 940 1690 0 1 {name=l226 lab=le1}
C {lab_pin.sym} 940 1660 0 1 {name=l227 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1660 0 0 {name=MLE1N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 1 {name=l228 lab=le1}
C {lab_pin.sym} 1260 1660 0 0 {name=l229 lab=le0}
C {lab_pin.sym} 1300 1690 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1300 1660 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=MLE2P l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l232 lab=VDDC}
C {lab_pin.sym} 180 1820 0 0 {name=l233 lab=le1}
C {lab_pin.sym} 220 1850 0 1 {name=l234 lab=le2}
C {lab_pin.sym} 220 1820 0 1 {name=l235 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1820 0 0 {name=MLE2N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1790 0 1 {name=l236 lab=le2}
C {lab_pin.sym} 540 1820 0 0 {name=l237 lab=le1}
C {lab_pin.sym} 580 1850 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 580 1820 0 1 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1820 0 0 {name=MLE3P l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1790 0 1 {name=l240 lab=VDDC}
C {lab_pin.sym} 900 1820 0 0 {name=l241 lab=le2}
C {lab_pin.sym} 940 1850 0 1 {name=l242 lab=le3}
C {lab_pin.sym} 940 1820 0 1 {name=l243 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=MLE3N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 1 {name=l244 lab=le3}
C {lab_pin.sym} 1260 1820 0 0 {name=l245 lab=le2}
C {lab_pin.sym} 1300 1850 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 1300 1820 0 1 {name=l247 lab=VSS}
