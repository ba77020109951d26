# Comparator transition bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]

set period 4e-9
set lsb 0.01875
set vdd [bench::setting vdd]
set temp [bench::setting temp]
set lead 2
set tail 3
set ramp_steps 65
set ramp_spacing 0.5e-3

# Thirty-five comparators, each on its own input
set comparators {}
for {set k 1} {$k <= 32} {incr k} {
    lappend comparators g$k
}
lappend comparators b8 b16 b24

proc threshold {name} {
    global lsb
    return [expr {([string range $name 1 end] - 16) * $lsb}]
}

proc ramp {steps spacing} {
    set values {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend values [expr {($i - ($steps - 1) / 2) * $spacing}]
    }
    return $values
}

# The measurement ramp, and the two trim ramps of every comparator at once
set ramps(ramp) [ramp $ramp_steps $ramp_spacing]
set ramps(coarse) [trim::offsets coarse]
set ramps(fine) [trim::offsets fine]

proc staircase_source {scale} {
    global lead tail period ramps
    set values [concat [lrepeat $lead [lindex $ramps($scale) 0]] $ramps($scale) [lrepeat $tail [lindex $ramps($scale) end]]]
    set points {}
    foreach {t v} [bench::staircase $values $period 50e-12] {
        lappend points $t "{k$scale*[format %.6g [expr {$v / 2}]]}"
    }
    return "pwl($points)"
}

proc rail {name} {
    if {[string index $name 0] eq "b"} {
        return bp[string range $name 1 end]
    }
    return $name
}

# Inputs through the track-and-hold's source impedance into a share of its hold capacitance
set inputs {}
foreach name $comparators {
    set half [format %.6g [expr {[threshold $name] / 2}]]
    append inputs "vthp_$name thp_$name ramp_p $half\nrp_$name thp_$name hp_$name 100\ncp_$name hp_$name 0 8f\n"
    append inputs "vthn_$name ramp_n thn_$name $half\nrn_$name thn_$name hn_$name 100\ncn_$name hn_$name 0 8f\n"
}

set taps {}
for {set k 1} {$k <= 31} {incr k} {
    lappend taps t$k
}
proc tap {k} {
    if {$k == 0} {return refn}
    if {$k == 32} {return refp}
    return t$k
}
set groups ""
for {set q 0} {$q < 4} {incr q} {
    set hp {}; set hn {}; set tp {}; set tn {}; set g {}
    for {set k [expr {8 * $q + 1}]} {$k <= 8 * $q + 8} {incr k} {
        lappend hp hp_g$k; lappend hn hn_g$k; lappend tp [tap $k]; lappend tn [tap [expr {32 - $k}]]; lappend g g$k
    }
    append groups "xgroup$q $hp $hn $tp $tn pbias gclk$q $g vdda vddl 0 group\n"
}

set deck "* Aurgate comparator transitions
[bench::includes]
.param vsup=1.2 kcoarse=0 kfine=0 kramp=0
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
xclock clk track trackb hold capture strobe vddc 0 clock_buffer
xth cm cm track trackb th_p th_n vdda 0 track_hold

* common ramps around 0.2 V, then each comparator's own threshold
vcm cm 0 0.2
vcoarsep coarse_p cm [staircase_source coarse]
vfinep fine_p coarse_p [staircase_source fine]
vrampp ramp0_p fine_p [staircase_source ramp]
vguardp ramp_p ramp0_p {kguard/2}
vcoarsen cm coarse_n [staircase_source coarse]
vfinen coarse_n fine_n [staircase_source fine]
vrampn fine_n ramp0_n [staircase_source ramp]
vguardn ramp0_n ramp_n {kguard/2}
$inputs
* pins, with every group clocked
[trim::pin_sources]
vgate gate_en 0 0

xladder refp refn $taps tra trb 0 ref_ladder
xbias vdda 0 pbias bias
xdetector hp_b8 hn_b8 hp_b16 hn_b16 hp_b24 hn_b24 t8 t16 t24 pbias [trim::pins] tra trb
+ hold gate_en bp8 bn8 bp16 bn16 bp24 bn24 gclk0 gclk1 gclk2 gclk3 vdda vddl 0 detector
$groups
.end
"

# Read each comparator's rail at the capture edge of every ramp cycle
proc ramp_decisions {session names pass supply} {
    global lead tail period ramps
    set steps [llength $ramps($pass)]
    set cycles [expr {$lead + $steps + $tail}]
    bench::send $session "[trim::waveform_commands k$pass]\nreset\ntran 20p [expr {$cycles * $period}] 0 50p"
    set commands {}
    foreach name $names {
        for {set i 0} {$i < $steps} {incr i} {
            set n [expr {$lead + $i}]
            lappend commands "meas tran ${name}_$i find v([rail $name]) at=[expr {$n * $period + 4.1e-9}]"
        }
    }
    set output [bench::send $session [join $commands \n]]
    set result [dict create]
    foreach name $names {
        set decisions {}
        for {set i 0} {$i < $steps} {incr i} {
            lappend decisions [expr {[measure::value_of $output ${name}_$i] > $supply / 2 ? 1 : 0}]
        }
        dict set result $name $decisions
    }
    return $result
}

proc trim_transitions {session pass} {
    set offsets [dict create]
    dict for {name decisions} [ramp_decisions $session {b8 b16 b24} $pass 1.2] {
        set boundary [string range $name 1 end]
        dict set offsets $boundary [trim::edge_offset $boundary $pass $decisions]
    }
    return $offsets
}

set trim::waveforms {kcoarse kfine kramp}
set session [bench::open_session transitions $deck]
bench::send $session "save [join [lmap name $comparators {string cat v( [rail $name] )}]]"

# Trim at 1.2 V and 27 C
set trim [trim::run $session trim_transitions]
set guard [trim::guard $session xdetector]

# One ramp around every threshold at the corner
bench::say "ramping all 35 comparators at $vdd V, $temp C"
bench::send $session "alterparam vsup=$vdd\noption temp=$temp"
set edges [dict create]
dict for {name decisions} [ramp_decisions $session $comparators ramp $vdd] {
    dict set edges $name [expr {[threshold $name] + [measure::transition $ramps(ramp) $decisions]}]
}
trim::compare_guard $guard [trim::guard $session xdetector]
set usage [bench::send $session "rusage totaltime"]
bench::close_session $session
if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $usage -> seconds]} {
    bench::figure cpu_s $seconds
}

# Figures
set group_offsets {}
for {set k 1} {$k <= 32} {incr k} {
    lappend group_offsets [expr {([dict get $edges g$k] - [threshold g$k]) * 1e3}]
}
set code_edges [measure::code_edges $edges]
set dnl [measure::dnl $code_edges]
bench::figure dnl_lsb [measure::worst_high $dnl]
bench::figure dnl_lsb [measure::worst_low $dnl]
bench::figure missing_codes [measure::missing_codes $code_edges]
foreach name {b8 b16 b24} {
    bench::figure boundary_offset_mv [expr {([dict get $edges $name] - [threshold $name]) * 1e3}]
}
bench::figure untrimmed_offset_rms_mv [measure::rms [dict values [dict get $trim before]]]
bench::figure comparator_sigma_mv [measure::sigma $group_offsets]
