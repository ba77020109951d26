# Production trim from tester logs

package require Tcl 8.6

namespace eval production_trim {
    variable boundaries {8 16 24}
    variable words 8
    # Offset-binary zero, the word of an untrimmed part
    variable untrimmed 4
    variable lsb_mv 18.75
}

proc production_trim::say {message} {
    puts stderr "production_trim: $message"
    flush stderr
}

proc production_trim::threshold_mv {boundary} {
    variable lsb_mv
    return [expr {($boundary - 16) * $lsb_mv}]
}

proc production_trim::is_number {value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

# Tester log text as a dict: boundary, latency and one {word input_mv decision} a cycle.
# A word of "-" marks a cycle outside every ramp, whose B read still counts.
proc production_trim::parse_log {text name} {
    variable boundaries
    variable words
    set boundary ""
    set latency ""
    set header 0
    set ended 0
    set cycles {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$name, line $number"
        if {$ended} {
            error "$where follows the end line: \"$line\""
        }
        set fields [regexp -all -inline {\S+} $line]

        # Read the header lines
        switch -- [lindex $fields 0] {
            boundary {
                if {$boundary ne "" || [llength $fields] != 2 || [lindex $fields 1] ni $boundaries} {
                    error "$where is not a valid boundary line: \"$line\""
                }
                set boundary [lindex $fields 1]
                continue
            }
            latency {
                if {$latency ne "" || [llength $fields] != 2
                        || ![string is digit -strict [lindex $fields 1]]} {
                    error "$where is not a valid latency line: \"$line\""
                }
                set latency [expr {int([lindex $fields 1])}]
                continue
            }
            cycle {
                if {$boundary eq "" || $latency eq "" || $header
                        || $fields ne [list cycle word input_mv B$boundary]} {
                    error "$where is not the expected column line \"cycle word input_mv B$boundary\",\
                        after the boundary and latency lines: \"$line\""
                }
                set header 1
                continue
            }
            end {
                if {[llength $fields] != 1} {
                    error "$where is not a valid end line: \"$line\""
                }
                set ended 1
                continue
            }
        }

        # Read a cycle line
        if {!$header} {
            error "$where comes before the column line: \"$line\""
        }
        if {[llength $fields] != 4} {
            error "$where does not hold four fields: \"$line\""
        }
        lassign $fields cycle word input decision
        if {![string is digit -strict $cycle] || $cycle != [llength $cycles]} {
            error "$where should be cycle [llength $cycles]: \"$line\""
        }
        if {$word ne "-" && !([string is digit -strict $word] && $word < $words)} {
            error "$where holds word \"$word\", which is not - or 0 to [expr {$words - 1}]"
        }
        if {![is_number $input]} {
            error "$where holds input \"$input\", which is not a number"
        }
        if {$decision ni {0 1}} {
            error "$where holds B$boundary \"$decision\", which is not 0 or 1"
        }
        lappend cycles [list $word [expr {double($input)}] $decision]
    }

    if {$boundary eq "" || $latency eq "" || !$header} {
        error "$name lacks its boundary, latency or column line"
    }
    if {!$ended} {
        error "$name stops after cycle [expr {[llength $cycles] - 1}] without its end line, so the log is truncated"
    }
    return [dict create name $name boundary $boundary latency $latency cycles $cycles]
}

proc production_trim::read_log {path} {
    if {![file isfile $path]} {
        error "tester log $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_log $text [file tail $path]]
}

# Ramp of each word as {cycle input_mv decision}, each input paired with the B read latency cycles later
proc production_trim::ramps {log} {
    set name [dict get $log name]
    set boundary [dict get $log boundary]
    set latency [dict get $log latency]
    set cycles [dict get $log cycles]
    set ramps [dict create]
    set previous "-"
    set cycle 0
    foreach row $cycles {
        lassign $row word input
        if {$word ne "-"} {
            if {[dict exists $ramps $word] && $word ne $previous} {
                error "$name: word $word comes back at cycle $cycle after another word"
            }
            set read [expr {$cycle + $latency}]
            if {$read >= [llength $cycles]} {
                error "$name: the B$boundary read of cycle $cycle, due at cycle $read, is missing,\
                    so the log is truncated"
            }
            dict lappend ramps $word [list $cycle $input [lindex $cycles $read 2]]
        }
        set previous $word
        incr cycle
    }
    if {[dict size $ramps] == 0} {
        error "$name holds no ramp"
    }
    return $ramps
}

# Transition of one rising ramp, midway between the last low decision and the level after it
proc production_trim::transition {boundary word ramp} {
    set where "boundary $boundary, word $word"
    if {[llength $ramp] < 2} {
        error "$where: the ramp has [llength $ramp] level, too few for a transition"
    }
    foreach earlier [lrange $ramp 0 end-1] later [lrange $ramp 1 end] {
        lassign $earlier -> low
        lassign $later cycle high
        if {$high <= $low} {
            error "$where: the ramp does not rise ($high mV at cycle $cycle after $low mV),\
                and only a rising ramp can be read"
        }
    }
    lassign [lindex $ramp 0] -> bottom first
    lassign [lindex $ramp end] -> top last
    if {$first != 0} {
        error "$where: B$boundary is already high at the bottom of the ramp ($bottom mV),\
            so the transition lies below the ramp"
    }
    if {$last != 1} {
        error "$where: B$boundary is still low at the top of the ramp ($top mV),\
            so the transition lies above the ramp"
    }
    set index [lsearch -exact -all -index 2 $ramp 0]
    set index [lindex $index end]
    return [expr {([lindex $ramp $index 1] + [lindex $ramp $index+1 1]) / 2.0}]
}

# Transition of every word of every boundary, from logs that may each hold some words of one boundary
proc production_trim::collect {logs} {
    variable boundaries
    variable words
    if {[llength $logs] == 0} {
        error "no tester logs were given"
    }
    set found [dict create]
    foreach log $logs {
        set boundary [dict get $log boundary]
        dict for {word ramp} [ramps $log] {
            if {[dict exists $found $boundary $word]} {
                error "word $word of boundary $boundary is ramped in more than one log\
                    ([dict get $found $boundary $word log] and [dict get $log name])"
            }
            dict set found $boundary $word log [dict get $log name]
            dict set found $boundary $word mv [transition $boundary $word $ramp]
        }
    }
    set transitions [dict create]
    foreach boundary $boundaries {
        set missing {}
        for {set word 0} {$word < $words} {incr word} {
            if {![dict exists $found $boundary $word]} {
                lappend missing $word
            } else {
                dict set transitions $boundary $word [dict get $found $boundary $word mv]
            }
        }
        if {[llength $missing]} {
            error "boundary $boundary has no ramp for word [join $missing {, }]"
        }
    }
    return $transitions
}

# Word whose transition lies nearest the threshold; of two equally near, the lower word
proc production_trim::pick {transitions threshold} {
    set best ""
    foreach word [lsort -integer [dict keys $transitions]] {
        set distance [expr {abs([dict get $transitions $word] - $threshold)}]
        if {$best eq "" || $distance < $nearest} {
            set best $word
            set nearest $distance
        }
    }
    if {$best eq ""} {
        error "no transitions to pick a word from"
    }
    return $best
}

# Picked word with the transitions before and after trim, for each boundary
proc production_trim::results {transitions} {
    variable untrimmed
    set results [dict create]
    dict for {boundary by_word} $transitions {
        set threshold [threshold_mv $boundary]
        set word [pick $by_word $threshold]
        dict set results $boundary [dict create threshold $threshold word $word \
            before [dict get $by_word $untrimmed] after [dict get $by_word $word]]
    }
    return $results
}

proc production_trim::table {results} {
    variable untrimmed
    set lines [list "# Aurgate production trim" \
        "# Transitions of the differential input at the B pins in mV, before trim at the untrimmed word and after at the picked word" \
        [format "%-8s %12s %14s %10s %4s %9s" boundary threshold_mv untrimmed_word before_mv word after_mv]]
    dict for {boundary result} $results {
        dict with result {
            lappend lines [format "%-8s %12.2f %14d %10.2f %4d %9.2f" \
                $boundary $threshold $untrimmed $before $word $after]
        }
    }
    return "[join $lines \n]\n"
}

# Write the table through a scratch file, so a failed run never leaves a partial one
proc production_trim::write_table {path results} {
    file mkdir [file dirname $path]
    set scratch $path.partial
    set handle [open $scratch w]
    puts -nonewline $handle [table $results]
    close $handle
    file rename -force $scratch $path
}

proc production_trim::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh scripts/production_trim.tcl TABLE LOG..."
        return 2
    }
    set logs [lassign $arguments path]

    # Drop an old table first, so a failure leaves none behind
    file delete -force $path
    if {[catch {
        set parsed {}
        foreach file $logs {
            set log [read_log $file]
            lappend parsed $log
            set ramped [lsort -integer -unique [lsearch -all -inline -not -exact \
                [lmap row [dict get $log cycles] {lindex $row 0}] -]]
            say "read [dict get $log name], boundary [dict get $log boundary], words [join $ramped {, }]"
        }
        set results [results [collect $parsed]]
        dict for {boundary result} $results {
            dict with result {
                say [format "boundary %d: word %d, transition %.2f mV before and %.2f mV after, ideal %.2f mV" \
                    $boundary $word $before $after $threshold]
            }
        }
        write_table $path $results
    } message]} {
        say "$message; no table written"
        return 1
    }
    say "wrote $path"
    return 0
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    exit [production_trim::main $argv]
}
