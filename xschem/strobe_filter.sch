v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_filter} 0 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=INA}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=INB}
C {opin.sym} -400 -340 0 0 {name=p2 lab=OUTA}
C {opin.sym} -400 -310 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
T {Equal RC filters between the reference ladder and the two inputs of the strobe replica's latch. The latch sits on the ladder without a preamp, and its clock and decision kick its inputs; the 1 pF takes that charge, and the 5 kohm lets it back to the ladder over about 5 ns, so the ladder taps of the boundary comparators stay still while they decide. The replica's inputs draw no DC current, so the filters leave their levels as the ladder sets them} -400 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RA w=0.5u l=9.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l0 lab=INA}
C {lab_pin.sym} 200 -70 0 0 {name=l1 lab=OUTA}
T {5 kohm, with CA a 5 ns time constant, longer than the latch's kick and shorter than the 1 us start-up} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=RB w=0.5u l=9.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -130 0 0 {name=l2 lab=INB}
C {lab_pin.sym} 560 -70 0 0 {name=l3 lab=OUTB}
T {matched to RA, so a kick common to both latch inputs stays common} 620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=CA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l4 lab=OUTA}
C {lab_pin.sym} 920 -70 0 0 {name=l5 lab=VSS}
T {1 pF, takes the kick at a few mV} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -100 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -130 0 0 {name=l6 lab=OUTB}
C {lab_pin.sym} 1280 -70 0 0 {name=l7 lab=VSS}
T {matched to CA} 1340 -60 0 0 0.2 0.2 {}
