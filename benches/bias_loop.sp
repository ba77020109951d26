* Bias loop gain and phase margin

vdda vdda 0 {vdd}
vrefp refp 0 0.35
vcm cm 0 0.2

* loop opened between the replica output and the amplifier input, closed for DC
xbias vdda 0 refp pbias brep sense bias
lopen brep sense 1g
cinject sense drive 1
vdrive drive 0 dc 0 ac 1

* every preamp tail on PBIAS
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
xgp16 cm cm cm cm pbias op16 on16 vdda 0 preamp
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
save v(brep) v(sense)
ac dec 40 1k 10g
let loop = -v(brep) / v(sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac bias_loop_gain_db find loop_db at=1k
meas ac ugf when loop_db=0
meas ac crossing_phase find loop_phase when loop_db=0
let bias_loop_ugf_mhz = ugf / 1e6
let bias_phase_margin_deg = 180 + crossing_phase
print bias_loop_gain_db bias_loop_ugf_mhz bias_phase_margin_deg
.endc
.end
