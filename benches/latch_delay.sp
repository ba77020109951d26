* Latch delay against overdrive
xdut op on clk outp outn vddl 0 latch
vddl vddl 0 {vdd}
vop op 0 {0.3 + od/2}
von on 0 {0.3 - od/2}
.param od=2m
.csparam vhalf={vdd/2}
vclk clk0 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk0 clk 200
cload1 outp 0 5f
cload2 outn 0 5f
.control
tran 2p 8n
meas tran tdp trig v(clk) val=$&vhalf rise=1 targ v(outp) val=$&vhalf rise=1
meas tran vn_end find v(outn) at=2.3n
alterparam od=-2m
reset
tran 2p 8n
meas tran tdn trig v(clk) val=$&vhalf rise=1 targ v(outn) val=$&vhalf rise=1
meas tran vp_end find v(outp) at=2.3n
alterparam od=0.2m
reset
tran 2p 8n
meas tran tdsmall trig v(clk) val=$&vhalf rise=1 targ v(outp) val=$&vhalf rise=1
meas tran outp2 find v(outp) at=6.3n
meas tran outn0 find v(outn) at=0.4n
.endc
.end
