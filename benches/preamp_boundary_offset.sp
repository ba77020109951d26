boundary preamp untrimmed offset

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

* trim word, offset binary, stepped between codes 3 and 4
.param upper=0
vcode2 code2 0 {upper * vdd}
vcode1 code1 0 {(1 - upper) * vdd}
vcode0 code0 0 {(1 - upper) * vdd}

xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tra trb ts 0 ref_ladder
xbias vdda 0 refp pbias brep brep bias

* eight boundary preamps at each of thresholds 8, 16 and 24
xb0 hp hn t8 t24 pbias code2 code1 code0 refp refn op0 on0 vdda 0 preamp_boundary
xlp0 0 op0 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln0 0 on0 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb1 hp hn t16 t16 pbias code2 code1 code0 refp refn op1 on1 vdda 0 preamp_boundary
xlp1 0 op1 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln1 0 on1 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb2 hp hn t24 t8 pbias code2 code1 code0 refp refn op2 on2 vdda 0 preamp_boundary
xlp2 0 op2 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln2 0 on2 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb3 hp hn t8 t24 pbias code2 code1 code0 refp refn op3 on3 vdda 0 preamp_boundary
xlp3 0 op3 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln3 0 on3 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb4 hp hn t16 t16 pbias code2 code1 code0 refp refn op4 on4 vdda 0 preamp_boundary
xlp4 0 op4 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln4 0 on4 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb5 hp hn t24 t8 pbias code2 code1 code0 refp refn op5 on5 vdda 0 preamp_boundary
xlp5 0 op5 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln5 0 on5 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb6 hp hn t8 t24 pbias code2 code1 code0 refp refn op6 on6 vdda 0 preamp_boundary
xlp6 0 op6 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln6 0 on6 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb7 hp hn t16 t16 pbias code2 code1 code0 refp refn op7 on7 vdda 0 preamp_boundary
xlp7 0 op7 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln7 0 on7 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb8 hp hn t24 t8 pbias code2 code1 code0 refp refn op8 on8 vdda 0 preamp_boundary
xlp8 0 op8 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln8 0 on8 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb9 hp hn t8 t24 pbias code2 code1 code0 refp refn op9 on9 vdda 0 preamp_boundary
xlp9 0 op9 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln9 0 on9 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb10 hp hn t16 t16 pbias code2 code1 code0 refp refn op10 on10 vdda 0 preamp_boundary
xlp10 0 op10 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln10 0 on10 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb11 hp hn t24 t8 pbias code2 code1 code0 refp refn op11 on11 vdda 0 preamp_boundary
xlp11 0 op11 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln11 0 on11 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb12 hp hn t8 t24 pbias code2 code1 code0 refp refn op12 on12 vdda 0 preamp_boundary
xlp12 0 op12 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln12 0 on12 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb13 hp hn t16 t16 pbias code2 code1 code0 refp refn op13 on13 vdda 0 preamp_boundary
xlp13 0 op13 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln13 0 on13 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb14 hp hn t24 t8 pbias code2 code1 code0 refp refn op14 on14 vdda 0 preamp_boundary
xlp14 0 op14 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln14 0 on14 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb15 hp hn t8 t24 pbias code2 code1 code0 refp refn op15 on15 vdda 0 preamp_boundary
xlp15 0 op15 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln15 0 on15 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb16 hp hn t16 t16 pbias code2 code1 code0 refp refn op16 on16 vdda 0 preamp_boundary
xlp16 0 op16 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln16 0 on16 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb17 hp hn t24 t8 pbias code2 code1 code0 refp refn op17 on17 vdda 0 preamp_boundary
xlp17 0 op17 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln17 0 on17 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb18 hp hn t8 t24 pbias code2 code1 code0 refp refn op18 on18 vdda 0 preamp_boundary
xlp18 0 op18 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln18 0 on18 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb19 hp hn t16 t16 pbias code2 code1 code0 refp refn op19 on19 vdda 0 preamp_boundary
xlp19 0 op19 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln19 0 on19 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb20 hp hn t24 t8 pbias code2 code1 code0 refp refn op20 on20 vdda 0 preamp_boundary
xlp20 0 op20 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln20 0 on20 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb21 hp hn t8 t24 pbias code2 code1 code0 refp refn op21 on21 vdda 0 preamp_boundary
xlp21 0 op21 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln21 0 on21 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb22 hp hn t16 t16 pbias code2 code1 code0 refp refn op22 on22 vdda 0 preamp_boundary
xlp22 0 op22 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln22 0 on22 vlat vlat sg13_lv_pmos w=2u l=0.4u
xb23 hp hn t24 t8 pbias code2 code1 code0 refp refn op23 on23 vdda 0 preamp_boundary
xlp23 0 op23 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln23 0 on23 vlat vlat sg13_lv_pmos w=2u l=0.4u

.control
save op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23
let code3 = vector(24)
let code4 = vector(24)
let found = 0
echo sweeping at trim code 3
alterparam upper=0
reset
dc vdiff -0.2 0.2 0.25m
let n = 0
while n < 24
  let crossing = 99
  meas dc crossing when v(op$&n)=v(on$&n)
  if crossing lt 1
    let code3[n] = crossing
    let found = found + 1
  end
  let n = n + 1
end
echo sweeping at trim code 4
alterparam upper=1
reset
dc vdiff -0.2 0.2 0.25m
let n = 0
while n < 24
  let crossing = 99
  meas dc crossing when v(op$&n)=v(on$&n)
  if crossing lt 1
    let code4[n] = crossing
    let found = found + 1
  end
  let n = n + 1
end
if found eq 48
  let threshold = vector(24)
  let n = 0
  while n < 24
    let threshold[n] = (8 * (1 + n - 3 * floor(n / 3)) - 16) * 18.75e-3
    let n = n + 1
  end
  let offset = (code3 + code4) / 2 - threshold
  let boundary_offset_rms_mv = 1e3 * sqrt(mean(offset * offset))
  let boundary_offset_max_mv = 1e3 * vecmax(abs(offset))
  print boundary_offset_rms_mv boundary_offset_max_mv
else
  echo offset measurement incomplete, $&found of 48 crossings
end
.endc
.end
