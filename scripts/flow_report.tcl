#!/usr/bin/env tclsh
# Logic flow figures

namespace eval flow_report {
    variable run ihp-sg13g2/aurgate_logic/base
    variable corners {slow fast}
}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Routing violations left by the detailed router, from its log and its DRC report
proc flow_report::route_violations {log drc} {
    set finish [string first {[INFO DRT-0198] Complete detail routing.} $log]
    if {$finish < 0} {
        error "the detailed route log does not reach the end of routing"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} \
        [string range $log 0 $finish]]
    if {[llength $counts] == 0} {
        error "the detailed route log gives no violation count"
    }
    set count [lindex $counts end]

    # Every line of the DRC report must belong to a listed violation
    set listed 0
    foreach line [split $drc \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {![regexp {^\s*$|^\s+srcs:|^\s+bbox = \(.*\) on Layer \S+$} $line]} {
            error "unreadable line in the DRC report: '$line'"
        }
    }
    if {$listed != $count} {
        error "the DRC report lists $listed violations and the detailed route log $count"
    }
    return $count
}

# Nets that break the antenna rule in the final check
proc flow_report::antenna_violations {log} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $log]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "the final check log gives no antenna count"
    }
    return [lindex $nets end]
}

# Worst setup and hold slack over the corners
proc flow_report::slacks {text} {
    variable corners
    set found [dict create]
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $found $section]} {
                error "the timing report has two sections for $corner $check"
            }
            dict set found $section {}
        } elseif {[regexp {^\s*$|^Group\s+Slack$|^-+$} $line]} {
            continue
        } elseif {$section ne {} && [regexp {^(\S.*\S)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
            dict lappend found $section $slack
        } else {
            error "unreadable line in the timing report: '$line'"
        }
    }

    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $found [list $corner $check]]} {
                error "the timing report has no $check check at $corner"
            }
            set values [dict get $found [list $corner $check]]
            if {[llength $values] == 0} {
                error "the timing report has no $check paths at $corner"
            }
            foreach value $values {
                if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                    dict set worst $check $value
                }
            }
        }
    }
    return $worst
}

# Read every figure of one flow run
proc flow_report::figures {work} {
    variable run
    set route [route_violations [read_text $work/logs/$run/5_2_route.log] \
        [read_text $work/reports/$run/5_route_drc.rpt]]
    set antenna [antenna_violations [read_text $work/final_checks.log]]
    set worst [slacks [read_text $work/final_timing.rpt]]
    return [dict create violations [expr {$route + $antenna}] \
        setup_slack_ns [dict get $worst setup] hold_slack_ns [dict get $worst hold]]
}

proc flow_report::print {figures} {
    puts "violations = [dict get $figures violations]"
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/flow"}]
    if {[catch {flow_report::figures $work} figures]} {
        puts stderr "flow_report: $figures"
        exit 1
    }
    flow_report::print $figures
}
