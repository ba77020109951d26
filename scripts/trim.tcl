# Boundary comparator trim for the whole converter

namespace eval trim {
    variable boundaries {8 16 24}
    variable lsb 0.01875
    variable period 4e-9
    variable lead 2
    variable tail 3
    # A coarse ramp finds the untrimmed transition, a fine one confirms the trimmed one
    variable passes {coarse {steps 21 spacing 2e-3} fine {steps 13 spacing 1e-3}}
    # Threshold shift per trim code, from the trim_range deck at typical
    variable step_mv 2.37
    # Offset-binary zero, the word applied before trim
    variable untrimmed 4
    variable codes [dict create 8 4 16 4 24 4]
    variable guard_limit 10e-6
    # Waveform scale parameters of the bench
    variable waveforms {kcoarse kfine krec}
}

proc trim::waveform_commands {on} {
    variable waveforms
    return [join [lmap name $waveforms {string cat "alterparam $name=" [expr {$name eq $on}]}] \n]
}

proc trim::threshold {boundary} {
    variable lsb
    return [expr {($boundary - 16) * $lsb}]
}

proc trim::steps {pass} {
    variable passes
    return [dict get $passes $pass steps]
}

# Per-cycle input offsets of one ramp, centred on zero
proc trim::offsets {pass} {
    variable passes
    set steps [dict get $passes $pass steps]
    set spacing [dict get $passes $pass spacing]
    set values {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend values [expr {($i - ($steps - 1) / 2) * $spacing}]
    }
    return $values
}

proc trim::ramp {boundary pass} {
    return [lmap offset [offsets $pass] {expr {[threshold $boundary] + $offset}}]
}

# Per-cycle input of the whole converter: each boundary in turn
proc trim::staircase {pass} {
    variable boundaries
    variable lead
    variable tail
    set values [lrepeat $lead 0.0]
    foreach boundary $boundaries {
        lappend values {*}[ramp $boundary $pass]
    }
    lappend values {*}[lrepeat $tail [lindex $values end]]
    return $values
}

proc trim::cycles {pass} {
    return [llength [staircase $pass]]
}

proc trim::first_sample {boundary pass} {
    variable boundaries
    variable lead
    return [expr {$lead + [lsearch $boundaries $boundary] * [steps $pass]}]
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

proc trim::bits {code} {
    return [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

proc trim::parameters {} {
    variable boundaries
    variable codes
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

# Trim pins are static, driven through 100 ohm
proc trim::pin_sources {} {
    set lines {}
    foreach pin [pins] {
        lappend lines "v$pin ${pin}_s 0 {vsup*tb[string range $pin 1 end]}" "r$pin ${pin}_s $pin 100"
    }
    return [join $lines \n]
}

proc trim::apply {session} {
    variable codes
    set commands {}
    dict for {boundary code} $codes {
        foreach bit {2 1 0} value [bits $code] {
            lappend commands "alterparam tb${boundary}_$bit=$value"
        }
    }
    bench::send $session [join $commands \n]
}

# Measures of the B pins during one ramp across every boundary in turn
proc trim::pin_measures {pass} {
    variable boundaries
    set steps [steps $pass]
    set commands {}
    foreach boundary $boundaries {
        set first [first_sample $boundary $pass]
        for {set n $first} {$n < $first + $steps} {incr n} {
            lappend commands "meas tran b${boundary}_$n find v(bnd$boundary) at=[read_time $n]"
        }
    }
    return [join $commands \n]
}

# Offsets in mV of each boundary from the B pin measures of one ramp
proc trim::pin_offsets {output pass} {
    variable boundaries
    set steps [steps $pass]
    set offsets [dict create]
    foreach boundary $boundaries {
        set first [first_sample $boundary $pass]
        set decisions {}
        for {set n $first} {$n < $first + $steps} {incr n} {
            lappend decisions [expr {round([measure::value_of $output b${boundary}_$n])}]
        }
        dict set offsets $boundary [edge_offset $boundary $pass $decisions]
    }
    return $offsets
}

# Offset of one transition from its threshold, in mV; empty when the ramp holds none
proc trim::edge_offset {boundary pass decisions} {
    if {[catch {measure::transition [offsets $pass] $decisions} edge]} {
        bench::say "boundary $boundary: no transition within the $pass ramp ($edge)"
        return ""
    }
    return [expr {$edge * 1e3}]
}

# Untrimmed transition, computed code, confirming transition
proc trim::run {session measure} {
    variable codes
    variable untrimmed
    variable step_mv
    bench::say "trim at 1.2 V and 27 C"
    bench::send $session "option temp=27\nalterparam vsup=1.2"
    set before [{*}$measure $session coarse]
    dict for {boundary offset} $before {
        if {$offset eq ""} {
            error "boundary $boundary has no transition within the untrimmed ramp, so it can't be trimmed"
        }
        dict set codes $boundary [measure::trim_code $offset $step_mv $untrimmed]
        bench::figure untrimmed_offset_b${boundary}_mv $offset
    }
    apply $session
    set after [{*}$measure $session fine]
    dict for {boundary offset} $after {
        bench::figure trim_code_b$boundary [dict get $codes $boundary]
        if {$offset ne ""} {
            bench::say [format "boundary %d: code %d, %.2f mV before and %.2f mV after trim" \
                $boundary [dict get $codes $boundary] [dict get $before $boundary] $offset]
            bench::figure trimmed_offset_b${boundary}_mv $offset
        }
    }
    return [dict create before $before after $after]
}

# Commands that print each boundary preamp's output with the input held at its threshold, at 1.2 V and 27 C
proc trim::guard_commands {prefix} {
    variable boundaries
    set outputs {
        8 {xslice.opl xslice.onl}
        16 {xslice.oph xslice.onh}
        24 {op24 on24}
    }
    set commands {}
    foreach boundary $boundaries {
        lassign [lmap node [dict get $outputs $boundary] {string cat $prefix . $node}] positive negative
        lappend commands "alterparam vsup=1.2" [waveform_commands none] \
            "alterparam kguard=[threshold $boundary]" "option temp=27" "reset" "op" \
            "let guard$boundary = v($positive) - v($negative)" "print guard$boundary"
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
proc trim::guard {session prefix} {
    set values [guard_values [bench::send $session [guard_commands $prefix]]]
    bench::send $session "alterparam kguard=0"
    return $values
}
