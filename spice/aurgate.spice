* Aurgate macro

* The analog core and the logic as its synthesised kit cells, on the macro pins.
* B8, B16 and B24 carry the captured boundary decisions for production trim.
.subckt aurgate INP INN REFP REFN CLK T8_2 T8_1 T8_0 T16_2 T16_1 T16_0 T24_2 T24_1 T24_0
+ GATE_EN RST_N D0 D1 D2 D3 D4 OVR B8 B16 B24 VDDA VDDC VDDL VDDD VSS
xcore INP INN REFP REFN CLK T8_2 T8_1 T8_0 T16_2 T16_1 T16_0 T24_2 T24_1 T24_0 GATE_EN
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24
+ g25 g26 g27 g28 g29 g30 g31 g32 bp8 bp16 bp24 bn8 bn16 bn24 capture strobe VDDA VDDC VDDL VSS
+ aurgate_core
xlogic g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24
+ g25 g26 g27 g28 g29 g30 g31 g32 bp8 bp16 bp24 bn8 bn16 bn24 capture strobe RST_N
+ D0 D1 D2 D3 D4 OVR B8 B16 B24 VDDD VSS aurgate_logic_cells
.ends aurgate
