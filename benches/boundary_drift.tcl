# Boundary comparator offset after trim

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]
source [file join [file dirname [info script]] .. scripts comparators.tcl]

set vdd [bench::setting vdd]
set temp [bench::setting temp]
set lead 2
set tail 1
set boundaries {b8 b16 b24}

# A trimmed boundary can sit a few mV off at a far corner, so the ramp spans ±8 mV in 0.5 mV steps
set ramp [comparators::ramp 33 0.5e-3]
set ramp_cycles [expr {$lead + [llength $ramp] + $tail}]
set schedule [trim::parallel_schedule $lead]
set trim_cycles [expr {[trim::schedule_end $schedule] + $tail}]

# Run the detector without the four groups, which decide only after the boundaries in each cycle.
# The bias goes last, so that the detector's mismatch draws do not depend on the bias design.
set bias "xbias vdda 0 refp pbias brep brep bias\n"
set deck [comparators::deck "Aurgate boundary offset after trim" [comparators::ramp_source $ramp $lead $tail] \
    [trim::pin_sources $schedule $trim_cycles] 0 $bias]
set first [string first $bias $deck]
if {$first < 0 || $first == [string last $bias $deck]} {
    error "the comparator deck holds no bias line of its own to move"
}
set deck [string replace $deck $first [expr {$first + [string length $bias] - 1}]]
set deck [string map [list "\nxdetector " "\nxstrobe hold refp t26 strobe vddc 0 strobe\nxdetector "] [comparators::without_groups $deck]]
set trim::waveforms {ktrim kramp}

# Pick the words on the same die at the typical corner, 1.2 V and 27 C
set trimming [bench::open_session trim [bench::on_typical $deck]]
bench::send $trimming "save v(bp8) v(bp16) v(bp24) v(capture)"
set codes [comparators::stepped_trim $trimming $schedule $trim_cycles]
bench::close_session $trimming

# Hold the words on the corner's transistors and ramp the boundaries there
bench::say "ramping the trimmed boundaries at $vdd V, $temp C"
set session [bench::open_session boundary_drift $deck]
bench::send $session "save v(bp8) v(bp16) v(bp24) v(capture)"
set edges [comparators::trimmed_ramp $session $codes $boundaries $ramp $lead $ramp_cycles $vdd $temp]
bench::close_session $session

foreach name $boundaries {
    set offset [expr {([dict get $edges $name] - [comparators::threshold $name]) * 1e3}]
    bench::say [format "%s: code %d, offset %+.2f mV after trim" $name [dict get $codes [string range $name 1 end]] $offset]
    bench::figure boundary_offset_mv $offset
}
