# Logic flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]
set work [file join $root build flow]
set run $flow_report::run

# Read the routed run that make left
puts stderr "flow: reading $work"
if {[catch {flow_report::figures $work} figures]} {
    puts stderr "flow: $figures"
    exit 1
}

# Keep the reports beside the figures
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
    file mkdir $::env(SIGNOFF_DIR)
    foreach path [list $work/final_timing.rpt $work/final_paths.rpt $work/final_checks.log \
            $work/logs/$run/5_2_route.log $work/reports/$run/5_route_drc.rpt] {
        file copy -force $path $::env(SIGNOFF_DIR)
    }
}

flow_report::print $figures
