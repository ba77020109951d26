# Boundary comparator trim for the benches

namespace eval trim {
    variable boundaries {8 16 24}
    variable lsb 0.01875
    variable period 4e-9
    # Threshold shift per trim code, from the trim_range deck at typical
    variable step_mv 2.46
    # Code c shifts the threshold by (c - centre) steps, and a higher code raises it
    variable centre 3.5
    variable codes 8
    # Offset-binary zero, the word applied before trim
    variable untrimmed 4
    variable picked [dict create 8 4 16 4 24 4]
    # Cycles before the first code of each boundary, so the input settles at its new level
    variable settle 1
    variable guard_limit 10e-6
    # Waveform scale parameters of the bench
    variable waveforms {ktrim krec}
}

proc trim::waveform_commands {on} {
    variable waveforms
    return [join [lmap name $waveforms {string cat "alterparam $name=" [expr {$name eq $on}]}] \n]
}

proc trim::threshold {boundary} {
    variable lsb
    return [expr {($boundary - 16) * $lsb}]
}

proc trim::shift_mv {code} {
    variable step_mv
    variable centre
    return [expr {($code - $centre) * $step_mv}]
}

# Input held above each threshold while the word steps, in volts
proc trim::hold_offset {} {
    variable step_mv
    return [expr {$step_mv / 2 * 1e-3}]
}

proc trim::bits {code} {
    return [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# A schedule gives the cycle at which each boundary's window starts
proc trim::window_cycles {} {
    variable settle
    variable codes
    return [expr {$settle + $codes}]
}

proc trim::code_cycle {schedule boundary code} {
    variable settle
    return [expr {[dict get $schedule $boundary] + $settle + $code}]
}

# Word of one boundary in a cycle, code 0 while the input settles and then each code in turn
proc trim::stepped_code {schedule boundary cycle} {
    variable settle
    variable codes
    variable untrimmed
    set offset [expr {$cycle - [dict get $schedule $boundary] - $settle}]
    if {$offset < -$settle || $offset >= $codes} {
        return $untrimmed
    }
    return [expr {max($offset, 0)}]
}

# One boundary after the other on a shared input (convert)
proc trim::sequential_schedule {lead} {
    variable boundaries
    set schedule [dict create]
    set cycle $lead
    foreach boundary $boundaries {
        dict set schedule $boundary $cycle
        incr cycle [window_cycles]
    }
    return $schedule
}

# Every boundary at once on its own input (transitions)
proc trim::parallel_schedule {lead} {
    variable boundaries
    set schedule [dict create]
    foreach boundary $boundaries {
        dict set schedule $boundary $lead
    }
    return $schedule
}

proc trim::schedule_end {schedule} {
    return [expr {[tcl::mathfunc::max {*}[dict values $schedule]] + [window_cycles]}]
}

# Per-cycle input of the whole converter, each boundary's threshold plus half a step during its window
proc trim::staircase {schedule cycles} {
    variable boundaries
    set values {}
    set level 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach boundary $boundaries {
            if {$cycle == [dict get $schedule $boundary]} {
                set level [expr {[threshold $boundary] + [hold_offset]}]
            }
        }
        lappend values $level
    }
    return $values
}

# Parameters of the static trim words
proc trim::parameters {{codes ""}} {
    variable boundaries
    variable picked
    if {$codes eq ""} {
        set codes $picked
    }
    set words {}
    foreach boundary $boundaries {
        foreach bit {2 1 0} value [bits [dict get $codes $boundary]] {
            lappend words tb${boundary}_$bit=$value
        }
    }
    return ".param [join $words] kguard=0"
}

proc trim::pins {} {
    variable boundaries
    set pins {}
    foreach boundary $boundaries {
        foreach bit {2 1 0} {
            lappend pins t${boundary}_$bit
        }
    }
    return [join $pins]
}

# Trim pins through 100 ohm, the static word in series with the stepped word scaled by ktrim.
# Set every static word to code 0 while ktrim is 1, because the two add.
proc trim::pin_sources {{schedule ""} {cycles 0}} {
    variable period
    set lines {}
    foreach pin [pins] {
        set name [string range $pin 1 end]
        if {$schedule eq ""} {
            lappend lines "v$pin ${pin}_s 0 {vsup*tb$name}"
        } else {
            lassign [split $name _] boundary bit
            set values {}
            for {set cycle 0} {$cycle < $cycles} {incr cycle} {
                set value [lindex [bits [stepped_code $schedule $boundary $cycle]] [expr {2 - $bit}]]
                lappend values [expr {$value ? "{ktrim*vsup}" : 0}]
            }
            lappend lines "v$pin ${pin}_w 0 {vsup*tb$name}" \
                "vs$pin ${pin}_s ${pin}_w pwl([join [bench::staircase $values $period 50e-12]])"
        }
        lappend lines "r$pin ${pin}_s $pin 100"
    }
    return [join $lines \n]
}

proc trim::word_settings {codes} {
    set settings {}
    dict for {boundary code} $codes {
        foreach bit {2 1 0} value [bits $code] {
            lappend settings tb${boundary}_$bit=$value
        }
    }
    return $settings
}

proc trim::apply_commands {codes} {
    return [join [lmap setting [word_settings $codes] {string cat "alterparam " $setting}] \n]
}

# Code of each boundary from its decisions at codes 0 to 7
proc trim::pick {decisions} {
    variable picked
    dict for {boundary list} $decisions {
        set result [measure::stepped_trim $list]
        set code [dict get $result code]
        set seen "decisions [join $list {}] from code 0 up"
        switch -- [dict get $result status] {
            "no code high" {
                bench::say "boundary $boundary: no code high ($seen), so the offset is beyond the trim range and code $code is taken"
            }
            "every code high" {
                bench::say "boundary $boundary: every code high ($seen), so the offset may be beyond the trim range and code $code is taken"
            }
            "not monotonic" {
                bench::say "boundary $boundary: $seen are not monotonic, and code $code is taken"
            }
        }
        dict set picked $boundary $code
    }
    return $picked
}

# Commands that print each boundary preamp's output with its input held at its threshold, at 1.2 V and 27 C.
# On a shared input each boundary needs its own operating point, and where every comparator has its own
# input offset by its threshold, one operating point at zero holds all three.
# A reset reloads the deck's temperature, so option temp must follow it.
proc trim::guard_commands {prefix {inputs shared}} {
    variable boundaries
    set outputs {
        8 {xslice.opl xslice.onl}
        16 {xslice.oph xslice.onh}
        24 {op24 on24}
    }
    set passes [expr {$inputs eq "shared" ? [lmap boundary $boundaries {list $boundary}] : [list $boundaries]}]
    set commands {}
    foreach pass $passes {
        set level [expr {$inputs eq "shared" ? [threshold [lindex $pass 0]] : 0}]
        lappend commands "alterparam vsup=1.2" [waveform_commands none] \
            "alterparam kguard=$level" "reset" "option temp=27" "op"
        foreach boundary $pass {
            lassign [lmap node [dict get $outputs $boundary] {string cat $prefix . $node}] positive negative
            lappend commands "let guard$boundary = v($positive) - v($negative)" "print guard$boundary"
        }
    }
    return [join $commands \n]
}

proc trim::guard_values {output} {
    variable boundaries
    return [lmap boundary $boundaries {measure::value_of $output guard$boundary}]
}

proc trim::compare_guard {before after} {
    variable guard_limit
    set worst 0.0
    foreach old $before new $after {
        set worst [expr {max($worst, abs($new - $old))}]
    }
    bench::figure guard_shift_uv [expr {$worst * 1e6}]
    if {$worst > $guard_limit} {
        error [format "a boundary preamp output moved by %.1f uV across the corner change; the die was not kept" [expr {$worst * 1e6}]]
    }
}

# Guard through an open session
proc trim::guard {session prefix {inputs shared}} {
    set values [guard_values [bench::send $session [guard_commands $prefix $inputs]]]
    bench::send $session "alterparam kguard=0"
    return $values
}

# Clock falls 1 ns into each cycle, and the code leaves the output register two capture edges later
proc trim::sample_time {n} {
    variable period
    return [expr {$n * $period + 1.025e-9}]
}

proc trim::read_time {n} {
    variable period
    return [expr {$n * $period + 10e-9}]
}
