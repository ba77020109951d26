# Bench and trim helper tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts converter.tcl]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

proc raises {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name (no error)"
    }
}

proc near {a b {tolerance 1e-12}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Staircase: each value holds for a cycle and changes at the next cycle start
set points [bench::staircase {1.0 2.0 4.0} 4e-9 50e-12]
check "staircase starts at the first value" {[lindex $points 0] == 0 && [lindex $points 1] == 1.0}
check "staircase steps at the cycle start" {[near [lindex $points 2] 4e-9] && [lindex $points 3] == 1.0}
check "staircase reaches the new value after the edge" {[near [lindex $points 4] 4.05e-9] && [lindex $points 5] == 2.0}
check "staircase third step is at 8 ns" {[near [lindex $points 6] 8e-9] && [lindex $points 9] == 4.0}
check "staircase has two points a step" {[llength $points] == 10}

# Trim step and code-to-shift mapping, code c moving the threshold by (c - 3.5) steps
check "code 4 is half a step up" {[near [trim::shift_mv 4] [expr {$trim::step_mv / 2}]]}
check "code 0 is 3.5 steps down" {[near [trim::shift_mv 0] [expr {-3.5 * $trim::step_mv}]]}
check "input held half a step above the threshold" {[near [trim::hold_offset] [expr {$trim::step_mv / 2 * 1e-3}] 1e-15]}
set saved $trim::step_mv
set trim::step_mv 3.0
check "held input follows the step" {[near [trim::hold_offset] 1.5e-3 1e-15]}
set trim::step_mv $saved
check "boundary 8 is 8 LSB below zero" {[near [trim::threshold 8] -0.15]}
check "boundary 24 is 8 LSB above zero" {[near [trim::threshold 24] 0.15]}

# Word stepping on the shared input, one boundary after the other for nine cycles each
set schedule [trim::sequential_schedule 2]
check "boundary 8 window starts after the lead" {[dict get $schedule 8] == 2}
check "boundary 16 window starts nine cycles later" {[dict get $schedule 16] == 11}
check "boundary 24 window starts nine more cycles later" {[dict get $schedule 24] == 20}
check "stepping ends after 27 cycles of windows" {[trim::schedule_end $schedule] == 29}
check "code 0 of boundary 16 follows its settling cycle" {[trim::code_cycle $schedule 16 0] == 12}
check "code 7 of boundary 24 is the last window cycle" {[trim::code_cycle $schedule 24 7] == 28}
check "word at code 0 while the input settles" {[trim::stepped_code $schedule 16 11] == 0}
check "word at code 5 in its cycle" {[trim::stepped_code $schedule 16 17] == 5}
check "word untrimmed before its window" {[trim::stepped_code $schedule 16 10] == 4}
check "word untrimmed after its window" {[trim::stepped_code $schedule 16 20] == 4}
set levels [trim::staircase $schedule 32]
check "input at zero during the lead" {[lindex $levels 1] == 0.0}
check "input half a step above boundary 8" {[near [lindex $levels 2] [expr {-0.15 + [trim::hold_offset]}]]}
check "input half a step above boundary 16 at its code 7" {[near [lindex $levels [trim::code_cycle $schedule 16 7]] [trim::hold_offset]]}
check "input half a step above boundary 24 in the tail" {[near [lindex $levels 31] [expr {0.15 + [trim::hold_offset]}]]}

# Every boundary at once on its own input
set together [trim::parallel_schedule 2]
check "parallel windows start together" {[lsort -unique [dict values $together]] eq {2}}
check "parallel stepping ends after one window" {[trim::schedule_end $together] == 11}

# Trim pins carrying each bit of the stepped word in its cycle, most significant bit on pin 2
proc pin_level {text pin t} {
    if {![regexp -line "^vs$pin \\S+ \\S+ pwl\\((.*)\\)$" $text -> points]} {
        error "no stepped source for $pin"
    }
    return [converter::pwl_value [string map {"{ktrim*vsup}" 1} $points] $t]
}
set text [trim::pin_sources $schedule 32]
set bits_ok 1
foreach cycle {12 13 14 15 16 17 18 19 5 25} {
    set code [trim::stepped_code $schedule 16 $cycle]
    set t [expr {($cycle + 0.5) * 4e-9}]
    set word [expr {4 * [pin_level $text t16_2 $t] + 2 * [pin_level $text t16_1 $t] + [pin_level $text t16_0 $t]}]
    if {$word != $code} {
        set bits_ok 0
    }
}
check "stepped pins carry each code in its cycle" {$bits_ok}
check "static pins without a schedule" {![string match *pwl* [trim::pin_sources]]}

# Sample and read times: the code of sample n leaves the register two capture edges later
check "sample 0 at the falling clock edge" {[near [trim::sample_time 0] 1.025e-9]}
check "sample 3 read 9 ns after its sample" {[near [expr {[trim::read_time 3] - [trim::sample_time 3]}] 8.975e-9]}

# Trim word bits, offset binary, most significant first
check "code 4 is 100" {[trim::bits 4] eq {1 0 0}}
check "code 3 is 011" {[trim::bits 3] eq {0 1 1}}
check "code 6 is 110" {[trim::bits 6] eq {1 1 0}}

# Picking from word-stepped decisions of a comparator with a known offset.
# The threshold is offset + shift(code), and the input sits half a step above zero offset.
proc stepped_decisions {offset_mv} {
    set decisions {}
    for {set code 0} {$code < 8} {incr code} {
        lappend decisions [expr {$trim::step_mv / 2 > $offset_mv + [trim::shift_mv $code] ? 1 : 0}]
    }
    return $decisions
}
set said {}
proc bench::say {message} {
    lappend ::said $message
}
set residual_ok 1
foreach offset {-6.5 -5.0 -1.3 -0.2 0.0 0.4 1.9 5.0 8.0} {
    set code [dict get [trim::pick [dict create 8 [stepped_decisions $offset]]] 8]
    if {abs($offset + [trim::shift_mv $code]) > $trim::step_mv / 2 + 1e-9} {
        set residual_ok 0
    }
}
check "picked code leaves at most half a step, offsets of either sign" {$residual_ok}
check "+5 mV picks code 1" {[dict get [trim::pick [dict create 8 [stepped_decisions 5.0]]] 8] == 1}
check "-5 mV picks code 6" {[dict get [trim::pick [dict create 8 [stepped_decisions -5.0]]] 8] == 6}
check "no message within range" {[llength $said] == 0}
set codes [trim::pick [dict create 16 [stepped_decisions 12.0] 24 [stepped_decisions -12.0]]]
check "+12 mV stops at code 0" {[dict get $codes 16] == 0}
check "-12 mV stops at code 7" {[dict get $codes 24] == 7}
check "each trim out of range is reported" {[llength $said] == 2
    && [string match "*boundary 16*no code high*code 0*" [lindex $said 0]]
    && [string match "*boundary 24*every code high*code 7*" [lindex $said 1]]}
raises "picking from a garbled decision fails" {trim::pick [dict create 8 {1 1 x 0 0 0 0 0}]}
raises "picking from too few decisions fails" {trim::pick [dict create 8 {1 1 0}]}

# Guard operating points, one a boundary on the shared input and one for all on separate inputs
set shared [trim::guard_commands xcore.xdetector]
set own [trim::guard_commands xdetector own]
check "shared-input guard takes three operating points" {[regexp -all -line {^op$} $shared] == 3}
check "shared-input guard holds boundary 24 at its threshold" {[string match "*alterparam kguard=0.15*" $shared]}
check "separate-input guard takes one operating point at zero" {[regexp -all -line {^op$} $own] == 1 && [string match "*alterparam kguard=0\n*" $own]}
check "separate-input guard prints every boundary" {[regexp -all -line {^print guard(8|16|24)$} $own] == 3}
check "guard sets the temperature after its reset" {[string first "reset\noption temp=27\nop" $own] >= 0}

# Guard: a move under 10 uV passes, over it fails, in either direction
proc bench::figure {name value} {}
check "guard passes an unchanged die" {![catch {trim::compare_guard {0.1 0.2 0.3} {0.1 0.2 0.3}}]}
check "guard passes a 9 uV move" {![catch {trim::compare_guard {0.1 0.2 0.3} {0.1 0.200009 0.3}}]}
raises "guard fails an 11 uV rise" {trim::compare_guard {0.1 0.2 0.3} {0.1 0.2 0.300011}}
raises "guard fails an 11 uV fall" {trim::compare_guard {0.1 0.2 0.3} {0.099989 0.2 0.3}}

# Sine record up to a zero crossing after its last sample, then the falling cases
set record [converter::record 1]
set falling [dict get $record falling]
set lsb 0.01875
check "64 sine samples and 12 falling cases" {[llength [dict get $record samples]] == 76 && [llength $falling] == 12}
check "falling cases follow the sine samples" {[lindex $falling 0] > [lindex [dict get $record samples] 63]}
check "record runs three cycles past its last sample" {[dict get $record cycles] == [lindex $falling end] + 4}
set t [trim::sample_time 20]
check "record follows the 61 MHz sine" \
    {[near [converter::record_value $record $t] [expr {0.3 * sin(2 * acos(-1) * 999.0 / 4096 / 4e-9 * ($t - 8e-9))}] 1e-9]}
set last [trim::sample_time 65]
check "sine still running half a nanosecond after its last sample" {abs([converter::record_value $record [expr {$last + 0.5e-9}]]) > 0.01}
check "sine stopped before the falling cases" {abs([converter::record_value $record [expr {[lindex $falling 0] * 4e-9 - 1e-9}]]) < 1e-9}
set stop [lindex [dict get $record sources] 1 3]
check "sine stops without a step" {abs([converter::record_value $record $stop]) < 1e-6
    && abs([converter::record_value $record [expr {$stop - 1e-12}]]) < 1e-3}

# Falling cases 0.5 to 1.5 LSB below each boundary, falling at 0.115 V/ns through the aperture range
set landing_ok 1
set slope_ok 1
set codes_seen {}
foreach n $falling boundary {8 8 8 8 16 16 16 16 24 24 24 24} {
    set t [trim::sample_time $n]
    set below [expr {([trim::threshold $boundary] - [converter::record_value $record $t]) / $lsb}]
    if {$below < 0.5 - 1e-6 || $below > 1.5 + 1e-6} {
        set landing_ok 0
    }
    foreach delay {-0.5e-9 0.0 0.45e-9} {
        set early [converter::record_value $record [expr {$t + $delay}]]
        set late [converter::record_value $record [expr {$t + $delay + 50e-12}]]
        if {abs(($early - $late) / 50e-12 - 0.115e9) > 0.001e9} {
            set slope_ok 0
        }
    }
    lappend codes_seen [measure::ideal_code [converter::record_value $record $t]]
}
check "falling cases land 0.5 to 1.5 LSB below their boundary" {$landing_ok}
check "falling cases fall at 0.115 V/ns across the aperture range" {$slope_ok}
check "falling cases read one and two codes below each boundary" {$codes_seen eq {7 7 6 6 15 15 14 14 23 23 22 22}}
check "input back at zero after the falling cases" {abs([converter::record_value $record [expr {([lindex $falling end] + 1.5) * 4e-9}]]) < 1e-9}

# Ramp record
set ramp [converter::record 0]
check "ramp of 128 samples" {[llength [dict get $ramp samples]] == 128 && [dict get $ramp cycles] == 133}
check "ramp starts at -0.31 V" {[near [converter::record_value $ramp 8e-9] -0.31 1e-12]}
check "ramp rises through zero at its middle" {[near [converter::record_value $ramp [expr {(2 + 64) * 4e-9}]] 0.0 1e-12]}

# Deck sources against the formula in ngspice, both sides together making the differential value
proc simulated {record times} {
    set folder [file join $::root build tests record_sources]
    file mkdir $folder
    set lines [list "* record sources" ".param krec=1" "vgroundn n0 0 0"]
    set index 0
    foreach text [converter::record_sources $record krec] {
        lappend lines "vp$index p[expr {$index + 1}] p$index $text" "vn$index n$index n[expr {$index + 1}] $text"
        incr index
    }
    lappend lines "vgroundp p0 0 0" "rp p$index 0 1meg" "rn n$index 0 1meg" ".control" \
        "tran 10p [expr {[dict get $record cycles] * 4e-9}] 0 10p"
    set names {}
    foreach t $times {
        lappend lines "meas tran top[llength $names] find v(p$index) at=$t" "meas tran bottom[llength $names] find v(n$index) at=$t"
        lappend names [llength $names]
    }
    lappend lines ".endc" ".end"
    set handle [open [file join $folder record.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec ngspice -b [file join $folder record.sp] 2>@1]
    return [lmap name $names {expr {[measure::value_of $output top$name] - [measure::value_of $output bottom$name]}}]
}
foreach name {record ramp} {
    set times {}
    foreach n [dict get [set $name] samples] {
        foreach delay {-0.5e-9 0.0 0.3e-9} {
            lappend times [expr {[trim::sample_time $n] + $delay}]
        }
    }
    if {[catch {simulated [set $name] $times} values]} {
        check "ngspice runs the $name sources ($values)" 0
        continue
    }
    set worst 0.0
    foreach t $times value $values {
        set worst [expr {max($worst, abs($value - [converter::record_value [set $name] $t]))}]
    }
    check "ngspice's $name sources equal the formula within 10 uV at every sample" {$worst < 10e-6}
}

# Solver options and cost lines
check "KLU without XSPICE" {"option klu" in [converter::solver 0] && "option xtrtol=7" ni [converter::solver 0]}
check "truncation tolerance restored with XSPICE" {"option xtrtol=7" in [converter::solver 1]}
check "transient cost read" {[converter::usage "Transient analysis time = 107.595\nTransient timepoints = 3778\n"] eq {107.595 3778}}
raises "transient cost missing fails" {converter::usage "Transient analysis time = 107.595\n"}
raises "transient cost garbled fails" {converter::usage "Transient analysis time = fast\nTransient timepoints = many\n"}

# Typical header of the same die: the library sections change, the seed and the rest stay
set fast_header "* fast sample 3
.lib /kit/cornerMOSlv.lib mos_ff_mismatch
.lib /kit/cornerMOShv.lib mos_ff_mismatch
.lib /kit/cornerRES.lib res_bcs_mismatch
.lib /kit/cornerCAP.lib cap_bcs_mismatch
.lib /kit/cornerHBT.lib hbt_bcs_mismatch
.lib /kit/cornerDIO.lib dio_ff
.include /kit/sg13g2_bondpad.lib
.option seed=3
.temp 85
.param vdd=1.32"
set typical [bench::typical_header_text $fast_header]
check "fast transistors become typical, mismatch kept" {[string first ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" $typical] >= 0}
check "fast high-voltage transistors become typical" {[string first ".lib /kit/cornerMOShv.lib mos_tt_mismatch\n" $typical] >= 0}
check "best-case resistors become typical" {[string first ".lib /kit/cornerRES.lib res_typ_mismatch\n" $typical] >= 0}
check "best-case capacitors become typical" {[string first ".lib /kit/cornerCAP.lib cap_typ_mismatch\n" $typical] >= 0}
check "best-case bipolars become typical" {[string first ".lib /kit/cornerHBT.lib hbt_typ_mismatch\n" $typical] >= 0}
check "fast diodes become typical" {[string first ".lib /kit/cornerDIO.lib dio_tt\n" $typical] >= 0}
check "no corner section is left" {![regexp {_(ff|bcs)} $typical]}
check "the seed is kept" {[string first ".option seed=3\n" $typical] >= 0}
check "the other lines are kept" {[string first ".include /kit/sg13g2_bondpad.lib\n.option seed=3\n.temp 85\n.param vdd=1.32" $typical] >= 0}
set slow_header [string map {mos_ff mos_ss res_bcs res_wcs cap_bcs cap_wcs hbt_bcs hbt_wcs dio_ff dio_ss} $fast_header]
check "slow transistors and worst-case passives become typical" {[bench::typical_header_text $slow_header] eq $typical}
set nominal [string map {_mismatch ""} $fast_header]
check "a header without mismatch stays without it" {[string first ".lib /kit/cornerMOSlv.lib mos_tt\n" [bench::typical_header_text $nominal]] >= 0}
raises "an unknown library section fails" {bench::typical_header_text [string map {mos_ff_mismatch mos_xx_mismatch} $fast_header]}
raises "a header without transistors fails" {bench::typical_header_text [regsub -all -line {^.*cornerMOS.*$} $fast_header ""]}
raises "a header without resistors fails" {bench::typical_header_text [regsub -all -line {^.*cornerRES.*$} $fast_header ""]}
raises "an empty header fails" {bench::typical_header_text ""}

# Simulator errors end a bench
raises "a missing setting fails" {bench::setting no_such_setting_here}
check "a default serves when unset" {[bench::setting no_such_setting_here 7] == 7}

# A run log and its stderr, read as a bench reads them
proc checked_run {log errors} {
    set folder [file join [file dirname [file normalize [info script]]] .. build test_bench]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    foreach {suffix text} [list log $log err $errors] {
        set handle [open [file join $folder run.$suffix] w]
        puts -nonewline $handle $text
        close $handle
    }
    return [bench::check_log run 0 ""]
}
check "a clean run log is returned" {[checked_run "code = 3\n" ""] eq "code = 3\n"}
raises "a cosimulation file that did not open fails" {checked_run "code = 0\n" "build/logic/aurgate_logic_cosim.vvp: Unable to open input file.\n"}
raises "a cosimulator with no ports fails" {checked_run "Message: Warning: mismatched XSPICE/co-simulator input counts: 41/0.\n" ""}
raises "a singular matrix fails" {checked_run "Warning: singular matrix:  check node x\n" ""}
raises "an error line fails" {checked_run "code = 0\nError: no such vector code\n" ""}
set stepping "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xcore.t22\n\nNote: Dynamic gmin stepping completed\n"
check "a singular matrix inside a completed gmin stepping passes" {[checked_run "${stepping}code = 3\n" ""] eq "${stepping}code = 3\n"}
check "the same stepping on stderr passes" {[checked_run "code = 3\n" $stepping] eq "code = 3\n"}
raises "a singular matrix in a gmin stepping that never completes fails" {checked_run "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\ncode = 3\n" ""}
raises "a singular matrix after a completed gmin stepping fails" {checked_run "${stepping}Warning: singular matrix:  check node y\n" ""}
raises "a failed gmin stepping with a singular matrix fails" {checked_run "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\nWarning: Dynamic gmin stepping failed\nNote: Dynamic gmin stepping completed\n" ""}
raises "a second stepping that never completes fails" {checked_run "${stepping}Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node z\n" ""}
raises "an error inside a completed stepping fails" {checked_run "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\nError: timestep too small\nNote: Dynamic gmin stepping completed\n" ""}

raises "an error line on stderr fails" {checked_run "code = 0\n" "  ERROR: model not found\n"}
check "a word that only begins with Error passes" {[checked_run "Errors_seen = 0\n" ""] eq "Errors_seen = 0\n"}

# The logic in d_cosim names its Icarus file relative to the project root, and only there
set scratch [file join [pwd] build test_bench_includes]
file delete -force $scratch
file mkdir $scratch
foreach {name text} {header "* header\n" netlist "* no cells\n"} {
    set handle [open [file join $scratch $name.spice] w]
    puts -nonewline $handle $text
    close $handle
    set ::env(SIGNOFF_[string toupper $name]) [file join $scratch $name.spice]
}
set here [pwd]
cd $root
set text [bench::includes logic_cosim]
check "the logic names its Icarus file relative to the root" \
    {[string first {sim_args=["build/logic/aurgate_logic_cosim.vvp"]} $text] >= 0}
check "the logic's file path holds no capital letter" {![regexp {sim_args=\["[^"]*[A-Z]} $text]}
cd $scratch
raises "the logic from another folder fails" {bench::includes logic_cosim}
check "the levels without the logic include from another folder" {[string length [bench::includes]] > 0}
cd $here

# The same deck on the typical header, written into the run folder
set handle [open $::env(SIGNOFF_HEADER) w]
puts -nonewline $handle $fast_header
close $handle
set ::env(SIGNOFF_DIR) $scratch
set deck "* deck\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\nr1 a 0 1\n.end\n"
set moved [bench::on_typical $deck]
set written [file join $scratch typical_header.spice]
check "the deck includes the typical header in place of the corner's" \
    {$moved eq "* deck\n.include $written\n.include $::env(SIGNOFF_NETLIST)\nr1 a 0 1\n.end\n"}
set handle [open $written]
set text [read $handle]
close $handle
check "the typical header is written into the run folder" {$text eq $typical}
raises "a deck without the kit header fails" {bench::on_typical "* deck\nr1 a 0 1\n.end\n"}
unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
file delete -force $scratch

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
