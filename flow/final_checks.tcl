# Final checks of the routed logic

set results $::env(FLOW_RESULTS)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# Read the corners and the routed design
define_corners {*}[dict keys $corners]
dict for {corner liberty} $corners {
    read_liberty -corner $corner $kit/$liberty
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Apply the constraints afresh, derates included
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Check antennas on the final layout
check_antennas

# Write the worst slack of each clock at each corner
set report $::env(FLOW_TIMING)
sta::redirect_file_begin $report
foreach corner [dict keys $corners] {
    foreach {check delay} {setup max hold min} {
        sta::report_line "corner $corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    }
}
sta::redirect_file_end

# Keep the worst paths beside it
sta::redirect_file_begin $::env(FLOW_PATHS)
check_setup -verbose
foreach corner [dict keys $corners] {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {slew capacitance fanout} -digits 4
    }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
puts "wrote $report"
