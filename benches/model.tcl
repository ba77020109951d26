# Real-number model bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]
source [file join [file dirname [info script]] .. scripts comparators.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]
source [file join [file dirname [info script]] .. scripts spectrum.tcl]

set period 4e-9
set lsb 0.01875
set vdd [bench::setting vdd]
set temp [bench::setting temp]
set seed [bench::setting seed 1]
set folder [bench::folder]
set lead 2
set tail 1
set ramp_steps 15
set ramp_spacing 1e-3
set sweep_span 50e-3
set sweep_step 2e-3
set sine_samples 4096
set sine_cycles 999
set sine_amplitude 0.3
set names $comparators::names

# Track-and-hold on the whole analog core

# Held error is read where the boundary latches fire (20 ps before hold rises) and where the group
# latches fire (1.2 ns after the switches open, the group clock at 2 mV). Two input ramps of opposite
# slope give the aperture, and the boundary and group preamps at threshold 16 give the lag that is
# left of a moving input when each latch fires. The ramps cross zero near the sampling instant, so
# the held value stays within a few mV, where the preamps are linear and a small gain error in the
# lag is harmless.
set hold_levels {-0.15 0 0.15}
set hold_slope 0.05e9
set edge_time [expr {$period + 1.025e-9}]
set aperture_guess 0.25e-9

proc hold_deck {name waveforms} {
    global vdd period
    return "* Aurgate held value, $name
[bench::includes]

* supplies
vdda vdda 0 {$vdd}
vddc vddc 0 {$vdd}
vddl vddl 0 {$vdd}

* references through 2 ohm
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2

* clock, high 1 ns for track, 50 ps edges through 50 ohm
vclk clk_s 0 pulse({$vdd} 0 1n 50p 50p 2.95n $period)
rclk clk_s clk 50

* input through 50 ohm each side
vinp inp_s 0 [lindex $waveforms 0]
vinn inn_s 0 [lindex $waveforms 1]
rinp inp_s inp 50
rinn inn_s inn 50

* trim words at code 4, every group clocked
vhi hi 0 {$vdd}
vgate gate_en 0 0

xcore inp inn refp refn clk hi 0 0 hi 0 0 hi 0 0 gate_en
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25
+ g26 g27 g28 g29 g30 g31 g32 bp8 bp16 bp24 bn8 bn16 bn24 capture strobe vdda vddc vddl 0 aurgate_core

.control
set num_threads=1
save v(xcore.hp) v(xcore.hn) v(xcore.track) v(xcore.hold) v(xcore.xdetector.xslice.oph)
+ v(xcore.xdetector.xslice.onh) v(xcore.xgroup1.op8) v(xcore.xgroup1.on8)
tran 20p [expr {2 * $period + 0.6e-9}]
meas tran t_open when v(xcore.track)=[expr {$vdd / 2}] fall=2
meas tran t_hold when v(xcore.hold)=[expr {$vdd / 2}] rise=1 td=[expr {$period + 0.5e-9}]
let t_early = t_open + 100p
let t_boundary = t_hold - 20p
let t_group = t_open + 1.2n
meas tran early_p find v(xcore.hp) at=$&t_early
meas tran early_n find v(xcore.hn) at=$&t_early
meas tran early_gp find v(xcore.xgroup1.op8) at=$&t_early
meas tran early_gn find v(xcore.xgroup1.on8) at=$&t_early
meas tran late_gp find v(xcore.xgroup1.op8) at=$&t_boundary
meas tran late_gn find v(xcore.xgroup1.on8) at=$&t_boundary
meas tran boundary_p find v(xcore.hp) at=$&t_boundary
meas tran boundary_n find v(xcore.hn) at=$&t_boundary
meas tran group_p find v(xcore.hp) at=$&t_group
meas tran group_n find v(xcore.hn) at=$&t_group
meas tran boundary_op find v(xcore.xdetector.xslice.oph) at=$&t_boundary
meas tran boundary_on find v(xcore.xdetector.xslice.onh) at=$&t_boundary
let held_boundary = boundary_p - boundary_n
let held_group = group_p - group_n
let out_boundary = boundary_op - boundary_on
let held_early = early_p - early_n
let out_group_early = early_gp - early_gn
let out_group_late = late_gp - late_gn
let latch_boundary = t_boundary - t_open
let early_latch = t_early - t_open
print held_boundary held_group out_boundary held_early out_group_early out_group_late
print t_open t_hold latch_boundary early_latch
[converter::usage_commands]
.endc
.end
"
}

# Static level, or a ramp crossing zero near the sampling instant, as the two sides' sources
proc hold_waveforms {level {slope 0}} {
    global edge_time aperture_guess
    if {$slope == 0} {
        return [lmap sign {1 -1} {format "dc %.6g" [expr {0.2 + $sign * $level / 2}]}]
    }
    set span 0.15
    set start [format %.6g [expr {$edge_time + $aperture_guess - $span / abs($slope)}]]
    set stop [format %.6g [expr {$edge_time + $aperture_guess + $span / abs($slope)}]]
    set first [expr {$slope > 0 ? -$span : $span}]
    return [lmap sign {1 -1} {
        set from [format %.6g [expr {0.2 + $sign * $first / 2}]]
        set to [format %.6g [expr {0.2 - $sign * $first / 2}]]
        string cat "pwl(0 $from $start $from $stop $to)"
    }]
}

proc hold_runs {} {
    global hold_levels hold_slope
    set decks {}
    foreach level $hold_levels {
        lappend decks hold_static_[expr {round($level * 1000)}] [hold_deck "static $level V" [hold_waveforms $level]]
    }
    lappend decks hold_rising [hold_deck "rising ramp" [hold_waveforms 0 $hold_slope]]
    lappend decks hold_falling [hold_deck "falling ramp" [hold_waveforms 0 [expr {-$hold_slope}]]]
    set results {}
    foreach {name text} $decks {
        set log [bench::run $name $text]
        set values [dict create]
        foreach key {held_boundary held_group out_boundary held_early out_group_early out_group_late
                t_open t_hold latch_boundary early_latch} {
            dict set values $key [measure::value_of $log $key]
        }
        dict set values cpu [lindex [converter::usage $log] 0]
        dict set results $name $values
    }
    return $results
}

bench::say "track-and-hold on the whole core at $vdd V, $temp C: three static levels and two ramps"
set hold [hold_runs]
set hold_cpu 0.0
dict for {name values} $hold {
    set hold_cpu [expr {$hold_cpu + [dict get $values cpu]}]
}
foreach kind {boundary group} {
    set errors [lmap level $hold_levels {
        expr {[dict get $hold hold_static_[expr {round($level * 1000)}] held_$kind] - $level}
    }]
    dict set held_error $kind [measure::fit_line $hold_levels $errors]
}

# Aperture from the mean of the two ramps, after the held error at zero
set rising [dict get $hold hold_rising]
set falling [dict get $hold hold_falling]
lassign [dict get $held_error boundary] offset gain
set aperture [expr {$aperture_guess + [measure::aperture [dict get $rising held_boundary] [dict get $falling held_boundary] $hold_slope $gain]}]
bench::figure aperture_ps [expr {$aperture * 1e12}]
foreach kind {boundary group} {
    lassign [dict get $held_error $kind] offset gain
    bench::figure hold_${kind}_offset_mv [expr {$offset * 1e3}]
    bench::figure hold_${kind}_gain_pct [expr {$gain * 100}]
}
set boundary_latch [dict get $rising latch_boundary]
set early_latch [dict get $rising early_latch]
bench::figure boundary_latch_ps [expr {$boundary_latch * 1e12}]

# Comparator bank session

# The strobe replica of the core sits beside the bank, so that its time is read on the same die
set replica "* strobe replica, as in the core
xstrobe ts t30 hold sp sn vddc 0 latch
xstrobe_gate hold sp vddc vddc strobe vddc 0 range_gate
"
set ramp [comparators::ramp $ramp_steps $ramp_spacing]
set ramp_cycles [expr {$lead + $ramp_steps + $tail}]
set deck [comparators::deck "Aurgate model parameters" [comparators::ramp_source $ramp $lead $tail] [trim::pin_sources] 1 $replica]

proc setup_commands {supply temperature words {kramp 0}} {
    return [comparators::setup_commands [concat [list vsup=$supply kramp=$kramp ktrim=0] [trim::word_settings $words]] $temperature]
}

# Static threshold of each comparator, the swept offset where its preamp output crosses zero
proc sweep_thresholds {session list} {
    global sweep_span sweep_step
    set commands [list "dc vsweep -$sweep_span $sweep_span $sweep_step"]
    foreach name $list {
        lassign [comparators::preamp_outputs $name] positive negative
        lappend commands "let out_$name = v($positive) - v($negative)" "meas dc zero_$name when out_$name=0"
    }
    set output [bench::send $session [join $commands \n]]
    set result [dict create]
    foreach name $list {
        dict set result $name [measure::value_of $output zero_$name]
    }
    return [list $result $output]
}

# Preamp gain at its own threshold, from the sweep around it
proc sweep_gains {session list thresholds} {
    global sweep_step
    set commands {}
    foreach name $list {
        set offset [dict get $thresholds $name]
        foreach {label shift} [list low -$sweep_step high $sweep_step] {
            lappend commands "meas dc ${label}_$name find out_$name at=[format %.6g [expr {$offset + $shift}]]"
        }
    }
    set output [bench::send $session [join $commands \n]]
    set result [dict create]
    foreach name $list {
        dict set result $name [expr {([measure::value_of $output high_$name] - [measure::value_of $output low_$name]) / (2 * $sweep_step)}]
    }
    return $result
}

# Input-referred noise of one comparator at its own threshold, from the preamp's integrated output
# noise, which ngspice gives in volts rms
proc noise_at {session name offset gain} {
    lassign [comparators::preamp_outputs $name] positive negative
    set output [bench::send $session [join [list "alter vsweep dc = [format %.6g $offset]" \
        "noise v($positive,$negative) vsweep dec 10 100k 100G" "print onoise_total" \
        "alter vsweep dc = 0"] \n]]
    return [expr {[measure::value_of $output onoise_total] / abs($gain)}]
}

set session [bench::open_session model $deck]
set boundary_names {b8 b16 b24}

# Pick each word at 1.2 V and 27 C from the sweep at codes 0 and 7, as the production trim would
bench::say "static boundary thresholds at 1.2 V and 27 C, codes 0 and 7"
foreach code {0 7} {
    bench::send $session [setup_commands 1.2 27 [dict create 8 $code 16 $code 24 $code]]
    lassign [sweep_thresholds $session $boundary_names] at($code) output
    comparators::check_temperature $output 27
}
set words [dict create]
foreach name $boundary_names {
    set boundary [string range $name 1 end]
    set step($name) [expr {([dict get $at(7) $name] - [dict get $at(0) $name]) / 7.0}]
    if {$step($name) <= 0} {
        error "boundary $boundary: the threshold does not rise with the trim code ([format %.2f [expr {$step($name) * 1e3}]] mV a code)"
    }
    set code [expr {round(-[dict get $at(0) $name] / $step($name))}]
    dict set words $boundary [expr {max(0, min(7, $code))}]
    bench::figure trim_code_$name [dict get $words $boundary]
    bench::figure trim_step_${name}_mv [expr {$step($name) * 1e3}]
}

# Static thresholds of all 35 comparators at the corner, trimmed
bench::say "static thresholds of all comparators at $vdd V, $temp C"
bench::send $session [setup_commands $vdd $temp $words]
lassign [sweep_thresholds $session $names] offsets output
comparators::check_temperature $output $temp
set gains [sweep_gains $session $names $offsets]
foreach name $names {
    bench::figure static_offset_${name}_mv [expr {[dict get $offsets $name] * 1e3}]
}

# Comparator noise from .noise, on a group comparator and a boundary comparator. The latch's own
# noise is not in it, because .noise sees only the preamp in its operating point.
bench::say "comparator noise from .noise"
set noise_group [noise_at $session g12 [dict get $offsets g12] [dict get $gains g12]]
set noise_boundary [noise_at $session b16 [dict get $offsets b16] [dict get $gains b16]]
bench::figure noise_group_uv [expr {$noise_group * 1e6}]
bench::figure noise_boundary_uv [expr {$noise_boundary * 1e6}]
bench::figure preamp_gain_g12 [dict get $gains g12]
bench::figure preamp_gain_b16 [dict get $gains b16]

# One ramp at the corner, each comparator centred on its static threshold to the 0.5 mV grid
bench::say "ramping all 35 comparators at $vdd V, $temp C"
set centres [dict create]
set commands [list [setup_commands $vdd $temp $words 1]]
foreach name $names {
    set centre [expr {round([dict get $offsets $name] / 0.5e-3) * 0.5e-3}]
    dict set centres $name $centre
    set half [format %.6g [expr {([comparators::threshold $name] + $centre) / 2}]]
    lappend commands "alter vthp_$name dc = $half" "alter vthn_$name dc = $half"
}
lappend commands "save [join [lmap name $names {string cat v( [comparators::rail $name] )}]] v(bn8) v(bn16) v(bn24) v(hold) v(strobe) v(capture)"
bench::send $session [join $commands \n]
set output [bench::send $session "tran 20p [expr {$ramp_cycles * $period}] 0 50p\n[converter::usage_commands]"]
comparators::check_temperature $output $temp
lassign [converter::usage $output] ramp_cpu ramp_points

# Decisions at the capture edge ending each ramp cycle, with the low rails of the boundaries
set cycles [comparators::ramp_cycles $ramp $lead]
set rails [concat $names {bn8 bn16 bn24}]
set commands [list [comparators::decision_commands $rails $cycles $vdd]]
foreach n $cycles {
    lappend commands "meas tran hold_$n when v(hold)=[expr {$vdd / 2}] rise=1 td=[expr {$n * $period}]" \
        "meas tran strobe_$n when v(strobe)=[expr {$vdd / 2}] rise=1 td=[expr {$n * $period}]"
}
set output [bench::send $session [join $commands \n]]
set decisions [comparators::read_decisions $output $rails $cycles $vdd]
set transistor [dict create]
foreach name $names {
    dict set transistor $name [expr {[comparators::threshold $name] + [dict get $centres $name] + [measure::transition $ramp [dict get $decisions $name]]}]
}
set hold_times [dict create]
foreach n $cycles {
    dict set hold_times $n [measure::value_of $output hold_$n]
}
set strobe_times [lmap n $cycles {expr {[measure::value_of $output strobe_$n] - [dict get $hold_times $n]}}]
set strobe [measure::mean $strobe_times]
bench::figure strobe_ps [expr {$strobe * 1e12}]

# Boundary decision time against overdrive from the static threshold, on whichever rail rose
set commands {}
set pending {}
foreach name $boundary_names {
    set boundary [string range $name 1 end]
    foreach n $cycles value $ramp high [dict get $decisions $name] low [dict get $decisions bn$boundary] {
        if {!$high && !$low} {
            continue
        }
        set node [expr {$high ? "bp$boundary" : "bn$boundary"}]
        lappend commands "meas tran decide_${name}_$n when v($node)=[expr {$vdd / 2}] rise=1 td=[expr {$n * $period}]"
        set overdrive [expr {[dict get $centres $name] + $value - [dict get $offsets $name]}]
        lappend pending $name $n $overdrive
    }
}
set output [bench::send $session [join $commands \n]]
bench::close_session $session
set decision_table {}
foreach {name n overdrive} $pending {
    set delay [expr {[measure::value_of $output decide_${name}_$n] - [dict get $hold_times $n]}]
    lappend decision_table [list [expr {abs($overdrive)}] $delay]
}

# Fit the latch's regeneration law, t = t1 - tau ln(overdrive / 1 mV), through every point. Each
# boundary's dynamic threshold sits a little off its static one, so the points scatter, and the
# model takes the fitted law rather than a jagged table.
set handle [open [file join $folder decision_points.txt] w]
puts $handle "# overdrive_v decision_s, hold edge to the rail that rose, boundaries 8, 16 and 24"
set overdrives {}
set delays {}
foreach point $decision_table {
    lassign $point overdrive delay
    if {$overdrive > 0} {
        puts $handle [format "%.6g %.6g" $overdrive $delay]
        lappend overdrives $overdrive
        lappend delays $delay
    }
}
close $handle
if {[llength $delays] < 6} {
    error "only [llength $delays] boundary decisions were read on the ramp"
}
lassign [measure::regeneration $overdrives $delays] decision_1mv regeneration
bench::figure decision_1mv_ps [expr {$decision_1mv * 1e12}]
bench::figure regeneration_ps [expr {$regeneration * 1e12}]
set decision_table [lmap overdrive {0.1e-3 0.2e-3 0.5e-3 1e-3 2e-3 5e-3 10e-3 20e-3} {
    list $overdrive [expr {$decision_1mv - $regeneration * log($overdrive / 1e-3)}]
}]

# Preamp lag at threshold 16, from the two ramps of the held-value runs and the gains of the sweep.
# The boundary preamp's lag is read when its latch fires. The group latches fire after a boundary
# decision, later than any time at which this core's ungated groups have not fired yet, so the group
# preamp's lag is read at the two times before and carried on to the group clock along its own decay.
proc lag_at {kind time name} {
    global rising falling gains hold_slope
    set held [expr {$time eq "early" ? "held_early" : "held_boundary"}]
    set out [expr {$kind eq "boundary" ? "out_boundary" : "out_group_$time"}]
    return [measure::lag [dict get $rising $held] [dict get $falling $held] \
        [dict get $rising $out] [dict get $falling $out] [dict get $gains $name] $hold_slope]
}
set lag_time(boundary) [lag_at boundary late b16]
set group_early [lag_at group early g16]
set group_late [lag_at group late g16]
set group_latch [expr {$boundary_latch + 20e-12 + $decision_1mv}]
if {$group_early > $group_late && $group_late > 0} {
    set group_tau [expr {($boundary_latch - $early_latch) / log($group_early / $group_late)}]
    set lag_time(group) [expr {$group_late * exp(-($group_latch - $boundary_latch) / $group_tau)}]
    bench::figure group_lag_tau_ps [expr {$group_tau * 1e12}]
} else {
    bench::say "the group preamp's lag does not decay between [format %.0f [expr {$early_latch * 1e12}]] and [format %.0f [expr {$boundary_latch * 1e12}]] ps ([format %.1f [expr {$group_early * 1e12}]] and [format %.1f [expr {$group_late * 1e12}]] ps), so the later one is kept"
    set lag_time(group) $group_late
}
bench::figure group_latch_ps [expr {$group_latch * 1e12}]
foreach kind {boundary group} {
    bench::figure lag_${kind}_ps [expr {$lag_time($kind) * 1e12}]
    if {$lag_time($kind) < 0} {
        bench::say "the $kind preamp leads the held input by [format %.1f [expr {-$lag_time($kind) * 1e12}]] ps, which the model takes as no lag"
    }
}

# Model parameters
set params [file join $folder model_params.txt]
set handle [open $params w]
puts $handle "# Aurgate model parameters at $vdd V, $temp C, seed $seed, from benches/model.tcl"
puts $handle "resolution 5\ngroup_size 8\nlsb_v $lsb"
for {set k 1} {$k <= 32} {incr k} {
    puts $handle "threshold $k [format %.6g [expr {[comparators::threshold g$k] + [dict get $offsets g$k]}]]"
}
foreach name $boundary_names {
    set boundary [string range $name 1 end]
    puts $handle "boundary $boundary [format %.6g [expr {[comparators::threshold $name] + [dict get $offsets $name]}]] [dict get $words $boundary] [format %.6g $step($name)]"
    puts $handle "trim $boundary [dict get $words $boundary]"
}
foreach kind {boundary group} {
    lassign [dict get $held_error $kind] offset gain
    puts $handle "hold_$kind [format %.6g $offset] [format %.6g $gain]"
    puts $handle "lag_$kind [format %.6g [expr {max(0.0, $lag_time($kind))}]] 0"
}
puts $handle "aperture_s [format %.6g $aperture]"
puts $handle "strobe_s [format %.6g $strobe]"
foreach point $decision_table {
    puts $handle "decision [format %.6g [lindex $point 0]] [format %.6g [lindex $point 1]]"
}
puts $handle "noise_v [format %.6g [expr {max($noise_group, $noise_boundary)}]]"
close $handle

# Model on the same ramp
set inputs [file join $folder model_ramp.txt]
set handle [open $inputs w]
foreach name $names {
    set base [expr {[comparators::threshold $name] + [dict get $centres $name]}]
    puts $handle "$name [join [lmap value $ramp {format %.6g [expr {$base + $value}]}]]"
}
close $handle
set model_decisions [model::ramp $folder $params $inputs]
set differences {}
foreach name $names {
    set edge [expr {[comparators::threshold $name] + [dict get $centres $name] + [measure::transition $ramp [dict get $model_decisions $name]]}]
    lappend differences [expr {($edge - [dict get $transistor $name]) / $lsb}]
}
bench::say "model minus transistor transitions in LSB: [lmap value $differences {format %.3f $value}]"

# Model on the sine
bench::say "model on a $sine_cycles-cycle sine in $sine_samples samples, comparator noise [format %.0f [expr {max($noise_group, $noise_boundary) * 1e6}]] uV rms from .noise"
set codes [model::sine $folder $params $sine_samples $sine_cycles $sine_amplitude $seed]
bench::say "SNDR includes a comparator noise estimate from .noise"

bench::figure hold_cpu_s $hold_cpu
bench::figure ramp_cpu_s $ramp_cpu
bench::figure ramp_points $ramp_points
bench::figure ramp_cycles $ramp_cycles
bench::figure transition_rms_lsb [measure::rms $differences]
bench::figure sndr_db [spectrum::sndr $codes $sine_cycles]
