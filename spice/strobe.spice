* Strobe path

* The latch compares REFP with tap 26, 56 mV apart and ten times its own offset sigma or more,
* so it decides the same way on every die. Three range gates after it place the strobe a quarter
* later than a boundary decision at 1 LSB. Latch and gates are the boundary path's own cells, so
* the strobe slows down with the boundary latches over corners. GATE_EN of every gate is tied
* high, so the defeated mode never touches the strobe. The latch takes its inputs through equal
* RC filters, which keep its kick off the ladder taps that the boundary comparators compare with.
.subckt strobe hold tapp tapn strobe VDDC VSS
xfilter tapp tapn tappf tapnf VSS strobe_filter
xlatch tappf tapnf hold sp sn VDDC VSS latch
xdelay1 hold sp VDDC VDDC d1 VDDC VSS range_gate
xdelay2 hold d1 VDDC VDDC d2 VDDC VSS range_gate
xgate hold d2 VDDC VDDC strobe VDDC VSS range_gate
.ends strobe
