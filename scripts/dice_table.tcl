# Convert dice results table

source [file join [file dirname [info script]] tables.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/dice_table.tcl RUN_FOLDER RESULTS"
    exit 2
}
lassign $argv folder results

# Read every convert run, failed ones included
set rows [tables::dice_rows [file join $folder spec convert]]
file mkdir [file dirname $results]
set handle [open $results w]
puts -nonewline $handle [tables::dice_table $rows]
close $handle

set failed 0
foreach row $rows {
    puts [format "dice: %-10s seed %-4s sine %s  %s" [dict get $row corner] [dict get $row seed] \
        [dict get $row sine] [dict get $row result]]
    if {[string match failed* [dict get $row result]]} {
        incr failed
    }
}
puts "dice: wrote $results"
if {$failed} {
    puts "dice: $failed of [llength $rows] runs gave no result"
    exit 1
}
