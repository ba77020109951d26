# Aurgate measurement procedures

package require Tcl 8.6
package provide aurgate_measure 1.0

namespace eval measure {
    namespace export read_columns value_of ideal_code code_error code_error_at \
        transition code_edges dnl missing_codes worst_high worst_low \
        rms sigma mean trim_code stepped_trim power_shares bank_ratio saving

    variable lsb 0.01875
    variable codes 32
    variable boundaries {8 16 24}
}

# Number checks

proc measure::fail {message} {
    return -level 2 -code error -errorcode {AURGATE MEASURE} "measure: $message"
}

# Accept plain decimal or exponent notation only. Tcl would also take hex,
# "nan" and "inf", and ngspice writes those for a diverged vector.
proc measure::is_finite {value} {
    if {![regexp {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$} $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

proc measure::number {value what} {
    if {![is_finite $value]} {
        fail "$what is not a finite number: \"$value\""
    }
    return [expr {double([string trim $value])}]
}

proc measure::numbers {values what} {
    if {[llength $values] == 0} {
        fail "$what is empty"
    }
    set result {}
    foreach value $values {
        lappend result [number $value $what]
    }
    return $result
}

# Simulator output

proc measure::read_columns {path ncols {min_rows 1}} {
    if {![string is integer -strict $ncols] || $ncols < 1} {
        fail "column count must be a positive integer, not \"$ncols\""
    }
    if {![string is integer -strict $min_rows] || $min_rows < 1} {
        fail "minimum row count must be a positive integer, not \"$min_rows\""
    }
    if {![file isfile $path]} {
        fail "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Parse every row before returning anything
    set columns [lrepeat $ncols {}]
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            fail "$path line $line_number has [llength $fields] fields, expected $ncols"
        }
        for {set i 0} {$i < $ncols} {incr i} {
            set field [lindex $fields $i]
            if {![is_finite $field]} {
                fail "$path line $line_number field [expr {$i + 1}] is not a finite number: \"$field\""
            }
            lset columns $i end+1 [expr {double($field)}]
        }
        incr rows
    }

    # Check the record length
    if {$rows == 0} {
        fail "$path holds no data"
    }
    if {$rows < $min_rows} {
        fail "$path has $rows rows, expected at least $min_rows"
    }
    return $columns
}

# ngspice prints a failed measure as an error and keeps the vector's old value,
# so any failure line for the name rejects the log even when a value is present.
proc measure::value_of {log name} {
    return [dict get [values_of $log [list $name]] $name]
}

# The same for many names in one pass over the log, which a log of thousands of
# measures needs: every name must be printed, with one value, finite, and with
# no failure line. Names match without regard to case, as ngspice prints them.
proc measure::values_of {log names} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] {}
    }
    set found [dict create]
    foreach line [split $log \n] {
        set failed {}
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)\s} $line -> other]} {
            lappend failed $other
        }
        foreach {- other} [regexp -all -inline -nocase {\mmeas(?:ure)?\s+\S+\s+(\S+)\s(?=.*failed)} $line] {
            lappend failed $other
        }
        foreach other $failed {
            if {[dict exists $wanted [string tolower $other]]} {
                fail "measure [string tolower $other] failed: [string trim $line]"
            }
        }
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> other field]} {
            set key [string tolower $other]
            if {[dict exists $wanted $key]} {
                if {![is_finite $field]} {
                    fail "$other is not a finite number: \"[string trim $line]\""
                }
                dict lappend found $key [expr {double($field)}]
            }
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            fail "$name not found in the log"
        }
        set values [dict get $found $key]
        foreach value $values {
            if {$value != [lindex $values 0]} {
                fail "$name printed with different values: [join $values {, }]"
            }
        }
        dict set result $name [lindex $values 0]
    }
    return $result
}

# Code error

proc measure::ideal_code {vdiff} {
    variable lsb
    variable codes
    set vdiff [number $vdiff "input voltage"]
    set code [expr {int(floor($vdiff / $lsb)) + $codes / 2}]
    return [expr {min(max($code, 0), $codes - 1)}]
}

proc measure::check_samples {samples} {
    variable codes
    if {[llength $samples] == 0} {
        fail "no samples"
    }
    foreach sample $samples {
        if {[llength $sample] != 2} {
            fail "sample \"$sample\" is not a {time code} pair"
        }
        lassign $sample time code
        number $time "sample time"
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            fail "code \"$code\" is outside 0..[expr {$codes - 1}]"
        }
    }
}

proc measure::errors_at {samples vin delay} {
    set errors {}
    foreach sample $samples {
        lassign $sample time code
        set vdiff [number [{*}$vin [expr {$time + $delay}]] "input at $time s"]
        lappend errors [expr {$code - [ideal_code $vdiff]}]
    }
    return $errors
}

proc measure::summary {errors delay} {
    set worst 0
    foreach error $errors {
        set worst [expr {max($worst, abs($error))}]
    }
    return [dict create worst $worst aperture $delay errors $errors]
}

proc measure::code_error_at {samples vin delay} {
    check_samples $samples
    set delay [number $delay "aperture delay"]
    return [summary [errors_at $samples $vin $delay] $delay]
}

# The grid is scanned outwards from zero, +d before -d, and the first of
# equal fits is kept, so a tie goes to the delay nearest zero.
proc measure::code_error {samples vin {aperture_min -0.5e-9} {aperture_max 1.0e-9} {step 5e-12}} {
    check_samples $samples
    set aperture_min [number $aperture_min "aperture range start"]
    set aperture_max [number $aperture_max "aperture range end"]
    set step [number $step "aperture step"]
    if {$aperture_max < $aperture_min || $step <= 0} {
        fail "aperture range $aperture_min to $aperture_max and step $step must be ordered and > 0"
    }

    # Grid points, nearest zero first
    set first [expr {int(ceil($aperture_min / $step - 1e-9))}]
    set last [expr {int(floor($aperture_max / $step + 1e-9))}]
    if {$last < $first} {
        fail "aperture range $aperture_min to $aperture_max holds no point of the $step grid"
    }
    set grid {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend grid $i
    }
    set grid [lsort -command {apply {{a b} {
        if {abs($a) != abs($b)} {return [expr {abs($a) < abs($b) ? -1 : 1}]}
        return [expr {$b - $a}]
    }}} $grid]

    # Fit the smallest worst error, then the smallest sum
    set best {}
    foreach i $grid {
        set delay [expr {$i * $step}]
        set errors [errors_at $samples $vin $delay]
        set worst 0
        set total 0
        foreach error $errors {
            set worst [expr {max($worst, abs($error))}]
            incr total [expr {abs($error)}]
        }
        if {$best eq "" || $worst < [lindex $best 0]
                || ($worst == [lindex $best 0] && $total < [lindex $best 1])} {
            set best [list $worst $total $delay $errors]
        }
    }
    return [summary [lindex $best 3] [lindex $best 2]]
}

# Comparator transitions

proc measure::transition {ramp decisions} {
    if {[llength $ramp] != [llength $decisions]} {
        fail "ramp has [llength $ramp] values, decisions [llength $decisions]"
    }
    set ramp [numbers $ramp "ramp"]
    for {set i 1} {$i < [llength $ramp]} {incr i} {
        if {[lindex $ramp $i] <= [lindex $ramp $i-1]} {
            fail "ramp does not increase at value [expr {$i + 1}]"
        }
    }
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            fail "decision \"$decision\" is not 0 or 1"
        }
    }

    # Find the start of the final run of ones
    set last_zero [lsearch -exact -all $decisions 0]
    if {[llength $last_zero] == 0} {
        fail "no 0 decision in the record"
    }
    if {[lsearch -exact $decisions 1] < 0} {
        fail "no 1 decision in the record"
    }
    set last_zero [lindex $last_zero end]
    if {$last_zero == [llength $decisions] - 1} {
        fail "record ends on a 0 decision"
    }
    return [expr {([lindex $ramp $last_zero] + [lindex $ramp $last_zero+1]) / 2.0}]
}

# Transition on a falling ramp: midway between the last high decision and the next value, so
# the level below which the comparator stays low, as transition gives the level above which it
# stays high on a rising ramp
proc measure::falling_transition {ramp decisions} {
    set negated [lmap value [numbers $ramp "ramp"] {expr {-$value}}]
    set inverted [lmap decision $decisions {
        switch -exact -- $decision {
            0 {string cat 1}
            1 {string cat 0}
            default {fail "decision \"$decision\" is not 0 or 1"}
        }
    }]
    return [expr {-[transition $negated $inverted]}]
}

# The converter switches at the lower of a boundary comparator and the group
# comparator that repeats it, so both are read at thresholds 8, 16 and 24.
proc measure::code_edges {trans} {
    variable codes
    variable boundaries
    if {[catch {dict size $trans}]} {
        fail "transitions are not a dict"
    }
    set edges {}
    for {set k 1} {$k < $codes} {incr k} {
        if {![dict exists $trans g$k]} {
            fail "no transition for comparator g$k"
        }
        set edge [number [dict get $trans g$k] "transition g$k"]
        if {$k in $boundaries} {
            if {![dict exists $trans b$k]} {
                fail "no transition for boundary comparator b$k"
            }
            set edge [expr {min($edge, [number [dict get $trans b$k] "transition b$k"])}]
        }
        lappend edges $edge
    }
    return $edges
}

proc measure::widths {edges} {
    variable codes
    if {[llength $edges] != $codes - 1} {
        fail "expected [expr {$codes - 1}] code edges, got [llength $edges]"
    }
    set edges [numbers $edges "code edges"]
    set widths {}
    for {set k 1} {$k < $codes - 1} {incr k} {
        lappend widths [expr {[lindex $edges $k] - [lindex $edges $k-1]}]
    }
    return $widths
}

proc measure::dnl {edges} {
    set widths [widths $edges]
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        fail "top code edge is not above the bottom one"
    }
    set lsb [expr {$span / [llength $widths]}]
    set result {}
    foreach width $widths {
        lappend result [expr {$width / $lsb - 1.0}]
    }
    return $result
}

proc measure::missing_codes {edges} {
    set count 0
    foreach width [widths $edges] {
        if {$width <= 0} {
            incr count
        }
    }
    return $count
}

# Statistics

proc measure::worst_high {values} {
    return [tcl::mathfunc::max {*}[numbers $values "list"]]
}

proc measure::worst_low {values} {
    return [tcl::mathfunc::min {*}[numbers $values "list"]]
}

proc measure::mean {values} {
    set values [numbers $values "list"]
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

proc measure::rms {values} {
    set values [numbers $values "list"]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc measure::sigma {values} {
    set values [numbers $values "list"]
    if {[llength $values] < 2} {
        fail "sigma needs two values or more"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Straight line through points by least squares, as offset and gain
proc measure::fit_line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        fail "fit has [llength $xs] x values and [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        fail "a line needs two points or more"
    }
    set xs [numbers $xs "x values"]
    set ys [numbers $ys "y values"]
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        fail "every x value is the same"
    }
    set gain [expr {$sxy / $sxx}]
    return [list [expr {$my - $gain * $mx}] $gain]
}

# Latch regeneration law t = t1 - tau ln(overdrive / 1 mV) through decision times, as t1 and tau.
# A decision that does not slow down as the overdrive falls is no regeneration and fails.
proc measure::regeneration {overdrives delays} {
    foreach overdrive [numbers $overdrives "overdrives"] {
        if {$overdrive <= 0} {
            fail "overdrive $overdrive is not positive"
        }
    }
    lassign [fit_line [lmap overdrive $overdrives {expr {log($overdrive / 1e-3)}}] $delays] at_1mv slope
    if {$slope >= 0} {
        fail "the decision time does not fall as the overdrive grows"
    }
    return [list $at_1mv [expr {-$slope}]]
}

# Aperture delay from held values of two input ramps of opposite slope, crossing zero at the
# reference instant: each is held at slope times the delay, scaled by the held gain
proc measure::aperture {rising falling slope gain} {
    lassign [numbers [list $rising $falling $slope $gain] "aperture inputs"] rising falling slope gain
    if {$slope <= 0} {
        fail "the ramp slope must be positive, not $slope"
    }
    return [expr {($rising - $falling) / (2 * $slope * (1 + $gain))}]
}

# Preamp lag from the same two ramps: the held difference that the preamp output, divided by its
# gain, has not yet followed when the latch fires, as a time at the ramp's slope
proc measure::lag {held_rising held_falling out_rising out_falling gain slope} {
    lassign [numbers [list $held_rising $held_falling $out_rising $out_falling $gain $slope] "lag inputs"] \
        held_rising held_falling out_rising out_falling gain slope
    if {$gain == 0 || $slope <= 0} {
        fail "the lag needs a nonzero gain and a positive slope, not $gain and $slope"
    }
    set held [expr {$held_rising - $held_falling}]
    set followed [expr {($out_rising - $out_falling) / $gain}]
    return [expr {($held - $followed) / (2 * $slope)}]
}

# Boundary trim

# A higher code raises the threshold by one step. Ties round away from zero,
# which is upwards for every code in range (1.5 gives 2, 5.5 gives 6).
proc measure::trim_code {offset step {mid 3.5} {codes 8}} {
    set offset [number $offset "trim offset"]
    set step [number $step "trim step"]
    set mid [number $mid "trim mid code"]
    if {$step <= 0} {
        fail "trim step must be positive, not $step"
    }
    if {![string is integer -strict $codes] || $codes < 1} {
        fail "trim code count must be a positive integer, not \"$codes\""
    }
    set code [expr {round($mid - $offset / $step)}]
    return [expr {min(max($code, 0), $codes - 1)}]
}

# Decisions of one boundary with the input held half a step above its
# threshold and the word stepped from code 0 up, one decision a code. The
# highest code still deciding high leaves the offset nearest zero. A trim out
# of range gives the end code, and the status says which end.
proc measure::stepped_trim {decisions {codes 8}} {
    if {![string is integer -strict $codes] || $codes < 2} {
        fail "trim code count must be an integer of 2 or more, not \"$codes\""
    }
    if {[llength $decisions] != $codes} {
        fail "stepped trim needs $codes decisions, one a code, got [llength $decisions]"
    }
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            fail "decision \"$decision\" is not 0 or 1"
        }
    }

    # Highest code deciding high
    set high [lsearch -exact -all $decisions 1]
    if {[llength $high] == 0} {
        return [dict create code 0 status "no code high"]
    }
    set code [lindex $high end]
    if {[llength $high] == $codes} {
        return [dict create code $code status "every code high"]
    }
    if {[llength $high] != $code + 1} {
        return [dict create code $code status "not monotonic"]
    }
    return [dict create code $code status ok]
}

# Power

proc measure::power_shares {supplies} {
    if {[catch {dict size $supplies} count] || $count == 0} {
        fail "no supplies given"
    }
    set shares {}
    set total 0.0
    dict for {name reading} $supplies {
        if {$name eq "total"} {
            fail "a supply may not be named total"
        }
        if {[llength $reading] != 2} {
            fail "supply $name needs {volts amps}, got \"$reading\""
        }
        lassign $reading volts amps
        set power [expr {[number $volts "$name voltage"] * [number $amps "$name current"] * 1e3}]
        dict set shares $name $power
        set total [expr {$total + $power}]
    }
    dict set shares total $total
    return $shares
}

proc measure::bank_ratio {gated ungated} {
    set gated [number $gated "gated power"]
    set ungated [number $ungated "ungated power"]
    if {$ungated <= 0} {
        fail "ungated power must be positive, not $ungated"
    }
    return [expr {100.0 * $gated / $ungated}]
}

proc measure::saving {gated ungated} {
    set gated [number $gated "gated power"]
    set ungated [number $ungated "ungated power"]
    if {$ungated <= 0} {
        fail "ungated power must be positive, not $ungated"
    }
    return [expr {100.0 * ($ungated - $gated) / $ungated}]
}
