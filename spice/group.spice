* Comparator group

* Each comparator has its own input pins, so the transition bench can ramp them apart.
* In the core they all join the held input.
.subckt group hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 tp1 tp2 tp3 tp4 tp5
+ tp6 tp7 tp8 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 PBIAS gclk g1 g2 g3 g4 g5 g6 g7 g8 VDDA VDDL VSS
xpre1 hp1 hn1 tp1 tn1 PBIAS op1 on1 VDDA VSS preamp
xlat1 op1 on1 gclk g1 gn1 VDDL VSS latch_group
xpre2 hp2 hn2 tp2 tn2 PBIAS op2 on2 VDDA VSS preamp
xlat2 op2 on2 gclk g2 gn2 VDDL VSS latch_group
xpre3 hp3 hn3 tp3 tn3 PBIAS op3 on3 VDDA VSS preamp
xlat3 op3 on3 gclk g3 gn3 VDDL VSS latch_group
xpre4 hp4 hn4 tp4 tn4 PBIAS op4 on4 VDDA VSS preamp
xlat4 op4 on4 gclk g4 gn4 VDDL VSS latch_group
xpre5 hp5 hn5 tp5 tn5 PBIAS op5 on5 VDDA VSS preamp
xlat5 op5 on5 gclk g5 gn5 VDDL VSS latch_group
xpre6 hp6 hn6 tp6 tn6 PBIAS op6 on6 VDDA VSS preamp
xlat6 op6 on6 gclk g6 gn6 VDDL VSS latch_group
xpre7 hp7 hn7 tp7 tn7 PBIAS op7 on7 VDDA VSS preamp
xlat7 op7 on7 gclk g7 gn7 VDDL VSS latch_group
xpre8 hp8 hn8 tp8 tn8 PBIAS op8 on8 VDDA VSS preamp
xlat8 op8 on8 gclk g8 gn8 VDDL VSS latch_group
.ends group
