v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {opin.sym} -400 -340 0 0 {name=p2 lab=PBIAS}
T {PBIAS sits one RP drop above the gate of M0, which sets the tails just past the peak of their current against the RB current. The preamp common mode then moves far less with VDDA and corner than with a plain diode master. Nothing is self-biased, so no start-up circuit is needed} -400 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l0 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=PBIAS}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=VDDA}
T {master, 4u at 40 uA against 16u at 50 uA in a group tail} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=RP w=1u l=15.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -330 0 0 {name=l4 lab=PBIAS}
C {lab_pin.sym} 560 -270 0 0 {name=l5 lab=pgate}
T {4.1 kohm, just past the current peak, so the tails hold over supply and corner} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=RB w=1u l=45.88u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 920 -270 0 0 {name=l7 lab=VSS}
T {12 kohm, about 40 uA from VDDA - Vsg} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -300 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 1280 -270 0 0 {name=l9 lab=PBIAS}
T {1 pF holds PBIAS to VDDA against kicks from 70 tails} 1340 -260 0 0 0.2 0.2 {}
