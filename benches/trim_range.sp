boundary preamp trim range

* references through 2 ohm
vrefp refp0 0 0.35
vrefn refn0 0 0.05
rrefp refp0 refp 2
rrefn refn0 refn 2
vdda vdda 0 {vdd}
* latch input gates in reset, drains discharged and sources near threshold
vlat vlat 0 {vdd - 0.4}

* differential input around 0.2 V
vcm cm 0 0.2
vdiff dp 0 0
ehp hp cm dp 0 0.5
ehn hn cm dp 0 -0.5

* trim word, offset binary
.param bit2=0 bit1=0 bit0=0
vcode2 code2 0 {bit2 * vdd}
vcode1 code1 0 {bit1 * vdd}
vcode0 code0 0 {bit0 * vdd}

xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tra trb ts 0 ref_ladder
xbias vdda 0 refp pbias brep brep bias
xdut hp hn t16 t16 pbias code2 code1 code0 refp refn op on vdda 0 preamp_boundary
xlp 0 op vlat vlat sg13_lv_pmos w=2u l=0.4u
xln 0 on vlat vlat sg13_lv_pmos w=2u l=0.4u

.control
save op on
let zero = vector(8)
let found = 0
echo trim code 0
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[0] = crossing
  let found = found + 1
end
echo trim code 1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=1
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[1] = crossing
  let found = found + 1
end
echo trim code 2
alterparam bit2=0
alterparam bit1=1
alterparam bit0=0
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[2] = crossing
  let found = found + 1
end
echo trim code 3
alterparam bit2=0
alterparam bit1=1
alterparam bit0=1
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[3] = crossing
  let found = found + 1
end
echo trim code 4
alterparam bit2=1
alterparam bit1=0
alterparam bit0=0
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[4] = crossing
  let found = found + 1
end
echo trim code 5
alterparam bit2=1
alterparam bit1=0
alterparam bit0=1
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[5] = crossing
  let found = found + 1
end
echo trim code 6
alterparam bit2=1
alterparam bit1=1
alterparam bit0=0
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[6] = crossing
  let found = found + 1
end
echo trim code 7
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
dc vdiff -20m 20m 0.1m
let crossing = 99
meas dc crossing when v(op)=v(on)
if crossing lt 1
  let zero[7] = crossing
  let found = found + 1
end
if found eq 8
  let shift = 1e3 * (zero - (zero[3] + zero[4]) / 2)
  let trim_shift0_mv = shift[0]
  let trim_shift1_mv = shift[1]
  let trim_shift2_mv = shift[2]
  let trim_shift3_mv = shift[3]
  let trim_shift4_mv = shift[4]
  let trim_shift5_mv = shift[5]
  let trim_shift6_mv = shift[6]
  let trim_shift7_mv = shift[7]
  let steps = shift[1,7] - shift[0,6]
  let trim_step_mv = (shift[7] - shift[0]) / 7
  let trim_step_max_mv = vecmax(steps)
  let trim_range_lo_mv = shift[0]
  let trim_range_hi_mv = shift[7]
  let trim_monotonic = vecmin(steps) gt 0
  print trim_shift0_mv trim_shift1_mv trim_shift2_mv trim_shift3_mv trim_shift4_mv trim_shift5_mv trim_shift6_mv trim_shift7_mv
  print trim_step_mv trim_step_max_mv trim_range_lo_mv trim_range_hi_mv trim_monotonic
else
  echo trim measurement incomplete, $&found of 8 crossings
end
.endc
.end
