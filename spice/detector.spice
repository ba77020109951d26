* Range detector

* Boundaries 8 and 16 share the drawn slice with the gate of group 1.
* Boundary 24 and the gates of groups 0, 2 and 3 sit beside it, with the
* unused gate input of the end groups tied high.
.subckt detector hp8 hn8 hp16 hn16 hp24 hn24 t8 t16 t24 PBIAS
+ tr8_2 tr8_1 tr8_0 tr16_2 tr16_1 tr16_0 tr24_2 tr24_1 tr24_0 TRA TRB
+ hold GATE_EN bp8 bn8 bp16 bn16 bp24 bn24 gclk0 gclk1 gclk2 gclk3 VDDA VDDL VSS
xslice hp8 hn8 hp16 hn16 t8 t24 t16 t16 PBIAS tr8_2 tr8_1 tr8_0 tr16_2 tr16_1 tr16_0 TRA TRB
+ hold GATE_EN bp8 bn8 bp16 bn16 gclk1 VDDA VDDL VSS detector_slice
xpre24 hp24 hn24 t24 t8 PBIAS tr24_2 tr24_1 tr24_0 TRA TRB op24 on24 VDDA VSS preamp_boundary
xlat24 op24 on24 hold bp24 bn24 VDDL VSS latch
xgate0 hold bn8 VDDL GATE_EN gclk0 VDDL VSS range_gate
xgate2 hold bp16 bn24 GATE_EN gclk2 VDDL VSS range_gate
xgate3 hold bp24 VDDL GATE_EN gclk3 VDDL VSS range_gate
.ends detector
