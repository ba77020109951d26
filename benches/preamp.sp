group preamp offset over the ladder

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

xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tra trb ts 0 ref_ladder
xbias vdda 0 refp pbias brep brep bias

* group preamps, each output loaded by one latch input gate
xp1 hp hn t1 t31 pbias op1 on1 vdda 0 preamp
xlp1 0 op1 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln1 0 on1 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp2 hp hn t2 t30 pbias op2 on2 vdda 0 preamp
xlp2 0 op2 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln2 0 on2 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp3 hp hn t3 t29 pbias op3 on3 vdda 0 preamp
xlp3 0 op3 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln3 0 on3 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp4 hp hn t4 t28 pbias op4 on4 vdda 0 preamp
xlp4 0 op4 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln4 0 on4 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp5 hp hn t5 t27 pbias op5 on5 vdda 0 preamp
xlp5 0 op5 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln5 0 on5 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp6 hp hn t6 t26 pbias op6 on6 vdda 0 preamp
xlp6 0 op6 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln6 0 on6 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp7 hp hn t7 t25 pbias op7 on7 vdda 0 preamp
xlp7 0 op7 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln7 0 on7 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp8 hp hn t8 t24 pbias op8 on8 vdda 0 preamp
xlp8 0 op8 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln8 0 on8 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp9 hp hn t9 t23 pbias op9 on9 vdda 0 preamp
xlp9 0 op9 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln9 0 on9 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp10 hp hn t10 t22 pbias op10 on10 vdda 0 preamp
xlp10 0 op10 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln10 0 on10 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp11 hp hn t11 t21 pbias op11 on11 vdda 0 preamp
xlp11 0 op11 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln11 0 on11 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp12 hp hn t12 t20 pbias op12 on12 vdda 0 preamp
xlp12 0 op12 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln12 0 on12 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp13 hp hn t13 t19 pbias op13 on13 vdda 0 preamp
xlp13 0 op13 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln13 0 on13 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp14 hp hn t14 t18 pbias op14 on14 vdda 0 preamp
xlp14 0 op14 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln14 0 on14 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp15 hp hn t15 t17 pbias op15 on15 vdda 0 preamp
xlp15 0 op15 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln15 0 on15 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp16 hp hn t16 t16 pbias op16 on16 vdda 0 preamp
xlp16 0 op16 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln16 0 on16 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp17 hp hn t17 t15 pbias op17 on17 vdda 0 preamp
xlp17 0 op17 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln17 0 on17 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp18 hp hn t18 t14 pbias op18 on18 vdda 0 preamp
xlp18 0 op18 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln18 0 on18 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp19 hp hn t19 t13 pbias op19 on19 vdda 0 preamp
xlp19 0 op19 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln19 0 on19 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp20 hp hn t20 t12 pbias op20 on20 vdda 0 preamp
xlp20 0 op20 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln20 0 on20 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp21 hp hn t21 t11 pbias op21 on21 vdda 0 preamp
xlp21 0 op21 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln21 0 on21 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp22 hp hn t22 t10 pbias op22 on22 vdda 0 preamp
xlp22 0 op22 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln22 0 on22 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp23 hp hn t23 t9 pbias op23 on23 vdda 0 preamp
xlp23 0 op23 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln23 0 on23 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp24 hp hn t24 t8 pbias op24 on24 vdda 0 preamp
xlp24 0 op24 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln24 0 on24 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp25 hp hn t25 t7 pbias op25 on25 vdda 0 preamp
xlp25 0 op25 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln25 0 on25 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp26 hp hn t26 t6 pbias op26 on26 vdda 0 preamp
xlp26 0 op26 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln26 0 on26 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp27 hp hn t27 t5 pbias op27 on27 vdda 0 preamp
xlp27 0 op27 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln27 0 on27 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp28 hp hn t28 t4 pbias op28 on28 vdda 0 preamp
xlp28 0 op28 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln28 0 on28 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp29 hp hn t29 t3 pbias op29 on29 vdda 0 preamp
xlp29 0 op29 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln29 0 on29 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp30 hp hn t30 t2 pbias op30 on30 vdda 0 preamp
xlp30 0 op30 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln30 0 on30 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp31 hp hn t31 t1 pbias op31 on31 vdda 0 preamp
xlp31 0 op31 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln31 0 on31 vlat vlat sg13_lv_pmos w=2u l=0.4u
xp32 hp hn refp refn pbias op32 on32 vdda 0 preamp
xlp32 0 op32 vlat vlat sg13_lv_pmos w=2u l=0.4u
xln32 0 on32 vlat vlat sg13_lv_pmos w=2u l=0.4u

.control
save op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32
echo sweeping the differential input
dc vdiff -0.32 0.32 0.25m
let sum2 = 0
let found = 0
let k = 1
while k <= 32
  let crossing = 99
  meas dc crossing when v(op$&k)=v(on$&k)
  if crossing lt 1
    let off = crossing - (k - 16) * 18.75e-3
    let sum2 = sum2 + off * off
    let found = found + 1
    echo preamp $&k offset $&off
  else
    echo preamp $&k has no zero crossing
  end
  let k = k + 1
end
if found eq 32
  let offset_rms_mv = 1e3 * sqrt(sum2 / 32)
  print offset_rms_mv
else
  echo offset measurement incomplete, $&found of 32 crossings
end
.endc
.end
