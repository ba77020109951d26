# Model and runner tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests model]
source [file join $root tests harness.tcl]

proc line_count {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return [llength [split $text \n]]
}

file delete -force $scratch
file mkdir $scratch

if {[catch {
    source [file join $root scripts model.tcl]
    source [file join $root scripts measure.tcl]
} message]} {
    report 0 "load scripts/model.tcl and scripts/measure.tcl" $message
    finish
}

# Stimulus and reference quantiser

set pi [expr {acos(-1)}]
set lsb 0.01875
set period 4e-9

proc sine_input {n samples cycles amplitude {aperture 0.0}} {
    global pi period
    set omega [expr {2 * $pi * $cycles / ($samples * $period)}]
    set angle [expr {$omega * ($n * $period + $aperture) + $pi / $samples}]
    return [list [expr {$amplitude * sin($angle)}] [expr {$amplitude * $omega * cos($angle)}]]
}

proc ideal_code {vin} {
    global lsb
    return [expr {min(max(int(floor($vin / $lsb)) + 16, 0), 31)}]
}

# Count the samples whose code differs from the expected one
proc mismatches {codes expected} {
    set count 0
    foreach code $codes reference $expected {
        if {$reference ne "skip" && $code != $reference} {
            incr count
        }
    }
    return $count
}

# Write a variant of a case with one line replaced, added or removed
proc variant {name case pattern replacement} {
    global cases scratch
    set channel [open [file join $cases $case] r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line matching $pattern in $case"
    }
    set lines [lreplace $lines $index $index {*}$replacement]
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc write_inputs {name lines} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A ramp of 0.5 mV steps around a level, placed so that no step lands on a threshold
proc ramp_around {level {steps 33} {spacing 0.5e-3}} {
    set values {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend values [expr {$level + ($i - $steps / 2) * $spacing + 0.1e-3}]
    }
    return $values
}

# Parameter file

puts "parameter file"
set ideal [file join $cases model_ideal.txt]
check "ideal file resolution" {dict get [model::read_parameters $ideal] resolution} 5
check "ideal file thresholds" {dict size [dict get [model::read_parameters $ideal] threshold]} 32
check "ideal file threshold 1" {dict get [model::read_parameters $ideal] threshold 1} -0.28125
check "ideal file boundaries" {dict keys [dict get [model::read_parameters $ideal] boundary]} {8 16 24}
check "decision table sorted" \
    {lmap entry [dict get [model::read_parameters [variant unsorted.txt model_ideal.txt {^decision 1e-9 } {"decision 0.5 20e-12" "decision 1e-9 10e-12"}]] decision] {
        format "%g %g" {*}$entry
    }} {{1e-09 1e-11} {0.5 2e-11} {1 1e-11}}
check_error "missing key" {model::read_parameters [file join $cases model_missing_key.txt]} "*lacks strobe_s*"
check_error "duplicate key" {model::read_parameters [file join $cases model_duplicate.txt]} "*noise_v is given twice*"
check_error "garbled number" {model::read_parameters [file join $cases model_garbled.txt]} "*not a finite number*"
check_error "unknown key" {model::read_parameters [variant unknown.txt model_ideal.txt {^noise_v} {"noise_v 0" "jitter_s 1e-12"}]} "*unknown key*"
check_error "wrong value count" {model::read_parameters [variant count.txt model_ideal.txt {^hold_group} {"hold_group 0"}]} "*needs 2 values*"
check_error "missing threshold" {model::read_parameters [variant no_threshold.txt model_ideal.txt {^threshold 7 } {}]} "*no threshold for comparator 7*"
check_error "threshold twice" {model::read_parameters [variant threshold_twice.txt model_ideal.txt {^threshold 7 } {"threshold 7 -0.16875" "threshold 7 -0.16"}]} "*threshold 7 is given twice*"
check_error "comparator 33" {model::read_parameters [variant threshold_33.txt model_ideal.txt {^threshold 32 } {"threshold 32 0.3" "threshold 33 0.32"}]} "*comparator must be an integer*"
check_error "missing trim" {model::read_parameters [variant no_trim.txt model_ideal.txt {^trim 16 } {}]} "*no trim line for boundary 16*"
check_error "trim word 8" {model::read_parameters [variant trim_8.txt model_ideal.txt {^trim 16 } {"trim 16 8"}]} "*trim word must be an integer*"
check_error "boundary off a group edge" {model::read_parameters [variant boundary_12.txt model_ideal.txt {^boundary 16 } {"boundary 12 0 4 0"}]} "*not a multiple of 8*"
check_error "one decision line" {model::read_parameters [variant one_decision.txt model_ideal.txt {^decision 1 } {}]} "*needs 2 to 1024 lines*"
check_error "zero overdrive" {model::read_parameters [variant zero_overdrive.txt model_ideal.txt {^decision 1 } {"decision 0 1e-11"}]} "*must be positive*"
check_error "group size that splits no range" {model::read_parameters [variant group_32.txt model_ideal.txt {^group_size} {"group_size 32"}]} "*two groups or more*"
check_error "no file" {model::read_parameters [file join $cases model_absent.txt]} "*no parameter file*"

# Ramp mode

puts "ramp mode"
set offsets [file join $cases model_offsets.txt]
set inputs [write_inputs offsets_inputs.txt [list \
    "g1 [ramp_around -0.28125]" \
    "g5 [ramp_around -0.20625]" \
    "g20 [ramp_around 0.075]" \
    "b8 [ramp_around -0.15]" \
    "b16 [ramp_around 0.0]"]]
if {[catch {model::ramp $scratch $offsets $inputs} decisions]} {
    report 0 "ramp with known offsets" $decisions
    set decisions {}
}
set transitions [dict create]
foreach {name level offset} {g1 -0.28125 0.0 g5 -0.20625 0.003 g20 0.075 -0.002 b8 -0.15 -0.00625 b16 0.0 0.00525} {
    if {[catch {measure::transition [ramp_around $level] [dict get $decisions $name]} transition]} {
        report 0 "transition of $name" $transition
        continue
    }
    dict set transitions $name $transition
    check_near "transition of $name at [expr {$offset * 1e3}] mV" {expr {$transition - $level}} $offset 0.26e-3
}
if {[dict size $transitions] == 5} {
    check_true "positive offset of g5 is above its ideal threshold" {[dict get $transitions g5] > -0.20625} \
        "transition [dict get $transitions g5]"
    check_true "negative offset of g20 is below its ideal threshold" {[dict get $transitions g20] < 0.075} \
        "transition [dict get $transitions g20]"
    check_true "trim word below word0 lowers boundary 8" {[dict get $transitions b8] < -0.15} \
        "transition [dict get $transitions b8]"
}
check "ramp decisions written" {line_count [file join $scratch ramp_decisions.txt]} 5

# Boundary 16 of the slow table decides by capture only from 0.162 mV up
set late [file join $cases model_late.txt]
set fine_ramp [ramp_around -0.00001 41 0.05e-3]
set inputs [write_inputs late_inputs.txt [list "b16 $fine_ramp" "g16 $fine_ramp"]]
if {[catch {model::ramp $scratch $late $inputs} decisions]} {
    report 0 "ramp with slow boundary latches" $decisions
} else {
    set capture_overdrive [expr {1e-3 * exp(-0.75 / 1.9 * log(100.0))}]
    check_near "slow boundary transition at [format %.3f [expr {$capture_overdrive * 1e3}]] mV, below the table" \
        {measure::transition $fine_ramp [dict get $decisions b16]} $capture_overdrive 0.026e-3
    check_near "group comparator beside it at 0 mV" {measure::transition $fine_ramp [dict get $decisions g16]} 0.0 0.026e-3
}

check_error "ramp input of an unknown comparator" \
    {model::ramp $scratch $offsets [write_inputs bad_name.txt [list "g33 [ramp_around 0.0]"]]} "*no comparator named*"
check_error "ramp input given twice" \
    {model::ramp $scratch $offsets [write_inputs twice.txt [list "g5 [ramp_around 0.0]" "g5 [ramp_around 0.0]"]]} "*given twice*"
check_error "ramp inputs of unequal length" \
    {model::ramp $scratch $offsets [write_inputs unequal.txt [list "g5 [ramp_around 0.0]" "g6 [ramp_around 0.0 31]"]]} "*has 31 inputs*"
check_error "ramp input not a number" \
    {model::ramp $scratch $offsets [write_inputs garbled.txt [list "g5 0.1 0.2 O.3"]]} "*not a finite number*"
check_error "ramp without inputs" \
    {model::ramp $scratch $offsets [write_inputs empty.txt {}]} "*holds no inputs*"

# Sine mode

puts "sine mode"
set samples 4096
set cycles 999
set amplitude 0.3

proc sine_codes {case {seed 1}} {
    global scratch cases samples cycles amplitude
    return [model::sine $scratch [file join $cases $case] $samples $cycles $amplitude $seed]
}

set expected {}
for {set n 0} {$n < $samples} {incr n} {
    lappend expected [ideal_code [lindex [sine_input $n $samples $cycles $amplitude] 0]]
}
if {[catch {sine_codes model_ideal.txt} codes]} {
    report 0 "ideal quantiser" $codes
} else {
    check "ideal quantiser matches the ideal code on every sample" {mismatches $codes $expected} 0
    check_near "ideal quantiser SNDR" {model::sndr $codes $cycles} 31.64 0.5
    check_near "ideal quantiser SNDR against 6.02 N + 1.76" {model::sndr $codes $cycles} [expr {6.02 * 5 + 1.76}] 0.5
    check "sine codes written" {line_count [file join $scratch sine_codes.txt]} $samples
}

if {[catch {sine_codes model_ladder_centre.txt} codes]} {
    report 0 "centre ladder segment at a quarter width" $codes
} else {
    check_near "centre ladder segment at a quarter width" {model::sndr $codes $cycles} 25.21 0.5
}

if {[catch {sine_codes model_ideal_6bit.txt} codes]} {
    report 0 "ideal 6-bit quantiser" $codes
} else {
    check_near "ideal 6-bit quantiser SNDR" {model::sndr $codes $cycles} 37.70 0.5
    check "6-bit codes reach 63" {tcl::mathfunc::max {*}$codes} 63
}

# A late boundary gives its own code, except in a band around the strobe's overdrive of 11.3 mV
if {[catch {sine_codes model_late.txt} codes]} {
    report 0 "late boundaries" $codes
} else {
    set expected {}
    set example -1
    for {set n 0} {$n < $samples} {incr n} {
        set vin [lindex [sine_input $n $samples $cycles $amplitude] 0]
        set reference [ideal_code $vin]
        foreach boundary {8 16 24} {
            set overdrive [expr {abs($vin - ($boundary - 16) * $lsb)}]
            if {$overdrive < 11.0e-3} {
                set reference $boundary
            } elseif {$overdrive < 11.6e-3} {
                set reference skip
            }
        }
        if {$example < 0 && $vin > -10e-3 && $vin < -1e-3} {
            set example $n
        }
        lappend expected $reference
    }
    check "late boundaries give their own code near them and the ideal code elsewhere" {mismatches $codes $expected} 0
    check "sample $example, held at [format %.2f [expr {[lindex [sine_input $example $samples $cycles $amplitude] 0] * 1e3}]] mV, gives boundary code 16" \
        {lindex $codes $example} 16
}

# Hold offset and gain, preamp lag and aperture on one record
if {[catch {sine_codes model_held.txt} codes]} {
    report 0 "held-input errors" $codes
} else {
    set expected {}
    for {set n 0} {$n < $samples} {incr n} {
        lassign [sine_input $n $samples $cycles $amplitude 50e-12] vin slope
        set held [expr {$vin + 0.004 - 0.02 * $vin - $slope * 100e-12 * exp(-1.0)}]
        set nearest [expr {abs($held / $lsb - round($held / $lsb)) * $lsb}]
        lappend expected [expr {$nearest < 1e-6 ? "skip" : [ideal_code $held]}]
    }
    check "held-input errors move every code as their equation says" {mismatches $codes $expected} 0
}

# Comparator noise
if {[catch {list [sine_codes model_noise.txt 11] [sine_codes model_noise.txt 11] [sine_codes model_noise.txt 12]} records]} {
    report 0 "comparator noise" $records
} else {
    lassign $records first again other
    check "same seed gives the same codes" {expr {$first eq $again}} 1
    check_true "another seed gives other codes" {$first ne $other} "the records are equal"
    check_true "5 mV of noise lowers the SNDR by 1 dB or more" {[model::sndr $first $cycles] < 30.64} \
        "SNDR [model::sndr $first $cycles] dB"
}

check_error "cycles at half the samples" {model::sine $scratch $ideal 4096 2048 0.3 1} "*cycle count*"
check_error "amplitude not a number" {model::sine $scratch $ideal 4096 999 0.3V 1} "*amplitude*"
check_error "seed not an integer" {model::sine $scratch $ideal 4096 999 0.3 1.5} "*seed*"
check_error "model stops on boundary lines missing for its build" \
    {model::simulate $scratch [dict replace [model::read_parameters $ideal] group_size 4] sine \
        [file join $scratch mixed.txt] {+samples=16 +cycles=3 +amplitude=0.3 +seed=1}} "*sine run failed*"

finish
