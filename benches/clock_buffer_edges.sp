* Clock buffer edges with the track-and-hold as load
xdut clk track trackb hold capture vddc 0 clock_buffer
vddc vddc 0 {vdd}
.csparam vhalf={vdd/2}
vclk clk0 0 pulse(0 {vdd} 0 50p 50p 0.95n 4n)
rclk clk0 clk 50
* track-and-hold gate load
xth inp inn track trackb hp hn vddc 0 track_hold
vinp inp 0 0.2
vinn inn 0 0.2
.control
tran 2p 9n
meas tran t_open when v(track)=$&vhalf fall=2
meas tran t_openb when v(trackb)=$&vhalf rise=2
meas tran t_hold_rise when v(hold)=$&vhalf rise=2
meas tran t_capture when v(capture)=$&vhalf rise=2
meas tran t_hold_fall when v(hold)=$&vhalf fall=2
let hold_after_open = t_hold_rise - t_open
let hold_after_capture = t_hold_fall - t_capture
let cross_skew = t_openb - t_open
print hold_after_open hold_after_capture cross_skew t_open
.endc
.end
