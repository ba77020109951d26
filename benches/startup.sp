* Bias start-up after a slow supply ramp

* supply ramped from 0 V in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
.csparam vend={vdd}

* inputs and taps at the common mode, and REFP from the bench
vcm cm 0 0.2
vrefp refp 0 0.35

xbias vdda 0 refp pbias brep brep bias

* replica preamp, its supply through an ammeter
vprobe vdda replica 0
xreplica cm cm cm cm pbias rop ron replica 0 preamp

* every other tail on PBIAS
vlo lo 0 0
xgp1 cm cm cm cm pbias op1 on1 vdda 0 preamp
xgp2 cm cm cm cm pbias op2 on2 vdda 0 preamp
xgp3 cm cm cm cm pbias op3 on3 vdda 0 preamp
xgp4 cm cm cm cm pbias op4 on4 vdda 0 preamp
xgp5 cm cm cm cm pbias op5 on5 vdda 0 preamp
xgp6 cm cm cm cm pbias op6 on6 vdda 0 preamp
xgp7 cm cm cm cm pbias op7 on7 vdda 0 preamp
xgp8 cm cm cm cm pbias op8 on8 vdda 0 preamp
xgp9 cm cm cm cm pbias op9 on9 vdda 0 preamp
xgp10 cm cm cm cm pbias op10 on10 vdda 0 preamp
xgp11 cm cm cm cm pbias op11 on11 vdda 0 preamp
xgp12 cm cm cm cm pbias op12 on12 vdda 0 preamp
xgp13 cm cm cm cm pbias op13 on13 vdda 0 preamp
xgp14 cm cm cm cm pbias op14 on14 vdda 0 preamp
xgp15 cm cm cm cm pbias op15 on15 vdda 0 preamp
xgp17 cm cm cm cm pbias op17 on17 vdda 0 preamp
xgp18 cm cm cm cm pbias op18 on18 vdda 0 preamp
xgp19 cm cm cm cm pbias op19 on19 vdda 0 preamp
xgp20 cm cm cm cm pbias op20 on20 vdda 0 preamp
xgp21 cm cm cm cm pbias op21 on21 vdda 0 preamp
xgp22 cm cm cm cm pbias op22 on22 vdda 0 preamp
xgp23 cm cm cm cm pbias op23 on23 vdda 0 preamp
xgp24 cm cm cm cm pbias op24 on24 vdda 0 preamp
xgp25 cm cm cm cm pbias op25 on25 vdda 0 preamp
xgp26 cm cm cm cm pbias op26 on26 vdda 0 preamp
xgp27 cm cm cm cm pbias op27 on27 vdda 0 preamp
xgp28 cm cm cm cm pbias op28 on28 vdda 0 preamp
xgp29 cm cm cm cm pbias op29 on29 vdda 0 preamp
xgp30 cm cm cm cm pbias op30 on30 vdda 0 preamp
xgp31 cm cm cm cm pbias op31 on31 vdda 0 preamp
xgp32 cm cm cm cm pbias op32 on32 vdda 0 preamp
xb8 cm cm cm cm pbias lo lo lo cm cm ob1 ob2 vdda 0 preamp_boundary
xb16 cm cm cm cm pbias lo lo lo cm cm ob3 ob4 vdda 0 preamp_boundary
xb24 cm cm cm cm pbias lo lo lo cm cm ob5 ob6 vdda 0 preamp_boundary

.control
set num_threads=1
save i(vprobe) v(pbias) v(vdda)
tran 20n 40u 0 50n
meas tran tail_ramp find i(vprobe) at=5u
meas tran tail_startup find i(vprobe) at=11u
meas tran tail_settled find i(vprobe) at=40u
let tail_ramp_ua = tail_ramp * 1e6
let tail_startup_ua = tail_startup * 1e6
let tail_settled_ua = tail_settled * 1e6
let tail_error_pct = 100 * (tail_startup - tail_settled) / tail_settled
print tail_ramp_ua tail_startup_ua tail_settled_ua tail_error_pct
.endc
.end
