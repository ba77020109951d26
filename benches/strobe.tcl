# Strobe path bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]
source [file join [file dirname [info script]] .. scripts strobe.tcl]

set paths 30
set vdd [bench::setting vdd]
set half [expr {$vdd / 2}]
set sweep_step 30e-3
set sweep_span 30e-3
set stop 5.6e-9
set capture_stop 5.0e-9
set cycle_start 1e-9
set capture_start 3e-9
set bracket [list [expr {0.5 * $strobe::replica_input}] [expr {1.5 * $strobe::replica_input}]]
set bisections 6

proc write_columns {session file vectors} {
    bench::send $session "wrdata [file join [bench::folder] $file] [join $vectors]"
    return [strobe::read_wrdata [file join [bench::folder] $file] $vectors]
}

proc report_usage {name output} {
    lassign [converter::usage $output] seconds points
    bench::figure ${name}_cpu_s $seconds
    bench::figure ${name}_points $points
}

# One run draws every path's mismatch: the corner's header with the kit's mismatch section
set header [bench::setting header]
set handle [open $header]
set text [read $handle]
close $handle
set mismatch [file join [bench::folder] header_mismatch.spice]
set handle [open $mismatch w]
puts -nonewline $handle [strobe::mismatch_header $text]
close $handle
set includes [string map [list ".include $header\n" ".include $mismatch\n"] [bench::includes]]
if {[string first $mismatch $includes] < 0} {
    error "the bench could not put the mismatch header in place of $header"
}

# Strobe-to-decision time of a group comparator at 0.1 LSB on the nominal die. A group comparator
# with mismatch would read its own offset, which the transitions bench covers, not the strobe.
bench::say "group comparator $strobe::group at $strobe::group_overdrive LSB past its balance, clocked at the strobe, nominal die"
set nominal [bench::open_session group [strobe::group_deck "Strobe bench, group comparator" [bench::includes]]]
bench::send $nominal "set wr_singlescale\nset wr_vecnames\noption noopiter\ndc vsweep -$sweep_span $sweep_span $sweep_step"
set outputs [strobe::preamp_outputs g]
set columns [write_columns $nominal dc_group [concat {v(opg_g) v(ong_g)} {*}[dict values $outputs]]]
set balance [strobe::balance [dict get $columns time] \
    [lmap a [dict get $columns v(opg_g)] b [dict get $columns v(ong_g)] {expr {$a - $b}}]]
bench::say [format "group comparator balances at %+.2f mV" [expr {$balance * 1e3}]]
set gains [dict create]
dict for {k pair} $outputs {
    lassign $pair plus minus
    dict set gains $k [strobe::gain [dict get $columns time] \
        [lmap a [dict get $columns $plus] b [dict get $columns $minus] {expr {$a - $b}}]]
    bench::say [format "boundary %d preamp gain %.3f on the nominal die" $k [dict get $gains $k]]
}
set output [bench::send $nominal "alterparam vosg=[format %.6g $balance]\nalterparam kod=1\nreset\noption noopiter\ntran 20p $stop\n[converter::usage_commands]"]
report_usage group $output
set columns [write_columns $nominal tran_group {v(hold_g) v(strobe_g) v(g_g)}]
set times [dict get $columns time]
set hold [strobe::crossing $times [dict get $columns v(hold_g)] $half rise $cycle_start]
set strobe [expr {$hold eq "" ? "" : [strobe::crossing $times [dict get $columns v(strobe_g)] $half rise $hold]}]
set decision [expr {$strobe eq "" ? "" : [strobe::crossing $times [dict get $columns v(g_g)] $half rise $strobe]}]
if {$decision eq ""} {
    error "on the nominal die the strobe or the group comparator at $strobe::group_overdrive LSB never rose"
}
set group_delay [expr {$decision - $strobe}]
bench::figure group_delay_ns [expr {$group_delay * 1e9}]
bench::close_session $nominal

# One run draws every path's mismatch: the corner's header with the kit's mismatch section
set session [bench::open_session strobe [strobe::deck "Strobe bench, $paths paths" $includes $paths]]
bench::send $session "set wr_singlescale\nset wr_vecnames\noption noopiter"

# Find every boundary preamp's balance from its output at the threshold and the nominal die's
# gain. The preamps are linear over a few mV and their gains differ by a few percent from die to
# die, which moves a balance by well under 1 mV. One operating point costs a third of a DC sweep.
bench::say "operating point of the $paths paths at the boundary thresholds, $vdd V"
set commands [list op]
for {set i 1} {$i <= $paths} {incr i} {
    dict for {k pair} [strobe::preamp_outputs p$i] {
        lassign $pair plus minus
        lappend commands "let out${k}_p$i = $plus - $minus" "print out${k}_p$i"
    }
}
set output [bench::send $session [join $commands \n]]
set settings {}
for {set i 1} {$i <= $paths} {incr i} {
    foreach k $strobe::boundaries {
        set offset [expr {-[measure::value_of $output out${k}_p$i] / [dict get $gains $k]}]
        lappend settings "alter vos${k}_p$i = [format %.6g $offset]"
        if {$i == 1} {
            bench::say [format "path 1: boundary %d balances at %+.2f mV" $k [expr {$offset * 1e3}]]
        }
    }
}

# Boundaries at 1 LSB past their own balance
bench::say "hold phase of the $paths paths with the boundaries at 1 LSB"
bench::send $session "[join $settings \n]\nalter vod = 1"
set output [bench::send $session "tran 20p $capture_stop\n[converter::usage_commands]"]
report_usage hold $output
set spares {}
for {set i 1} {$i <= $paths} {incr i} {
    set s p$i
    set columns [write_columns $session tran_$s [list v(hold_$s) v(capture_$s) v(strobe_$s) v(bp8_$s) v(bp16_$s)]]
    set times [dict get $columns time]
    set hold [strobe::crossing $times [dict get $columns v(hold_$s)] $half rise $cycle_start]
    set capture [strobe::crossing $times [dict get $columns v(capture_$s)] $half rise $capture_start]
    if {$hold eq "" || $capture eq ""} {
        error "path $i: hold or capture never rose"
    }
    set boundaries [lmap k {8 16} {strobe::crossing $times [dict get $columns v(bp${k}_$s)] $half rise $hold}]
    set strobe [strobe::crossing $times [dict get $columns v(strobe_$s)] $half rise $hold]
    if {$strobe eq ""} {
        bench::say "path $i: the strobe never rose"
    }
    set spare [strobe::path_spares $hold $boundaries $strobe $capture $group_delay]
    if {[dict get $spare fired]} {
        bench::say [format "path %d: strobe %.3f ns after hold, early spare %.1f%%, late spare %.3f ns" $i \
            [expr {($strobe - $hold) * 1e9}] [dict get $spare early_pct] [expr {[dict get $spare late_s] * 1e9}]]
    }
    lappend spares $spare
}
bench::close_session $session

set summary [strobe::summary $spares]
bench::figure unfired_paths [dict get $summary unfired]
if {[dict exists $summary early_pct]} {
    bench::figure early_spare_pct [dict get $summary early_pct]
    bench::figure late_spare_ns [expr {[dict get $summary late_s] * 1e9}]
}

# Replica offsets: step each replica's input down from REFP - tap 26 until it stops firing
bench::say "replica offsets of $paths strobe paths by $bisections bisections"
set replica [bench::open_session replica [strobe::replica_deck "Strobe replica offsets, $paths paths" \
    $includes $paths]]
bench::send $replica "set wr_singlescale\nset wr_vecnames\noption noopiter"
set inputs {}
set commands [list op]
for {set i 1} {$i <= $paths} {incr i} {
    lappend commands "let input_p$i = v(refp_p$i) - v(t26_p$i)" "print input_p$i"
}
set output [bench::send $replica [join $commands \n]]
for {set i 1} {$i <= $paths} {incr i} {
    lappend inputs [measure::value_of $output input_p$i]
}
set brackets [lrepeat $paths $bracket]
for {set step 0} {$step < $bisections} {incr step} {
    set shifts [strobe::middles $brackets]
    set commands {}
    set i 0
    foreach shift $shifts {
        lappend commands "alter vshift_p[incr i] = [format %.6g $shift]"
    }
    bench::send $replica "[join $commands \n]\ntran 20p 3.8n"
    set fired {}
    for {set i 1} {$i <= $paths} {incr i} {
        set columns [write_columns $replica replica_p$i [list v(xstrobe_p$i.sp) v(xstrobe_p$i.sn)]]
        set high [lindex [dict get $columns v(xstrobe_p$i.sp)] end]
        set low [lindex [dict get $columns v(xstrobe_p$i.sn)] end]
        lappend fired [expr {$high > $half && $low < $half}]
    }
    set brackets [strobe::bisect $brackets $fired]
}
bench::close_session $replica
set margin [strobe::replica_margin $inputs [strobe::middles $brackets] $bracket]
bench::figure replica_input_mv [expr {[dict get $margin input] * 1e3}]
bench::figure replica_offset_mean_mv [expr {[dict get $margin mean] * 1e3}]
bench::figure replica_offset_sigma_mv [expr {[dict get $margin sigma] * 1e3}]
bench::figure replica_offset_worst_mv [expr {[dict get $margin worst] * 1e3}]
bench::figure replica_margin_sigma [dict get $margin margin]
