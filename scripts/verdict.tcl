# Verdict of one signoff run, read from the last line of its log
#
# Usage: tclsh scripts/verdict.tcl LOG
# Exits 0 when the last line is SIGNOFF PASS or SIGNOFF OPEN (every open item is
# in signoff/pending), and 1 for anything else: FAIL, ERROR, a missing or empty log,
# or a last line that is not a verdict.

proc verdict_ok {line} {
    return [regexp {^SIGNOFF (PASS|OPEN)( |$)} $line]
}

proc last_line {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    return [lindex $lines end]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/verdict.tcl LOG"
        exit 2
    }
    set log [lindex $argv 0]
    if {![file readable $log]} {
        puts "verdict: no log $log"
        exit 1
    }
    set line [last_line $log]
    if {![verdict_ok $line]} {
        puts "verdict: $log ended in '$line'"
        exit 1
    }
    exit 0
}
