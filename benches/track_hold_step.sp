* Track-and-hold settling after a 0.4 V step, with its preamp load
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vtl tl 0 0
.csparam vhalf={vdd/2}
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2
vclk clk_s 0 pulse({vdd} 0 1n 50p 50p 2.95n 4n)
rclk clk_s clk 50
.param step=0.4
vp inp_s 0 pwl(0 {0.2-step/4} 4n {0.2-step/4} 4.05n {0.2+step/4})
vn inn_s 0 pwl(0 {0.2+step/4} 4n {0.2+step/4} 4.05n {0.2-step/4})
rinp inp_s inp 50
rinn inn_s inn 50
xclock clk track trackb hold capture vddc 0 clock_buffer
xth inp inn track trackb hp hn vdda 0 track_hold
xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tra trb ts 0 ref_ladder
xbias vdda 0 refp pbias brep brep bias
xb8 hp hn t8 t24 pbias tl tl tl refp refn ob1 ob2 vdda 0 preamp_boundary
xb16 hp hn t16 t16 pbias tl tl tl refp refn ob3 ob4 vdda 0 preamp_boundary
xb24 hp hn t24 t8 pbias tl tl tl refp refn ob5 ob6 vdda 0 preamp_boundary
xgp1 hp hn t1 t31 pbias op1 on1 vdda 0 preamp
xgp2 hp hn t2 t30 pbias op2 on2 vdda 0 preamp
xgp3 hp hn t3 t29 pbias op3 on3 vdda 0 preamp
xgp4 hp hn t4 t28 pbias op4 on4 vdda 0 preamp
xgp5 hp hn t5 t27 pbias op5 on5 vdda 0 preamp
xgp6 hp hn t6 t26 pbias op6 on6 vdda 0 preamp
xgp7 hp hn t7 t25 pbias op7 on7 vdda 0 preamp
xgp8 hp hn t8 t24 pbias op8 on8 vdda 0 preamp
xgp9 hp hn t9 t23 pbias op9 on9 vdda 0 preamp
xgp10 hp hn t10 t22 pbias op10 on10 vdda 0 preamp
xgp11 hp hn t11 t21 pbias op11 on11 vdda 0 preamp
xgp12 hp hn t12 t20 pbias op12 on12 vdda 0 preamp
xgp13 hp hn t13 t19 pbias op13 on13 vdda 0 preamp
xgp14 hp hn t14 t18 pbias op14 on14 vdda 0 preamp
xgp15 hp hn t15 t17 pbias op15 on15 vdda 0 preamp
xgp16 hp hn t16 t16 pbias op16 on16 vdda 0 preamp
xgp17 hp hn t17 t15 pbias op17 on17 vdda 0 preamp
xgp18 hp hn t18 t14 pbias op18 on18 vdda 0 preamp
xgp19 hp hn t19 t13 pbias op19 on19 vdda 0 preamp
xgp20 hp hn t20 t12 pbias op20 on20 vdda 0 preamp
xgp21 hp hn t21 t11 pbias op21 on21 vdda 0 preamp
xgp22 hp hn t22 t10 pbias op22 on22 vdda 0 preamp
xgp23 hp hn t23 t9 pbias op23 on23 vdda 0 preamp
xgp24 hp hn t24 t8 pbias op24 on24 vdda 0 preamp
xgp25 hp hn t25 t7 pbias op25 on25 vdda 0 preamp
xgp26 hp hn t26 t6 pbias op26 on26 vdda 0 preamp
xgp27 hp hn t27 t5 pbias op27 on27 vdda 0 preamp
xgp28 hp hn t28 t4 pbias op28 on28 vdda 0 preamp
xgp29 hp hn t29 t3 pbias op29 on29 vdda 0 preamp
xgp30 hp hn t30 t2 pbias op30 on30 vdda 0 preamp
xgp31 hp hn t31 t1 pbias op31 on31 vdda 0 preamp
xgp32 hp hn refp refn pbias op32 on32 vdda 0 preamp
.control
tran 20p 8n
meas tran t_open when v(track)=$&vhalf fall=2
meas tran vp_held find v(hp) at=5.5n
meas tran vn_held find v(hn) at=5.5n
let held_mv = 1000*(vp_held - vn_held)
print held_mv t_open
.endc
.end
