# Production trim parser tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts production_trim.tcl]
source $script
source [file join $root tests harness.tcl]

# Pass when the script fails with a message matching the regular expression
proc check_error {name script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        report 0 $name "no error, returned \"$result\""
    } else {
        report [regexp -- $pattern $result] $name "message \"$result\" does not match \"$pattern\""
    }
}

proc case {name} {
    global cases
    return [file join $cases production_trim_$name.txt]
}

proc logs {args} {
    return [lmap name $args {production_trim::read_log [case $name]}]
}

# Run the trim target's command line, returning its exit status and output
proc command_line {args} {
    global script
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        return [list [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}] $output]
    }
    return [list 0 $output]
}

set good {b8_words0to3 b8_words4to7 b16 b24}
set scratch [file join $root build tests production_trim]
file delete -force $scratch
file mkdir $scratch

# Read known transitions
if {[catch {production_trim::collect [logs {*}$good]} transitions]} {
    report 0 "read the good logs" $transitions
    finish
}
check_near "boundary 8 transitions, two logs merged" {dict values [dict get $transitions 8]} \
    {-156.11 -153.65 -150.19 -149.73 -145.27 -143.81 -141.35 -137.89} 0.0005
check_near "boundary 16 transitions" {dict values [dict get $transitions 16]} \
    {-11.11 -9.65 -6.19 -3.73 -2.27 1.19 3.65 6.11} 0.0005
check_near "boundary 24 transitions" {dict values [dict get $transitions 24]} \
    {149.89 152.35 154.81 157.27 159.73 162.19 164.65 167.11} 0.0005

# Check the picked words and their transitions
set results [production_trim::results $transitions]
check "picked words" {lmap boundary {8 16 24} {dict get $results $boundary word}} {2 5 0}
check_near "transitions before trim at word 4" \
    {lmap boundary {8 16 24} {dict get $results $boundary before}} {-145.27 -2.27 159.73} 0.0005
check_near "transitions after trim" \
    {lmap boundary {8 16 24} {dict get $results $boundary after}} {-150.19 1.19 149.89} 0.0005
check "ideal thresholds" {lmap boundary {8 16 24} {dict get $results $boundary threshold}} \
    {-150.0 0.0 150.0}

# Pick the nearer of unequal candidates, in both orders
check "nearer word below the threshold" {production_trim::pick {2 -150.19 3 -149.73} -150} 2
check "nearer word above the threshold" {production_trim::pick {2 -150.27 3 -149.81} -150} 3
check "nearer word listed last" {production_trim::pick {3 -149.73 2 -150.19} -150} 2
check "nearer word listed first" {production_trim::pick {3 -149.81 2 -150.27} -150} 3
check "a far word never wins" {production_trim::pick {0 -160.0 7 -139.0 4 -148.5} -150} 4
check "equal distances give the lower word" {production_trim::pick {5 1.25 4 -1.25} 0} 4
check_error "no candidates" {production_trim::pick {} 0} {no transitions}

# Pair each input with the B read two cycles later. Read with no latency, this ramp would switch two levels later.
set paired "boundary 16\nlatency 2\ncycle word input_mv B16
0 - -2.0 0\n1 0 -2.0 0\n2 0 -1.0 0\n3 0 0.0 0\n4 0 1.0 0\n5 0 2.0 1\n6 - 2.0 1\n7 - 2.0 1\nend\n"
set ramps [production_trim::ramps [production_trim::parse_log $paired paired]]
check "inputs paired with B two cycles later" {dict get $ramps 0} \
    {{1 -2.0 0} {2 -1.0 0} {3 0.0 1} {4 1.0 1} {5 2.0 1}}
check_near "transition midway between the last low and the next level" \
    {production_trim::transition 16 0 [dict get $ramps 0]} -0.5
check_near "a late noisy low moves the transition to the last low" \
    {production_trim::transition 16 0 {{0 -1.0 0} {1 0.0 1} {2 1.0 0} {3 2.0 1}}} 1.5

# Reject bad ramps and logs
check_error "reversed ramp" {production_trim::collect [logs b8_words0to3 b8_words4to7 reversed b24]} \
    {boundary 16, word 0: the ramp does not rise}
check_error "truncated log" {logs truncated} {without its end line, so the log is truncated}
check_error "log whose tail of B reads is missing" {production_trim::collect [logs short_tail]} \
    {B8 read of cycle 36, due at cycle 38, is missing}
check_error "garbled line" {logs garbled} {line 46 holds input "O.23O", which is not a number}
check_error "missing log" {production_trim::read_log [case absent]} {does not exist}
check_error "missing words" {production_trim::collect [logs b8_words0to3 b16 b24]} \
    {boundary 8 has no ramp for word 4, 5, 6, 7}
check_error "missing boundary" {production_trim::collect [logs b8_words0to3 b8_words4to7 b16]} \
    {boundary 24 has no ramp}
check_error "word ramped twice" {production_trim::collect [logs {*}$good b8_words4to7]} \
    {word 4 of boundary 8 is ramped in more than one log}
check_error "no logs" {production_trim::collect {}} {no tester logs}
check_error "transition above the ramp" \
    {production_trim::transition 8 3 {{0 -152.0 0} {1 -151.0 0} {2 -150.0 0}}} {above the ramp}
check_error "transition below the ramp" \
    {production_trim::transition 8 3 {{0 -152.0 1} {1 -151.0 0} {2 -150.0 1}}} {below the ramp}
check_error "column line for another pin" \
    {production_trim::parse_log "boundary 8\nlatency 2\ncycle word input_mv B16\nend\n" wrong} \
    {expected column line}
check_error "skipped cycle" \
    {production_trim::parse_log "boundary 8\nlatency 2\ncycle word input_mv B8\n0 - 1.0 0\n2 - 1.0 0\nend\n" skip} \
    {line 5 should be cycle 1}
check_error "B read that is not 0 or 1" \
    {production_trim::parse_log "boundary 8\nlatency 2\ncycle word input_mv B8\n0 - 1.0 0.5\nend\n" half} \
    {not 0 or 1}
check_error "line after the end" \
    {production_trim::parse_log "boundary 8\nlatency 2\ncycle word input_mv B8\n0 - 1.0 0\nend\n1 - 1.0 0\n" late} \
    {follows the end line}

# Run the command line on good logs
set table [file join $scratch trim_table.txt]
lassign [command_line $table {*}[lmap name $good {case $name}]] status output
check "command line exits 0 on good logs" {set status} 0
set rows {}
if {[file exists $table]} {
    set handle [open $table]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\d} $line]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $handle
}
check "table rows: boundary, threshold, untrimmed word, before, word, after" {set rows} \
    {{8 -150.00 4 -145.27 2 -150.19} {16 0.00 4 -2.27 5 1.19} {24 150.00 4 159.73 0 149.89}}

# Run it on bad logs, which must leave no table, not even an old one
foreach {name bad} {reversed reversed truncated truncated garbled garbled} {
    set handle [open $table w]
    puts $handle "old table"
    close $handle
    set inputs [lmap log $good {expr {$log eq "b16" && $bad ne "truncated" ? [case $bad] :
        $log eq "b24" && $bad eq "truncated" ? [case $bad] : [case $log]}}]
    lassign [command_line $table {*}$inputs] status output
    check "command line fails on the $name log" {set status} 1
    check "no table after the $name log" {file exists $table} 0
    report [regexp {no table written} $output] "message for the $name log" "output \"$output\""
}
lassign [command_line $table] status output
check "command line without logs is a usage error" {set status} 2

finish
