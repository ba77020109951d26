# Comparator transitions on a rising and then a falling ramp
#
# Every comparator is ramped across its own threshold from -40 mV to +40 mV and back, 1 mV a
# cycle, with every group clocked. A latch that keeps part of its last decision shows as a
# rising transition above the falling one; the ramp is wide enough for both to end. DNL is taken
# from the rising ramp, as in the transitions bench, and the falling ramp's is reported beside it.

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]
source [file join [file dirname [info script]] .. scripts comparators.tcl]

set vdd [bench::setting vdd]
set temp [bench::setting temp]
set lead 2
set tail 1
set ramp_steps 81
set ramp_spacing 1e-3

set comparators $comparators::names
interp alias {} threshold {} comparators::threshold

# Rising ramp, then the same values falling, held at each end
set rising [comparators::ramp $ramp_steps $ramp_spacing]
set falling [lreverse $rising]
set values [concat [lrepeat $lead [lindex $rising 0]] $rising $falling [lrepeat $tail [lindex $falling end]]]
set ramp_cycles [llength $values]
set rising_cycles [comparators::ramp_cycles $rising $lead]
set falling_cycles [comparators::ramp_cycles $falling [expr {$lead + $ramp_steps}]]

# Word stepping of the three boundaries together, each held half a step above its threshold
set schedule [trim::parallel_schedule $lead]
set trim_cycles [expr {[trim::schedule_end $schedule] + $tail}]

set deck [comparators::deck "Aurgate comparator transitions, rising and falling" \
    [comparators::staircase_source $values] [trim::pin_sources $schedule $trim_cycles]]

set trim::waveforms {ktrim kramp}
set session [bench::open_session hysteresis $deck]
bench::send $session "save [join [lmap name $comparators {string cat v( [comparators::rail $name] )}]] v(capture)"

# Words picked at 1.2 V and 27 C on the whole netlist, as in the transitions bench
set codes [comparators::stepped_trim $session $schedule $trim_cycles]

# Both ramps at the corner between two guards
bench::say "ramping all 35 comparators up and down at $vdd V, $temp C"
set decisions [comparators::trimmed_decisions $session $codes $comparators [concat $rising_cycles $falling_cycles] \
    $ramp_cycles $vdd $temp]
bench::close_session $session

# Transitions of each comparator, as differential inputs
set up [dict create]
set down [dict create]
dict for {name list} $decisions {
    dict set up $name [expr {[threshold $name] + [measure::transition $rising [lrange $list 0 $ramp_steps-1]]}]
    dict set down $name [expr {[threshold $name] + [measure::falling_transition $falling [lrange $list $ramp_steps end]]}]
}

# Hysteresis, rising transition less falling transition, by group and for the boundaries
set widths [dict create]
foreach name $comparators {
    dict set widths $name [expr {([dict get $up $name] - [dict get $down $name]) * 1e3}]
}
for {set q 0} {$q < 4} {incr q} {
    set members {}
    for {set k [expr {8 * $q + 1}]} {$k <= 8 * $q + 8} {incr k} {
        lappend members g$k
    }
    set offsets_up [lmap name $members {expr {([dict get $up $name] - [threshold $name]) * 1e3}}]
    set offsets_down [lmap name $members {expr {([dict get $down $name] - [threshold $name]) * 1e3}}]
    set group_widths [lmap name $members {dict get $widths $name}]
    bench::say [format "group %d: rising %+.1f to %+.1f mV, falling %+.1f to %+.1f mV, hysteresis %.1f to %.1f mV" $q \
        [measure::worst_low $offsets_up] [measure::worst_high $offsets_up] \
        [measure::worst_low $offsets_down] [measure::worst_high $offsets_down] \
        [measure::worst_low $group_widths] [measure::worst_high $group_widths]]
}
foreach name {b8 b16 b24} {
    bench::say [format "%s: rising %+.1f mV, falling %+.1f mV" $name \
        [expr {([dict get $up $name] - [threshold $name]) * 1e3}] [expr {([dict get $down $name] - [threshold $name]) * 1e3}]]
}
set worst [lindex [lsort -real -decreasing -stride 2 -index 1 $widths] 0]
bench::say "widest hysteresis on $worst"
bench::figure hysteresis_mv [measure::worst_high [dict values $widths]]

# Linearity from each ramp
set code_edges [measure::code_edges $up]
set dnl [measure::dnl $code_edges]
bench::figure dnl_lsb [measure::worst_high $dnl]
bench::figure dnl_lsb [measure::worst_low $dnl]
bench::figure missing_codes [measure::missing_codes $code_edges]
set falling_dnl [measure::dnl [measure::code_edges $down]]
bench::figure falling_dnl_lsb [measure::worst_high $falling_dnl]
bench::figure falling_dnl_lsb [measure::worst_low $falling_dnl]
