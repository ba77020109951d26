# Bench plumbing

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels {group detector_slice detector strobe aurgate_core}
}

# Report progress on stderr, so it never reads as a figure
proc bench::say {message} {
    puts stderr "[file tail $::argv0]: $message"
    flush stderr
}

proc bench::setting {name {default ""}} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} {
        return $::env($key)
    }
    if {$default ne ""} {
        return $default
    }
    error "$key is not set; run this bench through signoff"
}

# Include the kit header, the leaf cells and the levels above
proc bench::includes {args} {
    variable root
    variable levels
    set lines [list ".include [setting header]" ".include [setting netlist]"]
    set handle [open [setting netlist]]
    set cells [read $handle]
    close $handle
    # The logic's d_cosim names its Icarus file relative to the project root
    if {"logic_cosim" in $args && [file normalize [pwd]] ne $root} {
        error "the logic in d_cosim must run from the project root $root, not from [pwd]"
    }
    foreach level [concat $levels $args] {
        # Skip a level that the sign-off supplies itself, as it does for a drawn block
        if {[regexp -nocase -line "^\\.subckt\\s+$level\\s" $cells]} {
            continue
        }
        set handle [open [file join $root spice $level.spice]]
        lappend lines [string map [list \$ROOT $root] [read $handle]]
        close $handle
    }
    return [join $lines \n]
}

# Kit header text of the same die on typical transistors and passives. Only the corner's
# library sections change, so the seed and the order of the draws stay those of the corner.
proc bench::typical_header_text {text} {
    set typical {mos tt res typ cap typ hbt typ dio tt}
    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s} $line]} {
            if {![regexp {^(\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_(tt|ss|ff|sf|fs|typ|bcs|wcs)(_mismatch)?\s*$} $line -> head kind corner mismatch]} {
                error "no typical section is known for the header line \"$line\""
            }
            set line "$head${kind}_[dict get $typical $kind]$mismatch"
            lappend found $kind
        }
        lappend lines $line
    }
    foreach kind {mos res cap} {
        if {$kind ni $found} {
            error "the header has no $kind library section"
        }
    }
    return [join $lines \n]
}

# Write the typical header into the run folder and return its path
proc bench::typical_header {} {
    set handle [open [setting header]]
    set text [read $handle]
    close $handle
    set path [file join [folder] typical_header.spice]
    set handle [open $path w]
    puts -nonewline $handle [typical_header_text $text]
    close $handle
    return $path
}

# The same deck on the typical header
proc bench::on_typical {deck} {
    set line ".include [setting header]\n"
    if {[string first $line $deck] < 0} {
        error "the deck does not include the kit header [setting header]"
    }
    return [string map [list $line ".include [typical_header]\n"] $deck]
}

proc bench::folder {} {
    return [setting dir [pwd]]
}

# Run one deck and return its log, failing on any simulator error
proc bench::run {name text} {
    return [lindex [run_all [list $name $text]] 0]
}

# Run several decks at once, one ngspice process each, and return their logs in order
proc bench::run_all {decks} {
    set runs {}
    foreach {name text} $decks {
        set deck [file join [folder] $name.sp]
        set handle [open $deck w]
        puts $handle $text
        close $handle
        say "running $name"
        # Keep stderr apart, because the Icarus shim writes into the middle of printed values
        lappend runs $name [open "|ngspice -b $deck > [file join [folder] $name.log] 2> [file join [folder] $name.err]" w]
    }
    set logs {}
    foreach {name pipe} $runs {
        set status [catch {close $pipe} message]
        lappend logs [check_log $name $status $message]
    }
    return $logs
}

# Drop the singular matrices that ngspice met inside a dynamic gmin stepping that it then
# completed. Each one failed a single step, which ngspice retried with a larger gmin, and the
# completed stepping solved the circuit. Any other line inside the stepping keeps it whole.
proc bench::recovered_stepping {text} {
    return [regsub -all -line {^Note: Starting dynamic gmin stepping\n(?:Warning: singular matrix:[^\n]*\n|[ \t]*\n)*Note: Dynamic gmin stepping completed$} \
        $text "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"]
}

# The first line of a log that shows a simulator failure, or nothing
proc bench::failure_line {text} {
    variable failures
    set checked [recovered_stepping $text]
    foreach pattern $failures {
        if {[regexp -- $pattern $checked line]} {
            return $line
        }
    }
    return ""
}

# Read a finished run's log, failing on any simulator error
proc bench::check_log {name status message} {
    set log [file join [folder] $name.log]
    if {![file exists $log]} {
        error "ngspice left no log for $name: $message"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    set errors ""
    if {[file exists [file rootname $log].err]} {
        set handle [open [file rootname $log].err]
        set errors [read $handle]
        close $handle
    }
    set line [failure_line "$output\n$errors"]
    if {$line ne ""} {
        error "ngspice run $name failed ($line); see $log"
    }
    if {$status} {
        error "ngspice run $name exited with an error ($message); see $log"
    }
    return $output
}

# Print one figure in the form the sign-off reads
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Staircase source text for a list of per-cycle values, changing at the start of each track phase
proc bench::staircase {values period edge} {
    set points [list 0 [lindex $values 0]]
    set cycle 0
    foreach value $values {
        if {$cycle > 0} {
            set start [expr {$cycle * $period}]
            lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $edge}]] $value
        }
        set previous $value
        incr cycle
    }
    return $points
}

namespace eval bench {
    variable sessions [dict create]
    variable failures {
        {(?m)^\s*(Error|ERROR|Fatal)\y}
        {(?i)timestep too small}
        {simulation\(s\) aborted}
        {(?m)^\s*Warning: .*singular}
        {no such command}
        {(?m)^Too (few|many) parameters}
        {(?i)measure .* failed}
        {Unable to open input file}
        {mismatched XSPICE/co-simulator}
    }
}

# Open one ngspice process on a deck, so a die can be trimmed and then measured in the same run
proc bench::open_session {name text} {
    variable sessions
    set deck [file join [folder] $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [open [file join [folder] $name.log] w]
    say "starting ngspice on $name"
    set chan [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $chan -buffering line
    dict set sessions $chan [dict create log $log name $name]
    send $chan "set num_threads=1"
    return $chan
}

# Send commands and wait for their output; any simulator error ends the bench
proc bench::send {chan commands} {
    # Send long lists in batches, because ngspice blocks on a full output pipe while we write
    set lines [split $commands \n]
    if {[llength $lines] > 100} {
        set output ""
        for {set first 0} {$first < [llength $lines]} {incr first 100} {
            append output [send $chan [join [lrange $lines $first [expr {$first + 99}]] \n]]
        }
        return $output
    }
    variable sessions
    set log [dict get $sessions $chan log]
    set marker "@@end-of-commands@@"
    puts $chan $commands
    puts $chan "echo $marker"
    set output ""
    while {1} {
        if {[gets $chan line] < 0} {
            puts $log $output
            close $log
            catch {close $chan}
            error "ngspice stopped before the commands ended; see [dict get $sessions $chan name].log"
        }
        if {$line eq $marker} {
            break
        }
        append output $line\n
    }
    puts -nonewline $log $output
    flush $log
    set line [failure_line $output]
    if {$line ne ""} {
        error "ngspice failed ($line); see [dict get $sessions $chan name].log"
    }
    return $output
}

proc bench::close_session {chan} {
    variable sessions
    puts $chan quit
    catch {close $chan}
    close [dict get $sessions $chan log]
    dict unset sessions $chan
}
