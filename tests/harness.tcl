# Test harness

set passed 0
set failed 0

proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
    flush stdout
}

proc check {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        report 0 $name "error: $result"
    } else {
        report [expr {$result eq $expected}] $name "got \"$result\", expected \"$expected\""
    }
}

# Compare a number or a list of numbers, each within the tolerance
proc check_near {name script expected {tolerance 1e-6}} {
    if {[catch {uplevel 1 $script} result]} {
        report 0 $name "error: $result"
        return
    }
    if {[llength $result] != [llength $expected]} {
        report 0 $name "got [llength $result] values, expected [llength $expected]"
        return
    }
    set ok 1
    foreach value $result reference $expected {
        if {![string is double -strict $value] || abs($value - $reference) > $tolerance} {
            set ok 0
        }
    }
    report $ok $name "got \"$result\", expected \"$expected\" within $tolerance"
}

proc check_true {name script detail} {
    if {[catch {uplevel 1 [list expr $script]} result]} {
        report 0 $name "error: $result"
    } else {
        report [expr {$result ? 1 : 0}] $name $detail
    }
}

# Pass when the script fails with a message matching the glob pattern
proc check_error {name script {pattern *}} {
    if {[catch {uplevel 1 $script} result]} {
        report [string match $pattern $result] $name "raised \"$result\", expected \"$pattern\""
    } else {
        report 0 $name "no error raised, returned \"$result\""
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
