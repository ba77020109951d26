# Strobe path netlists and measures

namespace eval strobe {
    variable period 4e-9
    variable lsb 0.01875
    # Replica input, REFP against tap 26
    variable replica_input [expr {6 * 0.3 / 32}]
    # Boundary comparators of the slice, and the group comparator clocked at the strobe
    variable boundaries {8 16}
    variable group 18
    variable boundary_overdrive 1.0
    variable group_overdrive 0.1
}

proc strobe::fail {message} {
    error "strobe: $message"
}

# The corner's header with the kit's mismatch sections, as a sampled run takes them, so that every
# device of the one run draws its own mismatch from the header's seed
proc strobe::mismatch_header {text} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+(\w+?)(_mismatch)?\s*$} $line -> library section]} {
            if {$library eq "MOSlv"} {
                incr found
            }
            set line "[lindex $line 0] [lindex $line 1] ${section}_mismatch"
        }
        lappend lines $line
    }
    if {$found != 1} {
        fail "the header names the low-voltage MOS corner $found times, not once"
    }
    if {![regexp {(?m)^\.option\s+seed\s*=\s*\d+} $text]} {
        fail "the header sets no seed"
    }
    return [join $lines \n]
}

proc strobe::threshold {k} {
    variable lsb
    return [expr {($k - 16) * $lsb}]
}

proc strobe::taps {suffix} {
    set taps {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend taps t${k}_$suffix
    }
    return $taps
}

# Differential input around 0.2 V through the track-and-hold's source impedance into a share of
# its hold capacitance. The level is a parameter expression, and the node terms and the sweep move
# it at a fixed common mode.
proc strobe::input {name suffix level {nodes 0}} {
    set text ""
    foreach {side sign} {p + n -} {
        append text "b${name}${side}_$suffix ${name}${side}s_$suffix 0 v = 0.2 $sign 0.5 * (\{$level\} + $nodes + v(sweep))\n"
        append text "r${name}${side}_$suffix ${name}${side}s_$suffix h${name}${side}_$suffix 100\n"
        append text "c${name}${side}_$suffix h${name}${side}_$suffix 0 8f\n"
    }
    return $text
}

# One path: its own clock buffer, ladder and bias, the strobe, and the drawn slice
proc strobe::path {i} {
    set s p$i
    return "* path $i\n[clock_and_strobe $s][slice $s]"
}

# Drawn slice with boundaries 8 and 16 at 1 LSB past their own balance
proc strobe::slice {s} {
    variable boundaries
    variable lsb
    variable boundary_overdrive
    set text ""
    foreach k $boundaries {
        set nodes "v(os${k}_$s) + v(od) * [format %.6g [expr {$boundary_overdrive * $lsb}]]"
        append text [input b$k $s [format %.6g [threshold $k]] $nodes]
    }
    lassign $boundaries low high
    append text "xslice_$s hb${low}p_$s hb${low}n_$s hb${high}p_$s hb${high}n_$s t${low}_$s t[expr {32 - $low}]_$s"
    append text " t${high}_$s t[expr {32 - $high}]_$s pbias_$s hi 0 0 hi 0 0 refp_$s refn_$s hold_$s vddl"
    append text " bp${low}_$s bn${low}_$s bp${high}_$s bn${high}_$s gclk_$s vdda vddl 0 detector_slice\n"
    append text "cgclk_$s gclk_$s 0 80f\n"
    return $text
}

# Differential output of each boundary preamp of a slice, as ngspice vectors
proc strobe::preamp_outputs {s} {
    return [list 8 [list v(xslice_$s.opl) v(xslice_$s.onl)] 16 [list v(xslice_$s.oph) v(xslice_$s.onh)]]
}

# Clock buffer, ladder, bias and strobe of one path
proc strobe::clock_and_strobe {s} {
    set text "rclk_$s clk_s clk_$s 50\n"
    append text "xclock_$s clk_$s track_$s trackb_$s hold_$s capture_$s vddc 0 clock_buffer\n"

    # Load track and capture as in the core: the track-and-hold on a fixed input and the logic's flops
    append text "xth_$s cm cm track_$s trackb_$s thp_$s thn_$s vdda 0 track_hold\n"
    append text "ccapture_$s capture_$s 0 40f\n"

    # Estimate the core's other hold loads: boundary latch 24 and three range gates
    append text "chold_$s hold_$s 0 40f\n"
    append text [references $s]
    append text "xbias_$s vdda 0 refp_$s pbias_$s brep_$s brep_$s bias\n"
    append text "xstrobe_$s hold_$s refp_$s t26_$s strobe_$s vddc 0 strobe\n"
    append text "cstrobe_$s strobe_$s 0 10f\n"
    return $text
}

# Group comparator at its own balance plus 0.1 LSB, clocked by a range gate at the strobe
proc strobe::group_comparator {s} {
    variable group
    variable lsb
    variable group_overdrive
    set level "[format %.6g [threshold $group]] + vosg + kod * [format %.6g [expr {$group_overdrive * $lsb}]]"
    set text [input g $s $level]
    append text "xgate_$s hold_$s strobe_$s vddl vddl gs_$s vddl 0 range_gate\n"

    # Estimate the seven other latch clocks of the group
    append text "cgs_$s gs_$s 0 70f\n"
    append text "xpre_$s hgp_$s hgn_$s t${group}_$s t[expr {32 - $group}]_$s pbias_$s opg_$s ong_$s vdda 0 preamp\n"
    append text "xlat_$s opg_$s ong_$s gs_$s g_$s gn_$s vddl 0 latch_group\n"
    append text "cg_$s g_$s 0 3f\n"
    return $text
}

# The path's own ladder on the references through 2 ohm, so the paths never load each other
proc strobe::references {suffix} {
    set text "rrefp_$suffix refp refp_$suffix 2\nrrefn_$suffix refn refn_$suffix 2\n"
    append text "xladder_$suffix refp_$suffix refn_$suffix [taps $suffix] tra_$suffix trb_$suffix ts_$suffix 0 ref_ladder\n"
    return $text
}

proc strobe::path_names {paths} {
    set names {}
    for {set i 1} {$i <= $paths} {incr i} {
        lappend names p$i
    }
    return $names
}

# Offsets of the boundary inputs as sources, which alter sets without parsing the deck again
proc strobe::offset_sources {suffixes} {
    variable boundaries
    set text ""
    foreach s $suffixes {
        foreach k $boundaries {
            append text "vos${k}_$s os${k}_$s 0 0\n"
        }
    }
    return $text
}

# Supplies, references and the clock that every deck of the bench shares
proc strobe::sources {} {
    variable period
    return "* supplies
vdda vdda 0 {vsup}
vddc vddc 0 {vsup}
vddl vddl 0 {vsup}
vhi hi 0 {vsup}
vcm cm 0 0.2
vod od 0 0

* references, each path through its own 2 ohm
vrefp refp 0 0.35
vrefn refn 0 0.05

* clock, high 1 ns for track, 50 ps edges, 50 ohm into each path
vclk clk_s 0 pulse({vsup} 0 1n 50p 50p 2.95n $period)
vsweep sweep 0 0
"
}

# Whole deck: one clock source, references and supplies shared, every path on its own
proc strobe::deck {title includes paths} {
    set text "* $title
$includes
.param vsup=\{vdd\}
[offset_sources [path_names $paths]]

[sources]
"
    for {set i 1} {$i <= $paths} {incr i} {
        append text [path $i]
    }
    append text ".end\n"
    return $text
}

# One path with the group comparator, for its strobe-to-decision time and the boundary preamps' gain
proc strobe::group_deck {title includes} {
    set text "* $title
$includes
.param vsup=\{vdd\}
.param kod=0 vosg=0
[offset_sources g]

[sources]
* group path
[clock_and_strobe g]
[group_comparator g]
[slice g]
.end
"
    return $text
}

# Replica alone, for its offset: each path's strobe on its own ladder, clocked through 200 ohm
proc strobe::replica_deck {title includes paths} {
    variable period
    set text "* $title
$includes
.param vsup=\{vdd\}

vddc vddc 0 {vsup}
vrefp refp 0 0.35
vrefn refn 0 0.05
vhold hold_s 0 pulse(0 {vsup} 1.3n 50p 50p 2.95n $period)

"
    for {set i 1} {$i <= $paths} {incr i} {
        set s p$i
        append text "rhold_$s hold_s hold_$s 200\n"
        append text [references $s]
        append text "vshift_$s rn_$s t26_$s 0\n"
        append text "xstrobe_$s hold_$s refp_$s rn_$s strobe_$s vddc 0 strobe\n"
        append text "cstrobe_$s strobe_$s 0 10f\n"
    }
    append text ".end\n"
    return $text
}

# Columns written by wrdata with one scale: a dict of name to list of values, time under "time"
proc strobe::read_wrdata {path names} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set columns [dict create time {}]
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {[llength $line] != [llength $names] + 1} {
            fail "$path: a row has [llength $line] columns, not [expr {[llength $names] + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                fail "$path: \"$value\" is not a number"
            }
        }
        dict lappend columns time [lindex $line 0]
        foreach name $names value [lrange $line 1 end] {
            dict lappend columns $name $value
        }
        incr rows
    }
    if {$rows < 2} {
        fail "$path holds $rows rows"
    }
    return $columns
}

# First time after start at which values cross level in the direction (rise or fall), by linear
# interpolation; empty when they never do
proc strobe::crossing {times values level direction start} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail "crossing needs equal time and value lists of two points or more"
    }
    if {$direction ni {rise fall}} {
        fail "direction must be rise or fall, not $direction"
    }
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set previous_time [lindex $times 0]
    set previous [expr {$sign * ([lindex $values 0] - $level)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set here [expr {$sign * ($value - $level)}]
        if {$time > $start && $previous < 0 && $here >= 0} {
            set crossing [expr {$previous_time + ($time - $previous_time) * (-$previous) / ($here - $previous)}]
            if {$crossing >= $start} {
                return $crossing
            }
        }
        set previous_time $time
        set previous $here
    }
    return ""
}

# Zero crossing of a DC sweep, by linear interpolation; it must cross exactly once
proc strobe::balance {sweep values} {
    if {[llength $sweep] != [llength $values] || [llength $sweep] < 2} {
        fail "balance needs equal sweep and value lists of two points or more"
    }
    set found {}
    for {set n 1} {$n < [llength $sweep]} {incr n} {
        set a [lindex $values [expr {$n - 1}]]
        set b [lindex $values $n]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
            set x0 [lindex $sweep [expr {$n - 1}]]
            set x1 [lindex $sweep $n]
            lappend found [expr {$x0 + ($x1 - $x0) * $a / ($a - $b)}]
        }
    }
    if {[llength $found] != 1} {
        fail "the sweep crosses zero [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Gain of a linear sweep from its end points
proc strobe::gain {sweep values} {
    if {[llength $sweep] != [llength $values] || [llength $sweep] < 2} {
        fail "gain needs equal sweep and value lists of two points or more"
    }
    foreach value [concat $sweep $values] {
        if {![string is double -strict $value]} {
            fail "\"$value\" is not a number"
        }
    }
    set span [expr {[lindex $sweep end] - [lindex $sweep 0]}]
    if {$span == 0} {
        fail "the sweep has no span"
    }
    return [expr {([lindex $values end] - [lindex $values 0]) / $span}]
}

# Spares of one path from its event times in seconds, the strobe empty when it never rose.
# Early spare: share of hold-to-strobe time after the last boundary decision. Late spare: capture
# minus the decision of a group comparator clocked at this strobe, which comes group_delay after it.
proc strobe::path_spares {hold boundaries strobe capture group_delay} {
    foreach {value what} [list $hold hold $capture capture $group_delay "group delay"] {
        if {![string is double -strict $value]} {
            fail "the $what \"$value\" is not a number"
        }
    }
    if {$group_delay <= 0} {
        fail "the group delay must be positive, not $group_delay"
    }
    if {[llength $boundaries] == 0} {
        fail "no boundary decision time"
    }
    foreach time $boundaries {
        if {![string is double -strict $time]} {
            fail "a boundary at 1 LSB never decided"
        }
    }
    if {$strobe eq ""} {
        return [dict create fired 0]
    }
    if {$strobe <= $hold} {
        fail "the strobe at $strobe s is not after hold at $hold s"
    }
    set last [tcl::mathfunc::max {*}$boundaries]
    set early [expr {100.0 * ($strobe - $last) / ($strobe - $hold)}]
    return [dict create fired 1 early_pct $early late_s [expr {$capture - $strobe - $group_delay}]]
}

# Worst of every path: the count that never fired, the least early and late spare
proc strobe::summary {spares} {
    if {[llength $spares] == 0} {
        fail "no path"
    }
    set unfired 0
    set early {}
    set late {}
    foreach spare $spares {
        if {![dict get $spare fired]} {
            incr unfired
            continue
        }
        lappend early [dict get $spare early_pct]
        lappend late [dict get $spare late_s]
    }
    set result [dict create unfired $unfired]
    if {[llength $early]} {
        dict set result early_pct [tcl::mathfunc::min {*}$early]
        dict set result late_s [tcl::mathfunc::min {*}$late]
    }
    return $result
}

# One bisection step of every path: a path that fired at its shift keeps the upper half
proc strobe::bisect {brackets fired} {
    if {[llength $brackets] != [llength $fired]} {
        fail "[llength $brackets] brackets against [llength $fired] decisions"
    }
    set next {}
    foreach bracket $brackets decision $fired {
        lassign $bracket low high
        set middle [expr {($low + $high) / 2.0}]
        lappend next [expr {$decision ? [list $middle $high] : [list $low $middle]}]
    }
    return $next
}

proc strobe::middles {brackets} {
    return [lmap bracket $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}}]
}

# Replica offsets from the shifts at which each replica stops firing, and the margin in sigmas.
# A shift at an end of its first bracket means the replica never or always fired there.
proc strobe::replica_margin {inputs shifts first} {
    if {[llength $inputs] != [llength $shifts] || [llength $shifts] < 2} {
        fail "replica margin needs equal input and shift lists of two paths or more"
    }
    lassign $first low high
    set resolution [expr {($high - $low) / 64.0}]
    set offsets {}
    foreach input $inputs shift $shifts {
        if {$shift - $low < $resolution || $high - $shift < $resolution} {
            fail [format "a replica flips at a shift of %.2f mV, at the end of its bracket" [expr {$shift * 1e3}]]
        }
        lappend offsets [expr {$input - $shift}]
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double([llength $offsets])}]
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + ($offset - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ([llength $offsets] - 1))}]
    if {$sigma <= 0} {
        fail "every replica offset is the same"
    }
    set input [expr {[tcl::mathop::+ {*}$inputs] / double([llength $inputs])}]
    return [dict create mean $mean sigma $sigma input $input margin [expr {($input - $mean) / $sigma}] \
        worst [tcl::mathfunc::max {*}$offsets]]
}
