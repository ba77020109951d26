* Held minus input on the whole analog core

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

* input through 50 ohm each side, stepping from before to after at the start of the measured track phase
.param before=0 after=0
vinp inp_s 0 pwl(0 {0.2+before/2} 4n {0.2+before/2} 4.05n {0.2+after/2})
vinn inn_s 0 pwl(0 {0.2-before/2} 4n {0.2-before/2} 4.05n {0.2-after/2})
rinp inp_s inp 50
rinn inn_s inn 50

* trim words at code 4, every group clocked
vhi hi 0 {vdd}
vgate gate_en 0 {vdd}

xcore inp inn refp refn clk hi 0 0 hi 0 0 hi 0 0 gate_en
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25
+ g26 g27 g28 g29 g30 g31 g32 bp8 bp16 bp24 bn8 bn16 bn24 capture strobe vdda vddc vddl 0 aurgate_core

.control
set num_threads=1
option klu
save v(xcore.hp) v(xcore.hn) v(xcore.track) v(xcore.hold)

* static input at -0.15 V
alterparam before=-0.15
alterparam after=-0.15
reset
tran 20p 8.6n
meas tran t_open when v(xcore.track)=$&vhalf fall=2
meas tran t_hold when v(xcore.hold)=$&vhalf rise=1 td=4.5n
let t_track = t_open - 30p
let t_boundary = t_hold - 20p
let t_group = t_open + 1.2n
let t_end = t_open + 2.7n
meas tran track_p find v(xcore.hp) at=$&t_track
meas tran track_n find v(xcore.hn) at=$&t_track
meas tran boundary_p find v(xcore.hp) at=$&t_boundary
meas tran boundary_n find v(xcore.hn) at=$&t_boundary
meas tran group_p find v(xcore.hp) at=$&t_group
meas tran group_n find v(xcore.hn) at=$&t_group
meas tran end_p find v(xcore.hp) at=$&t_end
meas tran end_n find v(xcore.hn) at=$&t_end
let error_low_boundary_mv = 1000 * (boundary_p - boundary_n - (-0.15))
let error_low_group_mv = 1000 * (group_p - group_n - (-0.15))
let drift_low_mv = 1000 * (end_p - end_n - track_p + track_n)
print error_low_boundary_mv error_low_group_mv drift_low_mv
set low_boundary = "$&error_low_boundary_mv"
set low_group = "$&error_low_group_mv"

* static input at 0 V
alterparam before=0
alterparam after=0
reset
tran 20p 8.6n
meas tran t_open when v(xcore.track)=$&vhalf fall=2
meas tran t_hold when v(xcore.hold)=$&vhalf rise=1 td=4.5n
let t_track = t_open - 30p
let t_boundary = t_hold - 20p
let t_group = t_open + 1.2n
let t_end = t_open + 2.7n
meas tran track_p find v(xcore.hp) at=$&t_track
meas tran track_n find v(xcore.hn) at=$&t_track
meas tran boundary_p find v(xcore.hp) at=$&t_boundary
meas tran boundary_n find v(xcore.hn) at=$&t_boundary
meas tran group_p find v(xcore.hp) at=$&t_group
meas tran group_n find v(xcore.hn) at=$&t_group
meas tran end_p find v(xcore.hp) at=$&t_end
meas tran end_n find v(xcore.hn) at=$&t_end
let error_mid_boundary_mv = 1000 * (boundary_p - boundary_n - (0))
let error_mid_group_mv = 1000 * (group_p - group_n - (0))
let drift_mid_mv = 1000 * (end_p - end_n - track_p + track_n)
print error_mid_boundary_mv error_mid_group_mv drift_mid_mv
set mid_boundary = "$&error_mid_boundary_mv"
set mid_group = "$&error_mid_group_mv"

* static input at +0.15 V
alterparam before=0.15
alterparam after=0.15
reset
tran 20p 8.6n
meas tran t_open when v(xcore.track)=$&vhalf fall=2
meas tran t_hold when v(xcore.hold)=$&vhalf rise=1 td=4.5n
let t_track = t_open - 30p
let t_boundary = t_hold - 20p
let t_group = t_open + 1.2n
let t_end = t_open + 2.7n
meas tran track_p find v(xcore.hp) at=$&t_track
meas tran track_n find v(xcore.hn) at=$&t_track
meas tran boundary_p find v(xcore.hp) at=$&t_boundary
meas tran boundary_n find v(xcore.hn) at=$&t_boundary
meas tran group_p find v(xcore.hp) at=$&t_group
meas tran group_n find v(xcore.hn) at=$&t_group
meas tran end_p find v(xcore.hp) at=$&t_end
meas tran end_n find v(xcore.hn) at=$&t_end
let error_high_boundary_mv = 1000 * (boundary_p - boundary_n - (0.15))
let error_high_group_mv = 1000 * (group_p - group_n - (0.15))
let drift_high_mv = 1000 * (end_p - end_n - track_p + track_n)
print error_high_boundary_mv error_high_group_mv drift_high_mv
set high_boundary = "$&error_high_boundary_mv"
set high_group = "$&error_high_group_mv"

* full-scale step into the measured track phase
alterparam before=-0.3
alterparam after=0.3
reset
tran 20p 8.6n
meas tran t_open when v(xcore.track)=$&vhalf fall=2
meas tran t_hold when v(xcore.hold)=$&vhalf rise=1 td=4.5n
let t_track = t_open - 30p
let t_boundary = t_hold - 20p
let t_group = t_open + 1.2n
let t_end = t_open + 2.7n
meas tran track_p find v(xcore.hp) at=$&t_track
meas tran track_n find v(xcore.hn) at=$&t_track
let settle_mv = 1000 * (track_p - track_n - (0.3))
let settle_lsb = settle_mv / 18.75
print settle_mv settle_lsb

* signal-dependent part, against the error at 0 V
let low_boundary = abs($low_boundary - $mid_boundary)
let high_boundary = abs($high_boundary - $mid_boundary)
let low_group = abs($low_group - $mid_group)
let high_group = abs($high_group - $mid_group)
let signal_boundary_mv = (low_boundary gt high_boundary) * low_boundary + (low_boundary le high_boundary) * high_boundary
let signal_group_mv = (low_group gt high_group) * low_group + (low_group le high_group) * high_group
print signal_boundary_mv signal_group_mv
.endc
.end
