# Comparator transition bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]
source [file join [file dirname [info script]] .. scripts comparators.tcl]

set period 4e-9
set lsb 0.01875
set vdd [bench::setting vdd]
set temp [bench::setting temp]
set corner [bench::setting corner]
set lead 2
set tail 1
set ramp_steps 35
set ramp_spacing 1e-3

set comparators $comparators::names
interp alias {} threshold {} comparators::threshold
interp alias {} rail {} comparators::rail

# Measurement ramp, centred on every threshold at once
set ramp [comparators::ramp $ramp_steps $ramp_spacing]
set ramp_cycles [expr {$lead + $ramp_steps + $tail}]

# Word stepping of the three boundaries together, each held half a step above its threshold
set schedule [trim::parallel_schedule $lead]
set trim_cycles [expr {[trim::schedule_end $schedule] + $tail}]

# Keep Sparse 1.3, because on this netlist KLU took 2.8 times as long (6 cycles at typical, 50 s
# against 18 s), although it saves about a quarter on the whole converter
set deck [comparators::deck "Aurgate comparator transitions" [comparators::ramp_source $ramp $lead $tail] [trim::pin_sources $schedule $trim_cycles]]

set trim::waveforms {ktrim kramp}
set session [bench::open_session transitions $deck]
bench::send $session "save [join [lmap name $comparators {string cat v( [rail $name] )}]] v(capture)"

# Step the three words at 1.2 V and 27 C on the whole netlist, because without the four groups the
# boundary thresholds moved by up to 0.1 mV, which changed a code on one die at typical
set codes [comparators::stepped_trim $session $schedule $trim_cycles]

# Untrimmed offsets at the trim conditions, at typical only, where their row is read. This ramp
# runs the detector without the four groups, in a process of its own: a group decides only after
# the boundaries in each cycle, and the ramp then costs a fraction of the whole netlist's.
if {$corner eq "typical"} {
    bench::say "untrimmed ramp of the boundaries at 1.2 V and 27 C, the detector without the groups"
    set alone [bench::open_session untrimmed [comparators::without_groups $deck]]
    bench::send $alone "save v(bp8) v(bp16) v(bp24) v(capture)"
    set untrimmed [dict create 8 $trim::untrimmed 16 $trim::untrimmed 24 $trim::untrimmed]
    set usage [comparators::transient $alone [list vsup=1.2 ktrim=0 kramp=1 {*}[trim::word_settings $untrimmed]] 27 $ramp_cycles]
    set offsets {}
    dict for {name edge} [comparators::ramp_transitions $alone {b8 b16 b24} $ramp $lead 1.2] {
        set offset [expr {($edge - [threshold $name]) * 1e3}]
        bench::figure untrimmed_offset_${name}_mv $offset
        lappend offsets $offset
    }
    bench::close_session $alone
    bench::figure untrimmed_offset_rms_mv [measure::rms $offsets]
    comparators::report_usage untrimmed $usage $ramp_cycles
}

# One ramp around every threshold at the corner
bench::say "ramping all 35 comparators at $vdd V, $temp C"
set edges [comparators::trimmed_ramp $session $codes $comparators $ramp $lead $ramp_cycles $vdd $temp]
bench::close_session $session

# Figures
set group_offsets {}
for {set k 1} {$k <= 32} {incr k} {
    lappend group_offsets [expr {([dict get $edges g$k] - [threshold g$k]) * 1e3}]
}
bench::say "group comparator offsets in mV, thresholds 1 to 32: [lmap offset $group_offsets {format %.1f $offset}]"
set code_edges [measure::code_edges $edges]
set dnl [measure::dnl $code_edges]
bench::figure dnl_lsb [measure::worst_high $dnl]
bench::figure dnl_lsb [measure::worst_low $dnl]
bench::figure missing_codes [measure::missing_codes $code_edges]
foreach name {b8 b16 b24} {
    bench::figure boundary_offset_mv [expr {([dict get $edges $name] - [threshold $name]) * 1e3}]
}
bench::figure comparator_sigma_mv [measure::sigma $group_offsets]
