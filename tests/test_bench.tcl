# Bench and trim helper tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts trim.tcl]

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

# Trim ramps straddle each boundary symmetrically
set coarse [trim::offsets coarse]
check "coarse ramp has 21 steps" {[llength $coarse] == 21}
check "coarse ramp is centred" {[near [lindex $coarse 10] 0.0]}
check "coarse ramp spans 40 mV" {[near [expr {[lindex $coarse end] - [lindex $coarse 0]}] 40e-3 1e-15]}
check "fine ramp step is 1 mV" {[near [expr {[lindex [trim::offsets fine] 1] - [lindex [trim::offsets fine] 0]}] 1e-3 1e-15]}
check "boundary 8 is 8 LSB below zero" {[near [trim::threshold 8] -0.15]}
check "boundary 24 is 8 LSB above zero" {[near [trim::threshold 24] 0.15]}
check "ramp around boundary 16 starts 20 mV low" {[near [lindex [trim::ramp 16 coarse] 0] -20e-3 1e-15]}

# Whole-converter staircase: lead, three ramps, tail
set values [trim::staircase fine]
check "staircase length is lead, 39 steps and tail" {[llength $values] == 2 + 39 + 3}
check "boundary 16 ramp starts at its sample" {[near [lindex $values [trim::first_sample 16 fine]] -6e-3 1e-15]}
check "boundary 24 ramp ends 6 mV high" {[near [lindex $values [expr {[trim::first_sample 24 fine] + 12}]] 0.156 1e-12]}

# Sample and read times: the code of sample n leaves the register two capture edges later
check "sample 0 at the falling clock edge" {[near [trim::sample_time 0] 1.025e-9]}
check "sample 3 read 9 ns after its sample" {[near [expr {[trim::read_time 3] - [trim::sample_time 3]}] 8.975e-9]}

# Trim word bits, offset binary, most significant first
check "code 4 is 100" {[trim::bits 4] eq {1 0 0}}
check "code 3 is 011" {[trim::bits 3] eq {0 1 1}}
check "code 6 is 110" {[trim::bits 6] eq {1 1 0}}

# Edge offsets from pin decisions
proc bench::say {message} {}
set decisions {0 0 0 0 0 0 0 1 1 1 1 1 1}
check "transition between steps 6 and 7 of the fine ramp" {[near [trim::edge_offset 8 fine $decisions] 0.5 1e-9]}
set decisions {0 0 1 1 1 1 1 1 1 1 1 1 1}
check "low transition reads negative" {[near [trim::edge_offset 8 fine $decisions] -4.5 1e-9]}
check "a record with no one gives no offset" {[trim::edge_offset 8 fine [lrepeat 13 0]] eq ""}
check "a record with no zero gives no offset" {[trim::edge_offset 8 coarse [lrepeat 21 1]] eq ""}

# Guard: a move under 10 uV passes, over it fails, in either direction
proc bench::figure {name value} {}
check "guard passes an unchanged die" {![catch {trim::compare_guard {0.1 0.2 0.3} {0.1 0.2 0.3}}]}
check "guard passes a 9 uV move" {![catch {trim::compare_guard {0.1 0.2 0.3} {0.1 0.200009 0.3}}]}
raises "guard fails an 11 uV rise" {trim::compare_guard {0.1 0.2 0.3} {0.1 0.2 0.300011}}
raises "guard fails an 11 uV fall" {trim::compare_guard {0.1 0.2 0.3} {0.099989 0.2 0.3}}

# Simulator errors end a bench
raises "a missing setting fails" {bench::setting no_such_setting_here}
check "a default serves when unset" {[bench::setting no_such_setting_here 7] == 7}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
