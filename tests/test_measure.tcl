# Measurement library tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]

if {[catch {source [file join $root scripts measure.tcl]} message]} {
    report 0 "load scripts/measure.tcl" $message
    finish
}
report [expr {[package provide aurgate_measure] eq "1.0"}] "package version" \
    "got \"[package provide aurgate_measure]\""

# Stimuli

set lsb 0.01875
set fs 250e6
set fin [expr {999.0 / 4096 * $fs}]

proc sine {t} {
    global fin
    return [expr {0.3 * sin(2 * acos(-1) * $fin * $t)}]
}

proc ramp {t} {
    return [expr {-0.3 + 0.6 * $t / (127 * 4e-9)}]
}

# Look up a piecewise-constant input given as {start level} pairs
proc steps {table t} {
    set level [lindex $table 0 1]
    foreach {start value} [concat {*}$table] {
        if {$t >= $start} {
            set level $value
        }
    }
    return $level
}

# Quantise a waveform ideally, reading it a fixed delay after each sample
proc quantise {vin count delay} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * 4e-9}]
        lappend samples [list $t [measure::ideal_code [{*}$vin [expr {$t + $delay}]]]]
    }
    return $samples
}

# Ideal code

check "ideal code at zero" {measure::ideal_code 0.0} 16
check "ideal code just below zero" {measure::ideal_code -1e-6} 15
check "ideal code inside code 20" {measure::ideal_code [expr {4.5 * $lsb}]} 20
check "ideal code clamps high" {measure::ideal_code 0.4} 31
check "ideal code clamps low" {measure::ideal_code -0.4} 0
check_error "ideal code rejects text" {measure::ideal_code abc}

# Code error on the coherent sine

set sine150 [quantise sine 64 150e-12]
check "sine, 150 ps, fitted worst" {dict get [measure::code_error $sine150 sine] worst} 0
check_near "sine, 150 ps, fitted aperture" {dict get [measure::code_error $sine150 sine] aperture} 150e-12 5e-12
check "sine, 150 ps, unfitted worst" {dict get [measure::code_error_at $sine150 sine 0] worst} 1

set sine400 [quantise sine 64 400e-12]
check "sine, 400 ps, unfitted worst" {dict get [measure::code_error_at $sine400 sine 0] worst} 3
check "sine, 400 ps, fitted worst" {dict get [measure::code_error $sine400 sine] worst} 0
check_near "sine, 400 ps, fitted aperture" {dict get [measure::code_error $sine400 sine] aperture} 400e-12 5e-12

set sine700 [quantise sine 64 700e-12]
check "sine, 700 ps, fitted worst" {dict get [measure::code_error $sine700 sine] worst} 0
check_near "sine, 700 ps, fitted aperture" {dict get [measure::code_error $sine700 sine] aperture} 700e-12 5e-12

set sine1300 [quantise sine 64 1300e-12]
check "sine, 1.3 ns, beyond the fit range" {expr {[dict get [measure::code_error $sine1300 sine] worst] >= 2}} 1
check_near "sine, 1.3 ns, aperture at range end" {dict get [measure::code_error $sine1300 sine] aperture} 1000e-12 1e-15

# Code error with the input ahead of the sample, a negative aperture delay

set sine_early [quantise sine 64 -150e-12]
check "sine, -150 ps, fitted worst" {dict get [measure::code_error $sine_early sine] worst} 0
# Every delay from -150 to -140 ps fits with no error, and the fit keeps the end nearest zero
check_near "sine, -150 ps, fitted aperture" {dict get [measure::code_error $sine_early sine] aperture} -145e-12 5.5e-12
check "sine, -150 ps, unfitted worst" {dict get [measure::code_error_at $sine_early sine 0] worst} 1
check "sine, -150 ps, fit limited to positive delays" \
    {expr {[dict get [measure::code_error $sine_early sine 0 0.5e-9] worst] > 0}} 1

set sine_late [quantise sine 64 -700e-12]
check "sine, -700 ps, beyond the fit range" {dict get [measure::code_error $sine_late sine] worst} 2
check_near "sine, -700 ps, aperture at range start" {dict get [measure::code_error $sine_late sine] aperture} -500e-12 5.5e-12

# Fits that tie go to the delay nearest zero, +d before -d
proc notch {t} {
    return [expr {abs($t) >= 97.5e-12 ? 0.025 : 0.0}]
}
check_near "aperture tie at plus and minus 100 ps" {dict get [measure::code_error {{0 17}} notch] aperture} 100e-12 1e-15
check_near "aperture tie, range below zero" \
    {dict get [measure::code_error {{0 16}} {steps {{0 0.0}}} -0.3e-9 -0.1e-9] aperture} -100e-12 1e-15
check_error "aperture range reversed" {measure::code_error {{0 16}} {steps {{0 0.0}}} 0.5e-9 -0.5e-9}
check_error "aperture range as text" {measure::code_error {{0 16}} {steps {{0 0.0}}} early 0.5e-9}
check_error "aperture range between grid points" {measure::code_error {{0 16}} {steps {{0 0.0}}} 1e-12 2e-12}

# Code error on the ramp

set ramp128 [quantise ramp 128 0]
check "ramp, ideal quantiser" {dict get [measure::code_error $ramp128 ramp] worst} 0
check "ramp, ideal quantiser aperture" {dict get [measure::code_error $ramp128 ramp] aperture} 0.0

set wrong [lindex $ramp128 40]
lset ramp128 40 1 [expr {[lindex $wrong 1] + 2}]
check "ramp, one code off by 2" {dict get [measure::code_error $ramp128 ramp] worst} 2
check "ramp, error sits on the bad sample" {lindex [dict get [measure::code_error $ramp128 ramp] errors] 40} 2

# Worst picking in code error

set flat {steps {{0 0.0}}}
check "worst of +1 then -2" {dict get [measure::code_error_at {{0 17} {1e-9 14}} $flat 0] worst} 2
check "worst of -2 then +1" {dict get [measure::code_error_at {{0 14} {1e-9 17}} $flat 0] worst} 2
check "worst of +2 then -1" {dict get [measure::code_error_at {{0 18} {1e-9 15}} $flat 0] worst} 2
check "signed errors" {dict get [measure::code_error_at {{0 18} {1e-9 15}} $flat 0] errors} {2 -1}

# Two samples 1 us apart, each on its own input, so every aperture range has a
# known error pair: {1 1} below 97.5 ps, {0 1} to 197.5 ps, then {1 0}.
proc twin {t} {
    if {$t < 0.5e-6} {
        return [steps {{0 0.0} {97.5e-12 0.025} {197.5e-12 0.0}} $t]
    }
    return [steps {{0 0.0} {1.0001975e-6 0.025}} $t]
}
set twin_samples {{0 17} {1e-6 17}}
check_near "aperture tie, smaller sum wins over smaller delay" \
    {dict get [measure::code_error $twin_samples twin] aperture} 100e-12 1e-15
check "aperture tie, worst kept" {dict get [measure::code_error $twin_samples twin] worst} 1

# Put the smaller sum first ({0 1}, then {1 1}, then {1 0}), so the earliest fit must stay
proc twin_reversed {t} {
    if {$t < 0.5e-6} {
        return [steps {{0 0.025} {97.5e-12 0.0}} $t]
    }
    return [steps {{0 0.0} {1.0001975e-6 0.025}} $t]
}
check_near "aperture tie, first of equal fits" \
    {dict get [measure::code_error $twin_samples twin_reversed] aperture} 0.0 1e-15

check_error "code error rejects a code of 32" {measure::code_error {{0 32}} $flat}
check_error "code error rejects no samples" {measure::code_error {} $flat}

# Transition

set ramp_mv {}
set decisions {}
for {set i 0} {$i < 49} {incr i} {
    set v [expr {-12.0 + 0.5 * $i}]
    lappend ramp_mv $v
    lappend decisions [expr {$v > 3.2}]
}
check_near "transition of a clean step" {measure::transition $ramp_mv $decisions} 3.25 1e-12
check_near "transition after a bubble" \
    {measure::transition {1 2 3 4 5 6 7} {0 0 1 0 0 1 1}} 5.5 1e-12
check_error "transition on a falling ramp" {measure::transition [lreverse $ramp_mv] $decisions}
check_error "transition with all zeros" {measure::transition {1 2 3} {0 0 0}}
check_error "transition with all ones" {measure::transition {1 2 3} {1 1 1}}
check_error "transition ending on zero" {measure::transition {1 2 3 4} {0 1 1 0}}
check_error "transition with unequal lengths" {measure::transition {1 2 3} {0 1}}
check_error "transition with a decision of 2" {measure::transition {1 2 3} {0 2 1}}

set falling_mv [lreverse $ramp_mv]
set falling_decisions [lreverse $decisions]
check_near "falling transition of a clean step" {measure::falling_transition $falling_mv $falling_decisions} 3.25 1e-12
check_near "falling transition of a step at -4.2 mV" \
    {measure::falling_transition $falling_mv [lmap v $falling_mv {expr {$v > -4.2}}]} -4.25 1e-12
check_near "falling transition after a bubble" \
    {measure::falling_transition {6 5 4 3 2 1} {1 1 0 1 0 0}} 2.5 1e-12
check_error "falling transition on a rising ramp" {measure::falling_transition $ramp_mv $decisions}
check_error "falling transition with all ones" {measure::falling_transition {3 2 1} {1 1 1}}
check_error "falling transition with all zeros" {measure::falling_transition {3 2 1} {0 0 0}}
check_error "falling transition ending on one" {measure::falling_transition {4 3 2 1} {1 0 0 1}}
check_error "falling transition with a decision of 2" {measure::falling_transition {3 2 1} {1 2 0}}
check_error "falling transition with a garbled ramp" {measure::falling_transition {3 x 1} {1 0 0}}

# Code edges and DNL

proc ideal_transitions {} {
    global lsb
    set trans {}
    for {set k 1} {$k <= 32} {incr k} {
        dict set trans g$k [expr {($k - 16) * $lsb}]
    }
    foreach k {8 16 24} {
        dict set trans b$k [dict get $trans g$k]
    }
    return $trans
}

set zeros [lrepeat 30 0.0]
set edges [measure::code_edges [ideal_transitions]]
check "edge count" {llength $edges} 31
check_near "ideal edges, DNL" {measure::dnl $edges} $zeros 1e-9
check "ideal edges, missing codes" {measure::missing_codes $edges} 0

set trans [ideal_transitions]
dict set trans b8 [expr {-8 * $lsb - 0.00875}]
check_near "boundary 8 low, edge follows it" {lindex [measure::code_edges $trans] 7} \
    [expr {-8 * $lsb - 0.00875}] 1e-12
dict set trans b16 0.005
check_near "boundary 16 high, edge stays on g16" {lindex [measure::code_edges $trans] 15} 0.0 1e-12
dict set trans g24 [expr {8 * $lsb + 0.002}]
dict set trans b24 [expr {8 * $lsb + 0.001}]
check_near "g24 above b24 by 1 mV" {lindex [measure::code_edges $trans] 23} [expr {8 * $lsb + 0.001}] 1e-12
dict set trans b24 [expr {8 * $lsb + 0.003}]
check_near "b24 above g24 by 1 mV" {lindex [measure::code_edges $trans] 23} [expr {8 * $lsb + 0.002}] 1e-12
check "g32 does not move an edge" {
    set shifted [ideal_transitions]
    dict set shifted g32 -1.0
    expr {[measure::code_edges $shifted] eq [measure::code_edges [ideal_transitions]]}
} 1
check_error "code edges without b16" {measure::code_edges [dict remove [ideal_transitions] b16]}

set swapped [ideal_transitions]
dict set swapped g10 [dict get [ideal_transitions] g11]
dict set swapped g11 [dict get [ideal_transitions] g10]
check "swapped edges 10 and 11, missing codes" {measure::missing_codes [measure::code_edges $swapped]} 1
check_near "swapped edges 10 and 11, DNL of codes 9 to 11" \
    {lrange [measure::dnl [measure::code_edges $swapped]] 8 10} {1.0 -2.0 1.0} 1e-9

set closed [ideal_transitions]
dict set closed g11 [dict get $closed g10]
check "code 10 of zero width, missing codes" {measure::missing_codes [measure::code_edges $closed]} 1

set wide [ideal_transitions]
dict set wide g13 [expr {(13 - 16 + 0.7) * $lsb}]
set wide_dnl [measure::dnl [measure::code_edges $wide]]
check_near "code 12 at 1.7 LSB" {lindex $wide_dnl 11} 0.7 1e-9
check_near "code 13 at 0.3 LSB" {lindex $wide_dnl 12} -0.7 1e-9
check_near "worst high DNL" {measure::worst_high $wide_dnl} 0.7 1e-9
check_near "worst low DNL" {measure::worst_low $wide_dnl} -0.7 1e-9

set stretched [lmap edge $edges {expr {2 * $edge}}]
check_near "DNL on a doubled scale" {measure::dnl $stretched} $zeros 1e-9
check_error "DNL of 30 edges" {measure::dnl [lrange $edges 1 end]}
check_error "DNL of reversed edges" {measure::dnl [lreverse $edges]}

# Worst picking and statistics

check "worst high, rising" {measure::worst_high {-0.3 0.1 0.5}} 0.5
check "worst high, falling" {measure::worst_high {0.5 0.1 -0.3}} 0.5
check "worst low, rising" {measure::worst_low {-0.3 0.1 0.5}} -0.3
check "worst low, falling" {measure::worst_low {0.5 0.1 -0.3}} -0.3
check_error "worst high of nothing" {measure::worst_high {}}
check_near "mean" {measure::mean {1 2 3 6}} 3.0 1e-12
check_near "rms" {measure::rms {3 -4 3 -4}} 3.5355339059327378 1e-12
check_near "sample sigma" {measure::sigma {2 4 4 4 5 5 7 9}} 2.1380899352993950 1e-12
check_error "sigma of one value" {measure::sigma {1.0}}
check_error "rms of nan" {measure::rms {1.0 nan}}

# Trim code

check "trim, +5 mV at 2.5 mV a step" {measure::trim_code 5 2.5} 2
check "trim, -5 mV at 2.5 mV a step" {measure::trim_code -5 2.5} 6
check "trim, +4 mV" {measure::trim_code 4 2.5} 2
check "trim, -4 mV" {measure::trim_code -4 2.5} 5
check "trim, +1 mV" {measure::trim_code 1 2.5} 3
check "trim, +100 mV clamps" {measure::trim_code 100 2.5} 0
check "trim, -100 mV clamps" {measure::trim_code -100 2.5} 7
check "trim, own mid code" {measure::trim_code 0 2.0 3 8} 3
check_error "trim, zero step" {measure::trim_code 5 0}
check_error "trim, negative step" {measure::trim_code 5 -2.5}
check_error "trim, text step" {measure::trim_code 5 fine}

# Stepped trim

check "stepped trim, high up to code 2" {dict get [measure::stepped_trim {1 1 1 0 0 0 0 0}] code} 2
check "stepped trim, in range" {dict get [measure::stepped_trim {1 1 1 0 0 0 0 0}] status} ok
check "stepped trim, high up to code 5" {dict get [measure::stepped_trim {1 1 1 1 1 1 0 0}] code} 5
check "stepped trim, only code 0 high" {dict get [measure::stepped_trim {1 0 0 0 0 0 0 0}] code} 0
check "stepped trim, only code 0 high is in range" {dict get [measure::stepped_trim {1 0 0 0 0 0 0 0}] status} ok
check "stepped trim, no code high" {measure::stepped_trim {0 0 0 0 0 0 0 0}} {code 0 status {no code high}}
check "stepped trim, every code high" {measure::stepped_trim {1 1 1 1 1 1 1 1}} {code 7 status {every code high}}
check "stepped trim, bubble" {measure::stepped_trim {1 1 0 1 0 0 0 0}} {code 3 status {not monotonic}}
check "stepped trim, rising decisions" {measure::stepped_trim {0 0 0 1 1 1 1 1}} {code 7 status {not monotonic}}
check "stepped trim, four codes" {dict get [measure::stepped_trim {1 1 0 0} 4] code} 1
check_error "stepped trim, seven decisions" {measure::stepped_trim {1 1 1 0 0 0 0}}
check_error "stepped trim, nine decisions" {measure::stepped_trim {1 1 1 0 0 0 0 0 0}}
check_error "stepped trim, no decisions" {measure::stepped_trim {}}
check_error "stepped trim, a decision of 2" {measure::stepped_trim {1 1 2 0 0 0 0 0}}
check_error "stepped trim, a decision as text" {measure::stepped_trim {1 1 high 0 0 0 0 0}}

# Power

set shares [measure::power_shares {VDDA {1.2 4.5e-3} REFN {0.05 -3e-4}}]
check_near "VDDA share" {dict get $shares VDDA} 5.4 1e-12
check_near "REFN share" {dict get $shares REFN} -0.015 1e-12
check_near "power total" {dict get $shares total} 5.385 1e-12
check_error "power with a nan current" {measure::power_shares {VDDA {1.2 nan}}}
check_error "power without supplies" {measure::power_shares {}}
check_near "bank ratio" {measure::bank_ratio 0.2 0.8} 25.0 1e-12
check_near "saving" {measure::saving 6.5 8.0} 18.75 1e-12
check_error "bank ratio with no ungated power" {measure::bank_ratio 0.2 0}

# Reading simulator output

set columns [measure::read_columns [file join $cases measure_good.dat] 4]
check "good file, column count" {llength $columns} 4
check "good file, row count" {llength [lindex $columns 1]} 6
check_near "good file, v(b) at 1.6 ns" {lindex $columns 3 5} 5.02646358e-03 1e-15
check_error "missing file" {measure::read_columns [file join $cases measure_absent.dat] 4}
check_error "empty file" {measure::read_columns [file join $cases measure_empty.dat] 4}
check_error "truncated row" {measure::read_columns [file join $cases measure_truncated.dat] 4}
check_error "nan field" {measure::read_columns [file join $cases measure_nan.dat] 4}
check_error "text field" {measure::read_columns [file join $cases measure_text.dat] 4}
check_error "too few rows" {measure::read_columns [file join $cases measure_good.dat] 4 7}
check_error "wrong column count" {measure::read_columns [file join $cases measure_good.dat] 2}

proc log_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

check_near "log value" {measure::value_of [log_text measure_good.log] x} 1.5 1e-12
check_near "log meas value printed twice" {measure::value_of [log_text measure_good.log] vmax} 0.9996179 1e-12
check_near "log negative value" {measure::value_of [log_text measure_good.log] vmin_lsb} -2.5 1e-12
check_error "log name absent" {measure::value_of [log_text measure_good.log] vmid}
check_error "log failed measure" {measure::value_of [log_text measure_failed.log] tcross}
check_near "log value beside a failed measure" {measure::value_of [log_text measure_failed.log] delay_ns} 1.183 1e-12
check_error "log two different values" {measure::value_of [log_text measure_twice.log] offset_mv}
check_error "log nan value" {measure::value_of [log_text measure_nan.log] gain}
check_true "log values of two names, in either order" {
    [dict get [measure::values_of [log_text measure_good.log] {x vmin_lsb}] vmin_lsb] == -2.5
    && [dict get [measure::values_of [log_text measure_good.log] {vmin_lsb x}] x] == 1.5
} "expected 1.5 and -2.5"
check_near "log values of a name in capitals" {dict get [measure::values_of [log_text measure_good.log] {X}] X} 1.5 1e-12
check_error "log values with one name absent" {measure::values_of [log_text measure_good.log] {x vmid}}
check_error "log values with one failed measure" {measure::values_of [log_text measure_failed.log] {delay_ns tcross}}
check_near "log values beside a failed measure" {dict get [measure::values_of [log_text measure_failed.log] {delay_ns}] delay_ns} 1.183 1e-12
check_error "log values with two different values" {measure::values_of [log_text measure_twice.log] {offset_mv}}
check_error "log values with a nan" {measure::values_of [log_text measure_nan.log] {gain}}
check_error "log values with the second meas of a line failed" \
    {measure::values_of "meas tran a when v(x)=1 meas tran b when v(y)=1 failed\nb = 1" {b}}
check_near "log values beside the same line" \
    {dict get [measure::values_of "a = 2\nmeas tran b when v(y)=1 failed" {a}] a} 2 1e-12


# Line fit, regeneration law, aperture and lag of the model bench
check_near "line through exact points" {measure::fit_line {-0.15 0 0.15} {-0.0057 0 0.0057}} {0 0.038} 1e-12
check_near "line with a falling gain" {measure::fit_line {-0.15 0 0.15} {0.0052 0.0004 -0.0044}} {0.0004 -0.032} 1e-12
check_near "line through unequal points in either order" {measure::fit_line {2 0 1} {7 1 4}} {1 3} 1e-12
check_error "line through one point" {measure::fit_line {1} {2}}
check_error "line with unequal lists" {measure::fit_line {1 2 3} {2 4}}
check_error "line at one x" {measure::fit_line {1 1} {2 3}}
check_error "line with text" {measure::fit_line {1 x} {2 3}}
set overdrives {0.5e-3 1e-3 2e-3 4e-3 8e-3}
set delays [lmap od $overdrives {expr {1.0e-9 - 50e-12 * log($od / 1e-3)}}]
check_near "regeneration law from exact points" {measure::regeneration $overdrives $delays} {1.0e-9 50e-12} 1e-18
check_near "regeneration law from reversed points" {measure::regeneration [lreverse $overdrives] [lreverse $delays]} {1.0e-9 50e-12} 1e-18
check_error "regeneration that speeds up at small overdrive" {measure::regeneration $overdrives [lreverse $delays]}
check_error "regeneration at zero overdrive" {measure::regeneration {0 1e-3} {1e-9 0.9e-9}}
check_near "aperture of 290 ps at 0.05 V/ns" {measure::aperture 0.0145 -0.0145 0.05e9 0} 290e-12 1e-18
check_near "aperture with 4% held gain" {measure::aperture 0.01508 -0.01508 0.05e9 0.04} 290e-12 1e-18
check_near "aperture of -100 ps, swapped ramps" {measure::aperture -0.005 0.005 0.05e9 0} -100e-12 1e-18
check_error "aperture at zero slope" {measure::aperture 0.01 -0.01 0 0}
check_near "lag of 20 ps at gain 2" {measure::lag 0.002 -0.002 0.002 -0.002 2 0.05e9} 20e-12 1e-18
check_near "no lag where the output follows" {measure::lag 0.002 -0.002 0.004 -0.004 2 0.05e9} 0 1e-18
check_near "negative lag where the output leads" {measure::lag 0.002 -0.002 0.006 -0.006 2 0.05e9} -20e-12 1e-18
check_error "lag at zero gain" {measure::lag 0.002 -0.002 0.002 -0.002 0 0.05e9}
check_error "lag with a missing value" {measure::lag 0.002 -0.002 0.002 -0.002 2}

finish
