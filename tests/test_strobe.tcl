# Strobe bench measures

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts strobe.tcl]

proc raises {name script} {
    if {[catch {uplevel 1 $script} result]} {
        report 1 $name ""
    } else {
        report 0 $name "no error, got \"$result\""
    }
}

# Crossings of a ramp from 0 to 1.2 V over 1 ns, starting at 1 ns
set times {0 1e-9 1.5e-9 2e-9 3e-9}
set values {0 0 0.6 1.2 1.2}
check_near "rising crossing at mid-supply" {strobe::crossing $times $values 0.6 rise 0} 1.5e-9 1e-15
check_near "crossing of a quarter of the supply" {strobe::crossing $times $values 0.3 rise 0} 1.25e-9 1e-15
check "a rising edge is no falling crossing" {strobe::crossing $times $values 0.6 fall 0} ""
check "no crossing after the start" {strobe::crossing $times $values 0.6 rise 2.5e-9} ""
set falling {1.2 1.2 0.6 0 0}
check_near "falling crossing" {strobe::crossing $times $falling 0.9 fall 0} 1.25e-9 1e-15
raises "unequal lists fail" {strobe::crossing {0 1} {0} 0.6 rise 0}
raises "an unknown direction fails" {strobe::crossing $times $values 0.6 up 0}

# Balance of a linear sweep, 3 V/V through zero at +2 mV
set sweep {-0.004 -0.002 0 0.002 0.004 0.006}
set output [lmap x $sweep {expr {3 * ($x - 0.002)}}]
check_near "balance of a rising output" {strobe::balance $sweep $output} 0.002 1e-12
check_near "balance of a falling output" {strobe::balance $sweep [lmap v $output {expr {-$v}}]} 0.002 1e-12
check_near "balance between points" {strobe::balance $sweep [lmap x $sweep {expr {$x + 0.001}}]} -0.001 1e-12
raises "no crossing fails" {strobe::balance $sweep {1 1 1 1 1 1}}
raises "two crossings fail" {strobe::balance $sweep {-1 1 -1 -1 -1 -1}}

# Gain of the same sweep, and of a falling one
check_near "gain of a rising output" {strobe::gain $sweep $output} 3.0 1e-9
check_near "gain of a falling output" {strobe::gain $sweep [lmap v $output {expr {-2 * $v}}]} -6.0 1e-9
raises "a sweep without span fails" {strobe::gain {0.001 0.001} {0.1 0.2}}
raises "unequal gain lists fail" {strobe::gain $sweep {1 2}}
raises "a garbled gain value fails" {strobe::gain {0 0.01} {0.1 nan}}

# Spares of one path: hold at 1 ns, boundaries at 1.5 and 1.8 ns, strobe at 2 ns, capture at
# 3 ns, group decision 0.5 ns after the strobe
set spare [strobe::path_spares 1e-9 {1.5e-9 1.8e-9} 2e-9 3e-9 0.5e-9]
check_near "early spare after the later boundary" {dict get $spare early_pct} 20.0 1e-9
check_near "early spare with the boundaries swapped" {dict get [strobe::path_spares 1e-9 {1.8e-9 1.5e-9} 2e-9 3e-9 0.5e-9] early_pct} 20.0 1e-9
check_near "late spare" {dict get $spare late_s} 0.5e-9 1e-15
check_near "late spare goes negative past capture" {dict get [strobe::path_spares 1e-9 {1.5e-9} 2e-9 3e-9 1.2e-9] late_s} -0.2e-9 1e-15
check "a fired path" {dict get $spare fired} 1
check "a strobe that never rose" {strobe::path_spares 1e-9 {1.5e-9} "" 3e-9 0.5e-9} "fired 0"
raises "a strobe before hold fails" {strobe::path_spares 1e-9 {1.5e-9} 0.9e-9 3e-9 0.5e-9}
raises "an undecided boundary fails" {strobe::path_spares 1e-9 {1.5e-9 ""} 2e-9 3e-9 0.5e-9}
raises "a garbled hold fails" {strobe::path_spares x {1.5e-9} 2e-9 3e-9 0.5e-9}
raises "a missing group delay fails" {strobe::path_spares 1e-9 {1.5e-9} 2e-9 3e-9 ""}
raises "a negative group delay fails" {strobe::path_spares 1e-9 {1.5e-9} 2e-9 3e-9 -0.5e-9}

# Worst of the paths, in both orders
set good [strobe::path_spares 1e-9 {1.5e-9} 2e-9 3e-9 0.5e-9]
set tight [strobe::path_spares 1e-9 {1.7e-9} 2e-9 3e-9 0.9e-9]
set lost [strobe::path_spares 1e-9 {1.5e-9} "" 3e-9 0.5e-9]
foreach {name order} [list "tight path last" [list $good $tight $lost] "tight path first" [list $lost $tight $good]] {
    set summary [strobe::summary $order]
    check_near "least early spare, $name" {dict get $summary early_pct} 30.0 1e-9
    check_near "least late spare, $name" {dict get $summary late_s} 0.1e-9 1e-15
    check "paths that never fired, $name" {dict get $summary unfired} 1
}
raises "no path fails" {strobe::summary {}}
check "no fired path gives no spare" {dict exists [strobe::summary [list $lost]] early_pct} 0

# Bisection keeps the upper half where the replica fired
check "bisection halves" {strobe::bisect {{0 0.1} {0 0.1}} {1 0}} {{0.05 0.1} {0 0.05}}
check "middles" {strobe::middles {{0 0.1} {0.02 0.04}}} {0.05 0.03}
raises "unequal decisions fail" {strobe::bisect {{0 0.1}} {1 0}}

# Replica offsets from the shifts: inputs of 56 mV, flips at 50, 56 and 62 mV
set margin [strobe::replica_margin {0.056 0.056 0.056} {0.050 0.056 0.062} {0 0.1125}]
check_near "mean offset" {dict get $margin mean} 0.0 1e-12
check_near "offset sigma" {dict get $margin sigma} 0.006 1e-12
check_near "margin in sigmas" {dict get $margin margin} [expr {0.056 / 0.006}] 1e-9
check_near "worst offset" {dict get $margin worst} 0.006 1e-12
set shifted [strobe::replica_margin {0.056 0.056 0.056} {0.040 0.046 0.052} {0 0.1125}]
check_near "a positive mean offset eats the margin" {dict get $shifted margin} [expr {(0.056 - 0.010) / 0.006}] 1e-9
raises "a flip at the end of the bracket fails" {strobe::replica_margin {0.056 0.056} {0.0001 0.05} {0 0.1125}}
raises "unequal lists fail" {strobe::replica_margin {0.056} {0.05 0.05} {0 0.1125}}

# Header with the mismatch section
set header ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=1\n.temp 85"
set mismatched [strobe::mismatch_header $header]
check "low-voltage MOS takes its mismatch section" {regexp -line {cornerMOSlv.lib mos_ss_mismatch$} $mismatched} 1
check "high-voltage MOS and resistors take theirs" {regexp -all -line {(MOShv.lib mos_ss|RES.lib res_wcs)_mismatch$} $mismatched} 2
check "diodes stay" {regexp -line {cornerDIO.lib dio_ss$} $mismatched} 1
check "a mismatch header stays as it is" {strobe::mismatch_header $mismatched} $mismatched
raises "a header without the MOS corner fails" {strobe::mismatch_header ".option seed=1"}
raises "a header without a seed fails" {strobe::mismatch_header ".lib /kit/cornerMOSlv.lib mos_tt"}

# Columns written by wrdata
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] strobe_test_[pid]]
file mkdir $folder
set path [file join $folder columns.data]
set handle [open $path w]
puts $handle " time v(a) v(b)\n 0.0 0.1 1.1\n 1e-9 0.2 1.0"
close $handle
set columns [strobe::read_wrdata $path {v(a) v(b)}]
check "times" {dict get $columns time} {0.0 1e-9}
check "second vector" {dict get $columns v(b)} {1.1 1.0}
set handle [open $path w]
puts $handle " 0.0 0.1\n 1e-9 0.2 1.0"
close $handle
raises "a short row fails" {strobe::read_wrdata $path {v(a) v(b)}}
set handle [open $path w]
puts $handle " 0.0 0.1 nan\n 1e-9 0.2 1.0"
close $handle
raises "a value that is no number fails" {strobe::read_wrdata $path {v(a) v(b)}}
raises "a missing file fails" {strobe::read_wrdata [file join $folder none.data] {v(a)}}
file delete -force $folder

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
