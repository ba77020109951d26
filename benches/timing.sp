* Hold-phase timing on the whole analog core

.include ../spice/group.spice
.include ../spice/detector_slice.spice
.include ../spice/detector.spice
.include ../spice/strobe.spice
.include ../spice/aurgate_core.spice

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
.csparam vhalf={vdd/2}

* references through 2 ohm
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2

* clock, high 1 ns for track, 50 ps edges through 50 ohm
vclk clk_s 0 pulse({vdd} 0 1n 50p 50p 2.95n 4n)
rclk clk_s clk 50

* static input through 50 ohm each side
.param input=0
vinp inp_s 0 {0.2+input/2}
vinn inn_s 0 {0.2-input/2}
rinp inp_s inp 50
rinn inn_s inn 50

* trim words at code 4, only the selected group clocked
vhi hi 0 {vdd}
vgate gate_en 0 {vdd}

xcore inp inn refp refn clk hi 0 0 hi 0 0 hi 0 0 gate_en
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25
+ g26 g27 g28 g29 g30 g31 g32 bp8 bp16 bp24 bn8 bn16 bn24 capture strobe vdda vddc vddl 0 aurgate_core

* group comparator 18 of its own at 0.1 LSB, clocked through a range gate at the strobe, as a
* group is when its boundary decides just before the strobe
xladder2 refp refn u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22
+ u23 u24 u25 u26 u27 u28 u29 u30 u31 ua ub us 0 ref_ladder
xbias2 vdda 0 refp pbias2 brep2 brep2 bias
vlatep late_p 0 {0.2 + 39.375m/2}
rlatep late_p hlp 100
clatep hlp 0 8f
vlaten late_n 0 {0.2 - 39.375m/2}
rlaten late_n hln 100
claten hln 0 8f
xlate_gate xcore.hold strobe vddl vddl gs vddl 0 range_gate
cgs gs 0 70f
xlate_pre hlp hln u18 u14 pbias2 olp oln vdda 0 preamp
xlate_latch olp oln gs late late_n_rail vddl 0 latch_group

* logic inputs, about three kit flip-flops on each rail
cstrobe strobe 0 10f
ccapture capture 0 40f
cb16 bp16 0 3f
cg18 g18 0 3f

.control
set num_threads=1
option klu
save v(xcore.track) v(xcore.hold) v(bp16) v(strobe) v(xcore.gclk2) v(g18) v(capture) v(late) v(gs)

* boundary 16 at 1 LSB overdrive
alterparam input=18.75m
reset
tran 20p 9.6n
meas tran t_open when v(xcore.track)=$&vhalf fall=2
meas tran t_hold when v(xcore.hold)=$&vhalf rise=1 td=4.5n
meas tran t_boundary when v(bp16)=$&vhalf rise=1 td=4.5n
meas tran t_strobe when v(strobe)=$&vhalf rise=1 td=4.5n
meas tran t_gclk when v(xcore.gclk2)=$&vhalf rise=1 td=4.5n
meas tran t_capture when v(capture)=$&vhalf rise=1 td=6n
meas tran t_reset when v(xcore.hold)=$&vhalf fall=1 td=6n
meas tran t_late when v(late)=$&vhalf rise=1 td=4.5n
let hold_ns = (t_hold - t_open) * 1e9
let boundary_1lsb_ns = (t_boundary - t_open) * 1e9
let strobe_ns = (t_strobe - t_open) * 1e9
let group_clock_ns = (t_gclk - t_open) * 1e9
let capture_ns = (t_capture - t_open) * 1e9
let reset_ns = (t_reset - t_open) * 1e9
let strobe_spare_pct = 100 * (t_strobe - t_boundary) / (t_strobe - t_hold)
let reset_after_capture_ns = (t_reset - t_capture) * 1e9
let late_group_ns = (t_late - t_open) * 1e9
let late_spare_ns = (t_capture - t_late) * 1e9
print hold_ns boundary_1lsb_ns strobe_ns group_clock_ns capture_ns reset_ns strobe_spare_pct reset_after_capture_ns
print late_group_ns late_spare_ns
set capture_time = "$&t_capture"

* comparator 18 at 0.1 LSB overdrive
alterparam input=39.375m
reset
tran 20p 9.6n
meas tran t_open when v(xcore.track)=$&vhalf fall=2
meas tran t_group when v(g18)=$&vhalf rise=1 td=4.5n
let group_decision_ns = (t_group - t_open) * 1e9
let setup_spare_ns = ($capture_time - t_group) * 1e9
print group_decision_ns setup_spare_ns
.endc
.end
