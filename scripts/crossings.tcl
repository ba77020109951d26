# Block benches at the corner crossings

source [file join [file dirname [info script]] tables.tcl]

set simulate 1
if {[lindex $argv 0] eq "-table"} {
    set simulate 0
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/crossings.tcl ?-table? CONFIG FOLDER BENCH ..."
    exit 2
}
set benches [lassign $argv config folder]
set jobs [expr {[info exists env(CROSSING_JOBS)] ? $env(CROSSING_JOBS) : 2}]

proc say {message} {
    puts "crossings: $message"
    flush stdout
}

set corners [tables::corners_of $config]
set names {}
foreach corner $corners {
    lappend names [dict get $corner name]
}
say "[llength $benches] benches at [join $names {, }]"
file mkdir $folder

# Run each bench at every crossing, keeping going past a failure so that the table shows it
set failures 0
set sections {}
foreach bench $benches {
    set log [file join $folder $bench.log]
    set out [file join $folder $bench]
    set status 0
    if {$simulate} {
        say "running $bench"
        set status [catch {exec signoff sim $config $bench --corner [join $names ,] --samples 0 -j $jobs \
            --out $out |& tee $log >@ stdout 2>@ stderr}]
    }
    set output [expr {[file exists $log] ? [tables::read_file $log] : "no log of signoff sim"}]
    set summary [tables::sim_summary $output $bench $names]
    foreach name $names {
        if {![dict exists $summary status $name]} {
            dict set summary status $name "no run: [lindex [split [string trim $output] \n] end]"
        }
    }
    set failed [tables::crossing_failed $summary]
    if {$status || $failed} {
        incr failures
        say "$bench failed or missed a row"
    }
    lappend sections [tables::crossing_section $bench $corners $summary $out]
}

# Write the table, misses and failures included
set results [file join $folder results.md]
set handle [open $results w]
puts -nonewline $handle [tables::crossing_table $corners $sections]
close $handle
say "wrote $results"
if {$failures} {
    say "$failures of [llength $benches] benches failed or missed a row"
    exit 1
}
