# Comparator bank netlist, every comparator on its own input

namespace eval comparators {
    variable period 4e-9
    variable lsb 0.01875
    variable names {}
    for {set k 1} {$k <= 32} {incr k} {
        lappend names g$k
    }
    lappend names b8 b16 b24
}

proc comparators::threshold {name} {
    variable lsb
    return [expr {([string range $name 1 end] - 16) * $lsb}]
}

# Rail read for a comparator: bp for a boundary, which names its low rail bn itself
proc comparators::rail {name} {
    if {[string match bn* $name]} {
        return $name
    }
    if {[string index $name 0] eq "b"} {
        return bp[string range $name 1 end]
    }
    return $name
}

proc comparators::tap {k} {
    if {$k == 0} {return refn}
    if {$k == 32} {return refp}
    return t$k
}

# Preamp output nodes of each comparator, for the DC sweep and .noise
proc comparators::preamp_outputs {name} {
    switch -- $name {
        b8 {return {xdetector.xslice.opl xdetector.xslice.onl}}
        b16 {return {xdetector.xslice.oph xdetector.xslice.onh}}
        b24 {return {xdetector.op24 xdetector.on24}}
    }
    set k [string range $name 1 end]
    set group [expr {($k - 1) / 8}]
    set index [expr {($k - 1) % 8 + 1}]
    return [list xgroup$group.op$index xgroup$group.on$index]
}

# Common staircase of per-cycle values around zero, scaled by kramp
proc comparators::staircase_source {values} {
    variable period
    set points {}
    foreach {t v} [bench::staircase $values $period 50e-12] {
        lappend points $t "{kramp*[format %.6g [expr {$v / 2}]]}"
    }
    return "pwl([join $points])"
}

# Ramp of evenly spaced steps centred on zero
proc comparators::ramp {steps spacing} {
    set values {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend values [expr {($i - ($steps - 1) / 2) * $spacing}]
    }
    return $values
}

# Staircase of a ramp held at its first value for the lead cycles and at its last for the tail
proc comparators::ramp_source {ramp lead tail} {
    return [staircase_source [concat [lrepeat $lead [lindex $ramp 0]] $ramp [lrepeat $tail [lindex $ramp end]]]]
}

proc comparators::ramp_cycles {ramp lead} {
    set cycles {}
    for {set i 0} {$i < [llength $ramp]} {incr i} {
        lappend cycles [expr {$lead + $i}]
    }
    return $cycles
}

# A reset reloads the deck's temperature and drops option temp, so the temperature follows it
proc comparators::setup_commands {settings temperature} {
    return "[join [lmap setting $settings {string cat "alterparam " $setting}] \n]\nreset\noption temp=$temperature"
}

proc comparators::check_temperature {output temperature} {
    if {![regexp {TEMP = ([0-9.-]+)} $output -> used] || abs($used - $temperature) > 1e-6} {
        error "the analysis ran at [expr {[info exists used] ? "$used C" : "an unknown temperature"}], not $temperature C"
    }
}

# Rail of each comparator at the capture edge ending a cycle, as 0 or 1. Capture rises 3.1 to
# 3.3 ns after the switches open, so after the next cycle has begun, and the first rise 2 ns into
# a cycle is that cycle's own.
proc comparators::decision_commands {names cycles supply} {
    variable period
    set commands {}
    foreach name $names {
        foreach n $cycles {
            lappend commands "meas tran ${name}_$n find v([rail $name]) when v(capture)=[expr {$supply / 2.0}] rise=1 td=[expr {$n * $period + 2e-9}]"
        }
    }
    return [join $commands \n]
}

proc comparators::read_decisions {output names cycles supply} {
    set keys {}
    foreach name $names {
        foreach n $cycles {
            lappend keys ${name}_$n
        }
    }
    set values [measure::values_of $output $keys]
    set result [dict create]
    foreach name $names {
        dict set result $name [lmap n $cycles {expr {[dict get $values ${name}_$n] > $supply / 2 ? 1 : 0}}]
    }
    return $result
}

# Inputs through the track-and-hold's source impedance into a share of its hold capacitance
proc comparators::inputs {} {
    variable names
    set text ""
    foreach name $names {
        set half [format %.6g [expr {[threshold $name] / 2}]]
        append text "vthp_$name thp_$name ramp_p $half\nrp_$name thp_$name hp_$name 100\ncp_$name hp_$name 0 8f\n"
        append text "vthn_$name ramp_n thn_$name $half\nrn_$name thn_$name hn_$name 100\ncn_$name hn_$name 0 8f\n"
    }
    return $text
}

proc comparators::groups {} {
    set text ""
    for {set q 0} {$q < 4} {incr q} {
        set hp {}; set hn {}; set tp {}; set tn {}; set g {}
        for {set k [expr {8 * $q + 1}]} {$k <= 8 * $q + 8} {incr k} {
            lappend hp hp_g$k; lappend hn hn_g$k; lappend tp [tap $k]; lappend tn [tap [expr {32 - $k}]]; lappend g g$k
        }
        append text "xgroup$q $hp $hn $tp $tn pbias gclk$q $g vdda vddl 0 group\n"
    }
    return $text
}

# Whole deck. The guard adds kguard to every input; with sweep set it follows the node sweep
# instead, so that a DC sweep of vsweep moves every differential input at a fixed common mode.
proc comparators::deck {title staircase pins {sweep 0} {extra ""}} {
    variable period
    set taps {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend taps t$k
    }
    if {$sweep} {
        set guard_p "eguardp ramp_p ramp0_p sweep 0 0.5"
        set guard_n "eguardn ramp0_n ramp_n sweep 0 0.5\nvsweep sweep 0 dc 0 ac 1"
    } else {
        set guard_p "vguardp ramp_p ramp0_p {kguard/2}"
        set guard_n "vguardn ramp0_n ramp_n {kguard/2}"
    }
    return "* $title
[bench::includes]
.param vsup=1.2 ktrim=0 kramp=0
[trim::parameters]

* supplies
vdda vdda 0 {vsup}
vddc vddc 0 {vsup}
vddl vddl 0 {vsup}

* references through 2 ohm
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2

* clock, with the track-and-hold as the clock buffer's load
vclk clk_s 0 pulse({vsup} 0 1n 50p 50p 2.95n $period)
rclk clk_s clk 50
xclock clk track trackb hold capture vddc 0 clock_buffer
xth cm cm track trackb th_p th_n vdda 0 track_hold

* common ramps around 0.2 V, then each comparator's own threshold
vcm cm 0 0.2
vtrimp trim_p cm {ktrim*[format %.6g [expr {[trim::hold_offset] / 2}]]}
vrampp ramp0_p trim_p $staircase
$guard_p
vtrimn cm trim_n {ktrim*[format %.6g [expr {[trim::hold_offset] / 2}]]}
vrampn trim_n ramp0_n $staircase
$guard_n
[inputs]
* pins, with every group clocked
$pins
vgate gate_en 0 0

xladder refp refn $taps tra trb ts 0 ref_ladder
xbias vdda 0 refp pbias brep brep bias
xdetector hp_b8 hn_b8 hp_b16 hn_b16 hp_b24 hn_b24 t8 t16 t24 pbias [trim::pins] refp refn
+ hold gate_en bp8 bn8 bp16 bn16 bp24 bn24 gclk0 gclk1 gclk2 gclk3 vdda vddl 0 detector
[groups]
$extra.end
"
}

proc comparators::without_groups {deck} {
    return [string map [list [groups] ""] $deck]
}

# Set up and run one transient, returning its CPU seconds and time points
proc comparators::transient {session settings temperature cycles} {
    variable period
    bench::send $session [setup_commands $settings $temperature]
    set output [bench::send $session "tran 20p [expr {$cycles * $period}] 0 50p\n[converter::usage_commands]"]
    check_temperature $output $temperature
    return [converter::usage $output]
}

proc comparators::decisions {session names cycles supply} {
    return [read_decisions [bench::send $session [decision_commands $names $cycles $supply]] $names $cycles $supply]
}

# Transition of each comparator from its decisions on a rising ramp, as a differential input
proc comparators::transitions_of {decisions ramp} {
    set edges [dict create]
    dict for {name list} $decisions {
        dict set edges $name [expr {[threshold $name] + [measure::transition $ramp $list]}]
    }
    return $edges
}

proc comparators::ramp_transitions {session names ramp lead supply} {
    return [transitions_of [decisions $session $names [ramp_cycles $ramp $lead] $supply] $ramp]
}

proc comparators::report_usage {name usage cycles} {
    lassign $usage seconds points
    bench::figure ${name}_cpu_s $seconds
    bench::figure ${name}_points $points
    bench::figure ${name}_cycles $cycles
}

# Step the three words together at 1.2 V and 27 C, each boundary on its own input half a step
# above its threshold, and pick each code from its decisions
proc comparators::stepped_trim {session schedule cycles} {
    bench::say "trim at 1.2 V and 27 C, stepping the three words through their codes"
    set zero [dict create 8 0 16 0 24 0]
    set usage [transient $session [list vsup=1.2 ktrim=1 kramp=0 {*}[trim::word_settings $zero]] 27 $cycles]
    set words [dict create]
    foreach boundary $trim::boundaries {
        set steps {}
        for {set code 0} {$code < $trim::codes} {incr code} {
            lappend steps [trim::code_cycle $schedule $boundary $code]
        }
        dict set words $boundary [dict get [decisions $session b$boundary $steps 1.2] b$boundary]
    }
    set codes [trim::pick $words]
    dict for {boundary code} $codes {
        bench::say "boundary $boundary: decisions [join [dict get $words $boundary] {}] from code 0 up, code $code"
        bench::figure trim_code_b$boundary $code
    }
    report_usage trim $usage $cycles
    return $codes
}

# Hold the picked words, run the deck's ramp at the corner between two guards, and return the
# named comparators' decisions at the given cycles
proc comparators::trimmed_decisions {session codes names read cycles supply temperature} {
    bench::send $session [trim::apply_commands $codes]
    set guard [trim::guard $session xdetector own]
    set usage [transient $session [list vsup=$supply ktrim=0 kramp=1] $temperature $cycles]
    set result [decisions $session $names $read $supply]
    report_usage ramp $usage $cycles
    trim::compare_guard $guard [trim::guard $session xdetector own]
    return $result
}

# The same on a rising ramp, returning the named comparators' transitions
proc comparators::trimmed_ramp {session codes names ramp lead cycles supply temperature} {
    return [transitions_of [trimmed_decisions $session $codes $names [ramp_cycles $ramp $lead] $cycles $supply $temperature] $ramp]
}
