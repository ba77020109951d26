preamp gain and output time constant

* references through 2 ohm
vrefp refp0 0 0.35
vrefn refn0 0 0.05
rrefp refp0 refp 2
rrefn refn0 refn 2
vbias vddb 0 {vdd}

* each preamp drives a latch held in reset

xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tra trb ts 0 ref_ladder
xbias vddb 0 refp pbias brep brep bias

* trim code 4 on the boundary preamp
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 0

* small-signal input and a 4 mV step at 0.5 ns, shared by every preamp
vac ac 0 dc 0 ac 1 pwl(0 -2m 0.5n -2m 0.52n 2m)
vcm cm 0 0.2

* preamp at threshold 1
vdd_g1 vdd_g1 0 {vdd}
ehp_g1 hp_g1 cm ac 0 0.5
vhp_g1 hp0_g1 hp_g1 -0.140625
ehn_g1 hn_g1 cm ac 0 -0.5
vhn_g1 hn_g1 hn0_g1 -0.140625
xg1 hp0_g1 hn0_g1 t1 t31 pbias op_g1 on_g1 vdd_g1 0 preamp
xlat_g1 op_g1 on_g1 0 q_g1 r_g1 vddb 0 latch_group

* preamp at threshold 16
vdd_g16 vdd_g16 0 {vdd}
ehp_g16 hp_g16 cm ac 0 0.5
vhp_g16 hp0_g16 hp_g16 0
ehn_g16 hn_g16 cm ac 0 -0.5
vhn_g16 hn_g16 hn0_g16 0
xg16 hp0_g16 hn0_g16 t16 t16 pbias op_g16 on_g16 vdd_g16 0 preamp
xlat_g16 op_g16 on_g16 0 q_g16 r_g16 vddb 0 latch_group

* preamp at threshold 31
vdd_g31 vdd_g31 0 {vdd}
ehp_g31 hp_g31 cm ac 0 0.5
vhp_g31 hp0_g31 hp_g31 0.140625
ehn_g31 hn_g31 cm ac 0 -0.5
vhn_g31 hn_g31 hn0_g31 0.140625
xg31 hp0_g31 hn0_g31 t31 t1 pbias op_g31 on_g31 vdd_g31 0 preamp
xlat_g31 op_g31 on_g31 0 q_g31 r_g31 vddb 0 latch_group

* preamp_boundary at threshold 24
vdd_b24 vdd_b24 0 {vdd}
ehp_b24 hp_b24 cm ac 0 0.5
vhp_b24 hp0_b24 hp_b24 0.075
ehn_b24 hn_b24 cm ac 0 -0.5
vhn_b24 hn_b24 hn0_b24 0.075
xb24 hp0_b24 hn0_b24 t24 t8 pbias code2 code1 code0 refp refn op_b24 on_b24 vdd_b24 0 preamp_boundary
xlat_b24 op_b24 on_b24 0 q_b24 r_b24 vddb 0 latch

.control
echo operating point
op
let group_current_ua = -1e6 * i(vdd_g16)
let boundary_current_ua = -1e6 * i(vdd_b24)
let bias_current_ua = -1e6 * i(vbias)
let ladder_current_ua = -1e6 * i(vrefp)
let group_cm_mv = 500 * (v(op_g16) + v(on_g16))
let group_cm_end_mv = 500 * (v(op_g1) + v(on_g1))
let boundary_cm_mv = 500 * (v(op_b24) + v(on_b24))
print group_current_ua boundary_current_ua bias_current_ua ladder_current_ua
print group_cm_mv group_cm_end_mv boundary_cm_mv
echo small-signal sweep
ac dec 40 1meg 100g
let mag_g1 = mag(v(op_g1) - v(on_g1))
let gain_g1 = mag_g1[0]
let corner_g1 = gain_g1 / sqrt(2)
let f3db_g1 = 0
meas ac f3db_g1 when mag_g1=corner_g1 fall=1
let mag_g16 = mag(v(op_g16) - v(on_g16))
let gain_g16 = mag_g16[0]
let corner_g16 = gain_g16 / sqrt(2)
let f3db_g16 = 0
meas ac f3db_g16 when mag_g16=corner_g16 fall=1
let mag_g31 = mag(v(op_g31) - v(on_g31))
let gain_g31 = mag_g31[0]
let corner_g31 = gain_g31 / sqrt(2)
let f3db_g31 = 0
meas ac f3db_g31 when mag_g31=corner_g31 fall=1
let mag_b24 = mag(v(op_b24) - v(on_b24))
let gain_b24 = mag_b24[0]
let corner_b24 = gain_b24 / sqrt(2)
let f3db_b24 = 0
meas ac f3db_b24 when mag_b24=corner_b24 fall=1
print gain_g1 gain_g16 gain_g31
if min(f3db_g1, min(f3db_g16, min(f3db_g31, f3db_b24))) gt 0
  let gain_group = min(gain_g1, min(gain_g16, gain_g31))
  let tau_group_ac_ps = 1e12 / (2 * pi * min(f3db_g1, min(f3db_g16, f3db_g31)))
  let gain_boundary = gain_b24
  let tau_boundary_ac_ps = 1e12 / (2 * pi * f3db_b24)
  print gain_group gain_boundary tau_group_ac_ps tau_boundary_ac_ps
else
  echo bandwidth measurement failed
end
echo step response
tran 2p 4n
let out_g1 = v(op_g1) - v(on_g1)
meas tran start_g1 find out_g1 at=0.5n
meas tran end_g1 find out_g1 at=4n
let mark_g1 = start_g1 + 0.632 * (end_g1 - start_g1)
let t63_g1 = 0
meas tran t63_g1 when out_g1=mark_g1 cross=1
let out_g16 = v(op_g16) - v(on_g16)
meas tran start_g16 find out_g16 at=0.5n
meas tran end_g16 find out_g16 at=4n
let mark_g16 = start_g16 + 0.632 * (end_g16 - start_g16)
let t63_g16 = 0
meas tran t63_g16 when out_g16=mark_g16 cross=1
let out_g31 = v(op_g31) - v(on_g31)
meas tran start_g31 find out_g31 at=0.5n
meas tran end_g31 find out_g31 at=4n
let mark_g31 = start_g31 + 0.632 * (end_g31 - start_g31)
let t63_g31 = 0
meas tran t63_g31 when out_g31=mark_g31 cross=1
let out_b24 = v(op_b24) - v(on_b24)
meas tran start_b24 find out_b24 at=0.5n
meas tran end_b24 find out_b24 at=4n
let mark_b24 = start_b24 + 0.632 * (end_b24 - start_b24)
let t63_b24 = 0
meas tran t63_b24 when out_b24=mark_b24 cross=1
if min(t63_g1, min(t63_g16, min(t63_g31, t63_b24))) gt 0.51e-9
  let tau_group_ps = 1e12 * (max(t63_g1, max(t63_g16, t63_g31)) - 0.51e-9)
  let tau_boundary_ps = 1e12 * (t63_b24 - 0.51e-9)
  print tau_group_ps tau_boundary_ps
else
  echo step measurement failed
end
.endc
.end
