#!/usr/bin/env tclsh
# Logic flow report tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc case {name} {
    global cases
    return [flow_report::read_text [file join $cases $name]]
}

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: $result"
        incr failed
    } elseif {$result ne $expected} {
        puts "FAIL $name: got '$result', expected '$expected'"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: no error, got '$result'"
        incr failed
    } elseif {![string match $pattern $result]} {
        puts "FAIL $name: error '$result' does not match '$pattern'"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

# Routing violations
check "clean route log and empty DRC report give 0" {
    flow_report::route_violations [case flow_route_clean.log] [case flow_drc_clean.rpt]
} 0
check "route that ends with 14 of 74 left gives 14" {
    flow_report::route_violations [case flow_route_dirty.log] [case flow_drc_dirty.rpt]
} 14
check_error "route log cut before the end fails" {
    flow_report::route_violations [case flow_route_unfinished.log] [case flow_drc_dirty.rpt]
} "*does not reach the end*"
check_error "DRC report that disagrees with the log fails" {
    flow_report::route_violations [case flow_route_clean.log] [case flow_drc_dirty.rpt]
} "*lists 14 violations*log 0*"
check_error "garbled DRC report fails" {
    flow_report::route_violations [case flow_route_dirty.log] [case flow_drc_garbled.rpt]
} "*unreadable line*"
check_error "missing DRC report fails" {
    flow_report::read_text [file join $cases flow_drc_none.rpt]
} "*is missing"

# Antenna violations
check "clean final check gives 0" {
    flow_report::antenna_violations [case flow_checks_clean.log]
} 0
check "3 antenna nets give 3, not the 4 pins" {
    flow_report::antenna_violations [case flow_checks_antenna.log]
} 3
check_error "final check log without a count fails" {
    flow_report::antenna_violations [case flow_checks_failed.log]
} "*no antenna count*"

# Worst slacks over the corners
check "known report gives the slow corner's slacks" {
    flow_report::slacks [case flow_timing.rpt]
} {setup 0.1252 hold 0.1148}
check "worse fast corner wins, with its sign" {
    flow_report::slacks [case flow_timing_fast_worse.rpt]
} {setup -0.0420 hold 0.0310}
check_error "report without the fast corner fails" {
    flow_report::slacks [case flow_timing_no_fast.rpt]
} "*no setup check at fast*"
check_error "section without paths fails" {
    flow_report::slacks [case flow_timing_no_paths.rpt]
} "*unreadable line*No paths found.*"
check_error "garbled slack fails" {
    flow_report::slacks [case flow_timing_garbled.rpt]
} "*unreadable line*O.1326*"
check_error "empty timing report fails" {
    flow_report::slacks ""
} "*no setup check at slow*"

# Lay out a run folder from the cases
proc make_run {folder route drc checks timing} {
    global cases
    set run $flow_report::run
    file delete -force $folder
    file mkdir $folder/logs/$run $folder/reports/$run
    foreach {name target} [list $route logs/$run/5_2_route.log $drc reports/$run/5_route_drc.rpt \
            $checks final_checks.log $timing final_timing.rpt] {
        if {$name ne {}} {
            file copy $cases/$name $folder/$target
        }
    }
}

# Run the script on whole folders
set folder [file join $root build tests flow_run]
make_run $folder flow_route_dirty.log flow_drc_dirty.rpt flow_checks_antenna.log flow_timing_fast_worse.rpt
check "script adds routing and antenna violations and prints the worst slacks" {
    exec tclsh [file join $root scripts flow_report.tcl] $folder
} "violations = 17\nsetup_slack_ns = -0.0420\nhold_slack_ns = 0.0310"

make_run $folder flow_route_clean.log flow_drc_clean.rpt flow_checks_clean.log {}
check_error "script fails without a timing report" {
    exec tclsh [file join $root scripts flow_report.tcl] $folder
} "*final_timing.rpt is missing*"
file delete -force $folder

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
