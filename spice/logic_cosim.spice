* Aurgate logic in d_cosim

.subckt logic_cosim
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ g24 g25 g26 g27 g28 g29 g30 g31 g32
+ bp8 bp16 bp24 bn8 bn16 bn24 capture strobe rst_n
+ d0 d1 d2 d3 d4 ovr b8 b16 b24 vddd vss

* Bridge the inputs
* One threshold at mid-supply, so that no input passes through the unknown
* state. A clock that did would give Icarus two rising edges (0 to x, x to 1).
ain [rst_n strobe capture bn24 bn16 bn8 bp24 bp16 bp8 g32 g31 g30 g29 g28 g27 g26 g25 g24
+ g23 g22 g21 g20 g19 g18 g17 g16 g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1]
+ [din40 din39 din38 din37 din36 din35 din34 din33 din32 din31 din30 din29 din28 din27
+ din26 din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13
+ din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] logic_cosim_in
.model logic_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Run the logic
* The list runs from din40 (rst_n) down to din0 (g1), and from dout8 (b24)
* down to dout0 (d0), most significant bit first as the Icarus shim maps it.
alogic [din40 din39 din38 din37 din36 din35 din34 din33 din32 din31 din30 din29 din28 din27
+ din26 din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13
+ din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic_cosim_core
* The path is relative to the project root, where the benches run ngspice. ngspice turns
* the string to lower case, and an absolute path with capitals then names no file.
.model logic_cosim_core d_cosim simulation="ivlng"
+ sim_args=["build/logic/aurgate_logic_cosim.vvp"] delay=1p

* Bridge the outputs
aout [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [b24 b16 b8 ovr d4 d3 d2 d1 d0] logic_cosim_out
.model logic_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p

.ends logic_cosim
