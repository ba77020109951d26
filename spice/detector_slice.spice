* Range detector slice

* Two boundary comparators and the range gate of the quarter between them.
* The lower comparator's above rail and the upper one's below rail gate the clock.
.subckt detector_slice hpl hnl hph hnh tpl tnl tph tnh PBIAS tl2 tl1 tl0 th2 th1 th0 TRA TRB
+ hold GATE_EN bpl bnl bph bnh gclk VDDA VDDL VSS
xprel hpl hnl tpl tnl PBIAS tl2 tl1 tl0 TRA TRB opl onl VDDA VSS preamp_boundary
xlatl opl onl hold bpl bnl VDDL VSS latch
xpreh hph hnh tph tnh PBIAS th2 th1 th0 TRA TRB oph onh VDDA VSS preamp_boundary
xlath oph onh hold bph bnh VDDL VSS latch
xgate hold bpl bnh GATE_EN gclk VDDL VSS range_gate
.ends detector_slice
