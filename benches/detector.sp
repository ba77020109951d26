* Aurgate range detector delay

.include ../spice/detector_slice.spice
.include ../spice/detector.spice

* leaf cells around the slice, which a configuration of the drawn slice alone does not supply
.include ../build/netlist/clock_buffer.spice
.include ../build/netlist/track_hold.spice
.include ../build/netlist/ref_ladder.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/preamp_boundary.spice
.include ../build/netlist/latch.spice
.include ../build/netlist/latch_group.spice
.include ../build/netlist/range_gate.spice

* supplies and pins
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vgate gate_en 0 {vdd}
vtrim_hi trim_hi 0 {vdd}
vtrim_lo trim_lo 0 0
.csparam vhalf={vdd/2}

* references through 2 ohm
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2

* clock, high 1 ns for track, 50 ps edges through 50 ohm
vclk clk_s 0 pulse({vdd} 0 1n 50p 50p 2.95n 4n)
rclk clk_s clk 50

* differential input around 0.2 V through 50 ohm each side, slewing into the sampling instant
.param target=0 slope=0 topen=1.3n shift=0
vcm cm 0 0.2
vdm dm 0 dc 0 pwl(0 {target+shift-slope*(topen-0.2n)} 0.2n {target+shift-slope*(topen-0.2n)} {topen+0.5n} {target+shift+slope*0.5n})
ep inp_s cm dm 0 0.5
en cm inn_s dm 0 0.5
rinp inp_s inp 50
rinn inn_s inn 50

xclock clk track trackb hold capture vddc 0 clock_buffer
xth inp inn track trackb hp hn vdda 0 track_hold
xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tra trb ts 0 ref_ladder
xbias vdda 0 refp pbias brep brep bias

* the whole detector, trim words at code 4
xdetector hp hn hp hn hp hn t8 t16 t24 pbias trim_hi trim_lo trim_lo trim_hi trim_lo trim_lo trim_hi trim_lo trim_lo
+ refp refn hold gate_en bp8 bn8 bp16 bn16 bp24 bn24 gclk0 gclk1 gclk2 gclk3 vdda vddl 0 detector

* eight latches on the slice's group clock and on gclk2
vlp lp 0 0.31
vln ln 0 0.29
xload1_1 lp ln gclk1 q1_1 r1_1 vddl 0 latch_group
xload1_2 lp ln gclk1 q1_2 r1_2 vddl 0 latch_group
xload1_3 lp ln gclk1 q1_3 r1_3 vddl 0 latch_group
xload1_4 lp ln gclk1 q1_4 r1_4 vddl 0 latch_group
xload1_5 lp ln gclk1 q1_5 r1_5 vddl 0 latch_group
xload1_6 lp ln gclk1 q1_6 r1_6 vddl 0 latch_group
xload1_7 lp ln gclk1 q1_7 r1_7 vddl 0 latch_group
xload1_8 lp ln gclk1 q1_8 r1_8 vddl 0 latch_group
xload2_1 lp ln gclk2 q2_1 r2_1 vddl 0 latch_group
xload2_2 lp ln gclk2 q2_2 r2_2 vddl 0 latch_group
xload2_3 lp ln gclk2 q2_3 r2_3 vddl 0 latch_group
xload2_4 lp ln gclk2 q2_4 r2_4 vddl 0 latch_group
xload2_5 lp ln gclk2 q2_5 r2_5 vddl 0 latch_group
xload2_6 lp ln gclk2 q2_6 r2_6 vddl 0 latch_group
xload2_7 lp ln gclk2 q2_7 r2_7 vddl 0 latch_group
xload2_8 lp ln gclk2 q2_8 r2_8 vddl 0 latch_group

* the group preamps, the rest of the track-and-hold load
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
set num_threads=1
option noinit
option klu
save v(hp) v(hn) v(hold) v(gclk1) v(gclk2) v(track) v(xdetector.xslice.opl) v(xdetector.xslice.onl) v(xdetector.xslice.oph) v(xdetector.xslice.onh) v(xdetector.op24) v(xdetector.on24)

* transitions of boundaries 8, 16 and 24 from their preamps' balance
* The held input is read just before hold rises, after the preamp loads have pulled it
* and before the latches kick back. A preamp is linear over far more than the 0.5 mV step,
* so the interpolated balance point is as good as a finer sweep's.
dc vdm -0.17 -0.13 0.5m
meas dc t_8 when v(xdetector.xslice.opl)=v(xdetector.xslice.onl)
set edge8 = "$&t_8"
dc vdm -0.02 0.02 0.5m
meas dc t_16 when v(xdetector.xslice.oph)=v(xdetector.xslice.onh)
set edge16 = "$&t_16"
dc vdm 0.13 0.17 0.5m
meas dc t_24 when v(xdetector.op24)=v(xdetector.on24)
set edge24 = "$&t_24"

* 2 mV inside each edge of the slice's quarter (gclk1), held and slewing both ways, then
* 2 mV inside each edge of quarter 2 (gclk2), held. The bench measures in the first clock
* cycle, after a static input from the start. Each case moves a shift of its input until the
* held value, read just before hold rises, lies within 0.1 mV of its goal in a whole run. A
* run whose held value may still be more than 2 mV off only aims, and stops 0.2 ns after
* hold rises. A held case starts at no shift, and a slewing one at the shift that the last
* case of its slope needed (the opposite of the rising slope's for the first falling case).
* A case still off its goal after five runs counts as a group clock that never rose.
* The first run, held 2 mV above boundary 8, also gives the switch opening and hold.
* State between runs is kept in variables, because each transient starts a new plot.
set first = 1
set learned_up = 0
set learned_down = 0
set settled = 0
set aim = 3.6n
foreach case 1 2 3 4
  if $case eq 1
    set edge = "$edge8"
    set side = 1
    set clock = gclk1
  end
  if $case eq 2
    set edge = "$edge16"
    set side = -1
    set clock = gclk1
  end
  if $case eq 3
    set edge = "$edge16"
    set side = 1
    set clock = gclk2
  end
  if $case eq 4
    set edge = "$edge24"
    set side = -1
    set clock = gclk2
  end
  let goal_vector = $edge + 2m * $side
  set goal = "$&goal_vector"
  if $case > 2
    set rates = ( 0 )
  else
    set rates = ( 0 115e6 -115e6 )
  end
  foreach rate $rates
    alterparam target=$goal
    alterparam slope=$rate
    if $rate eq 0
      set shift = 0
      set whole = 1
    else
      if $rate > 0
        set shift = "$learned_up"
      else
        set shift = "$learned_down"
      end
      set whole = 0
    end
    set state = 0
    set runs = 0
    repeat 5
      alterparam shift=$shift
      reset
      if $whole eq 1
        tran 20p 3.6n
      else
        tran 20p $aim
      end
      let runs_vector = $runs + 1
      set runs = "$&runs_vector"
      if $first eq 1
        meas tran t_open when v(track)=$&vhalf fall=1
        meas tran t_hold when v(hold)=$&vhalf rise=1 td=0.5n
        set opening = "$&t_open"
        alterparam topen=$opening
        let settled_vector = t_hold - 20p
        set settled = "$&settled_vector"
        let aim_vector = t_hold + 0.2n
        set aim = "$&aim_vector"
        set first = 0
      end
      meas tran held_p find v(hp) at=$settled
      meas tran held_n find v(hn) at=$settled
      let miss = $goal - (held_p - held_n)
      if $whole eq 1
        if abs(miss) <= 0.1m
          set state = 1
          break
        end
      end
      let shift_vector = $shift + miss
      set shift = "$&shift_vector"
      if abs(miss) <= 2m
        set whole = 1
      else
        set whole = 0
      end
    end
    if $rate > 0
      set learned_up = "$shift"
      if $case eq 1
        let down_vector = -1 * ($shift)
        set learned_down = "$&down_vector"
      end
    end
    if $rate lt 0
      set learned_down = "$shift"
    end
    let overdrive_mv = 1000 * abs(held_p - held_n - $edge)
    let delay_ns = 3
    if $state eq 1
      meas tran gmax max v($clock) from=1n to=3.6n
      if gmax > vhalf
        meas tran delay trig v(hold) val=$&vhalf rise=1 td=0.5n targ v($clock) val=$&vhalf rise=1 td=0.5n
        let delay_ns = delay * 1e9
      end
    else
      echo "detector: case $case at slope $rate stayed off its goal after five runs"
    end
    let runs = $runs
    print runs overdrive_mv delay_ns
  end
end
.endc
.end
