* Aurgate analog core

.subckt aurgate_core INP INN REFP REFN CLK T8_2 T8_1 T8_0 T16_2 T16_1 T16_0 T24_2 T24_1 T24_0
+ GATE_EN g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25
+ g26 g27 g28 g29 g30 g31 g32 bp8 bp16 bp24 bn8 bn16 bn24 capture strobe VDDA VDDC VDDL VSS

* clocks and sampling
xclock CLK track trackb hold capture VDDC VSS clock_buffer
xth INP INN track trackb HP HN VDDA VSS track_hold

* references
xladder REFP REFN t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 TRA TRB TS VSS ref_ladder
xbias VDDA VSS REFP PBIAS brep brep bias

* strobe for the logic, on the clock supply
xstrobe hold REFP t26 strobe VDDC VSS strobe

* range detector, its trim pairs steered between REFP and REFN
xdetector HP HN HP HN HP HN t8 t16 t24 PBIAS T8_2 T8_1 T8_0 T16_2 T16_1 T16_0 T24_2 T24_1 T24_0 REFP
+ REFN hold GATE_EN bp8 bn8 bp16 bn16 bp24 bn24 gclk0 gclk1 gclk2 gclk3 VDDA VDDL VSS detector

* comparator groups, threshold k compares tap k with tap 32-k
xgroup0 HP HP HP HP HP HP HP HP HN HN HN HN HN HN HN HN t1 t2 t3 t4 t5 t6 t7 t8 t31 t30 t29 t28 t27
+ t26 t25 t24 PBIAS gclk0 g1 g2 g3 g4 g5 g6 g7 g8 VDDA VDDL VSS group
xgroup1 HP HP HP HP HP HP HP HP HN HN HN HN HN HN HN HN t9 t10 t11 t12 t13 t14 t15 t16 t23 t22 t21
+ t20 t19 t18 t17 t16 PBIAS gclk1 g9 g10 g11 g12 g13 g14 g15 g16 VDDA VDDL VSS group
xgroup2 HP HP HP HP HP HP HP HP HN HN HN HN HN HN HN HN t17 t18 t19 t20 t21 t22 t23 t24 t15 t14 t13
+ t12 t11 t10 t9 t8 PBIAS gclk2 g17 g18 g19 g20 g21 g22 g23 g24 VDDA VDDL VSS group
xgroup3 HP HP HP HP HP HP HP HP HN HN HN HN HN HN HN HN t25 t26 t27 t28 t29 t30 t31 REFP t7 t6 t5 t4
+ t3 t2 t1 REFN PBIAS gclk3 g25 g26 g27 g28 g29 g30 g31 g32 VDDA VDDL VSS group
.ends aurgate_core
