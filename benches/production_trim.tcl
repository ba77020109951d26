# Production trim on the tester sequence

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]
source [file join [file dirname [info script]] .. scripts production_trim.tcl]

set period 4e-9
set lead 2
set latency 2
set parallel 3

# Each word's ramp is centred where that word puts the transition of a comparator without offset,
# (word - 3.5) steps of 2.46 mV from the ideal threshold, and spans 10 mV on either side. The words
# reach 8.6 mV each way, so any offset that some word brings within half a step (9.8 mV) leaves
# every word's transition inside its own ramp, and every ramp crosses the ideal threshold.
# A 1 mV step gives the transition to 0.5 mV, a fifth of the trim step, in 21 cycles a word.
set half_span_mv 10.0
set step_mv 1.0

# Split each boundary into two runs of four words, about 90 cycles and 6 minutes each
set groups {{0 1 2 3} {4 5 6 7}}

# The tester reads the pins 2 ns into every cycle, 1 ns after the switches open. B then holds the
# decision of the sample taken two cycles earlier.
proc read_time {cycle} {
    global period
    return [format %.6g [expr {$cycle * $period + 2e-9}]]
}

proc ramp_levels {boundary word} {
    global half_span_mv step_mv
    set centre [expr {[production_trim::threshold_mv $boundary] + [trim::shift_mv $word]}]
    set count [expr {int(round(2 * $half_span_mv / $step_mv))}]
    set levels {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend levels [expr {$centre - $half_span_mv + $i * $step_mv}]
    }
    return $levels
}

# One {word applied_word level_mv} a cycle. Lead and tail cycles log "-" as their word while the
# pins hold the nearest ramp's word and level.
proc sequence {boundary words} {
    global lead latency
    set cycles {}
    foreach word $words {
        foreach level [ramp_levels $boundary $word] {
            lappend cycles [list $word $word $level]
        }
    }
    lassign [lindex $cycles 0] -> first bottom
    lassign [lindex $cycles end] -> last top
    set before [lrepeat $lead [list - $first $bottom]]
    set after [lrepeat $latency [list - $last $top]]
    return [concat $before $cycles $after]
}

# Trim pins through 100 ohm, the ramped boundary's word stepping with the sequence and the others
# at the untrimmed word
proc trim_pins {boundary cycles} {
    global period
    set lines {}
    foreach pin [trim::pins] {
        lassign [split [string range $pin 1 end] _] pin_boundary bit
        if {$pin_boundary == $boundary} {
            set values {}
            foreach cycle $cycles {
                set value [lindex [trim::bits [lindex $cycle 1]] [expr {2 - $bit}]]
                lappend values [expr {$value ? "{vsup}" : 0}]
            }
            lappend lines "v$pin ${pin}_s 0 pwl([join [bench::staircase $values $period 50e-12]])"
        } else {
            set value [lindex [trim::bits $trim::untrimmed] [expr {2 - $bit}]]
            lappend lines "v$pin ${pin}_s 0 [expr {$value ? "{vsup}" : 0}]"
        }
        lappend lines "r$pin ${pin}_s $pin 100"
    }
    return [join $lines \n]
}

proc deck {boundary cycles} {
    global period
    set values [lmap cycle $cycles {expr {[lindex $cycle 2] * 1e-3 / 2}}]
    set source "pwl([join [bench::staircase [lmap value $values {format %.6g $value}] $period 50e-12]])"

    set commands [list "tran 20p [expr {[llength $cycles] * $period}] 0 50p" [converter::usage_commands]]
    for {set n 0} {$n < [llength $cycles]} {incr n} {
        lappend commands "meas tran in_c$n find v(vdiff) at=[read_time $n]" \
            "meas tran b_c$n find v(bnd$boundary) at=[read_time $n]"
    }

    return "* Aurgate production trim, boundary $boundary
[bench::includes logic_cosim]
.temp 27
.options noinit
.param vsup=1.2

[converter::sources]

[converter::input [list $source]]

* trim words, gating, and the reset released after the first cycle
[trim_pins $boundary $cycles]
vgate gate_en_s 0 {vsup}
rgate gate_en_s gate_en 100
vrst rst_s 0 pwl(0 0 6n 0 6.05n {vsup})
rrst rst_s rst_n 100

[converter::circuit logic_cosim]

* differential input at the pins, for the measures only
bdiff vdiff 0 v=v(inp)-v(inn)

[converter::control "v(bnd$boundary) v(vdiff)" [join $commands \n] [converter::solver 1]]
.end
"
}

# Start a deck as its own ngspice process, timed by bash
proc start {name text} {
    set base [file join [bench::folder] $name]
    set handle [open $base.sp w]
    puts $handle $text
    close $handle
    set script "TIMEFORMAT='%R %U %S'; { time ngspice -b '$base.sp' > '$base.log' 2> '$base.err'; } 2> '$base.time'"
    set pipe [open [list | bash -c $script] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $name $pipe]
    bench::say "running $name"
}

proc finish {name pipe} {
    global done
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict set done $name [list $status $message]
    bench::say "$name ended"
}

# Run every deck, no more than limit at once, and return each log with its wall and CPU seconds
proc run_decks {decks limit} {
    global done
    set done [dict create]
    set waiting $decks
    set started 0
    while {[dict size $done] < [llength $decks] / 2} {
        while {[llength $waiting] && $started - [dict size $done] < $limit} {
            set waiting [lassign $waiting name text]
            start $name $text
            incr started
        }
        vwait done
    }
    set results [dict create]
    foreach {name text} $decks {
        lassign [dict get $done $name] status message
        set output [bench::check_log $name $status $message]
        set handle [open [file join [bench::folder] $name.time]]
        set times [regexp -all -inline {[0-9.]+} [read $handle]]
        close $handle
        if {[llength $times] != 3} {
            error "bash left no timing for $name"
        }
        lassign $times wall user system
        dict set results $name [dict create output $output wall $wall cpu [expr {$user + $system}]]
    }
    return $results
}

# Tester log of one run, from its measures
proc write_log {path boundary cycles output} {
    global latency
    set lines [list "# Aurgate production trim tester log" "boundary $boundary" "latency $latency" \
        "cycle word input_mv B$boundary"]
    set n 0
    foreach cycle $cycles {
        set input [expr {[measure::value_of $output in_c$n] * 1e3}]
        set decision [expr {[measure::value_of $output b_c$n] > 0.5 ? 1 : 0}]
        lappend lines [format "%d %s %.3f %d" $n [lindex $cycle 0] $input $decision]
        incr n
    }
    lappend lines end
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Build one run for each boundary and group of words
set decks {}
set plans [dict create]
foreach group $groups {
    foreach boundary $trim::boundaries {
        set name boundary${boundary}_words[lindex $group 0]to[lindex $group end]
        set cycles [sequence $boundary $group]
        dict set plans $name [list $boundary $cycles]
        lappend decks $name [deck $boundary $cycles]
    }
}
bench::say "trim at 1.2 V and 27 C, [expr {[llength $decks] / 2}] runs of [llength $cycles] cycles, $parallel at a time"

# Simulate and write the tester logs
set runs [run_decks $decks $parallel]
set logs {}
dict for {name run} $runs {
    lassign [dict get $plans $name] boundary cycles
    set path [file join [bench::folder] tester_$name.txt]
    write_log $path $boundary $cycles [dict get $run output]
    lappend logs $path
    lassign [converter::usage [dict get $run output]] seconds points
    bench::figure ${name}_cpu_s $seconds
    bench::figure ${name}_points $points
    bench::figure ${name}_cycles [llength $cycles]
    bench::figure ${name}_process_cpu_s [dict get $run cpu]
    bench::figure ${name}_wall_s [dict get $run wall]
}

# Read the tester logs as the trim target does
set results [production_trim::results [production_trim::collect [lmap path $logs {production_trim::read_log $path}]]]
dict for {boundary result} $results {
    dict with result {
        bench::say [format "boundary %d: word %d, %.2f mV before and %.2f mV after, ideal %.2f mV" \
            $boundary $word $before $after $threshold]
        bench::figure trim_word_b$boundary $word
        bench::figure offset_before_mv_b$boundary [expr {$before - $threshold}]
        bench::figure offset_after_mv_b$boundary [expr {$after - $threshold}]
    }
}
