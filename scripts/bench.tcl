# Bench plumbing

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels {group detector_slice detector aurgate_core}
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

# Key of a deck, the same for two decks that simulate the same circuit in the same way: the text
# with each included file's text in its place, without comments and blank lines, with only the
# last .temp line (the one ngspice simulates at), followed by the contents of every other file
# that the text names by its full path (kit models, the logic's compiled simulation). A session
# that sets the temperature itself after each reset gives it as temperature, and then every
# .temp line of the deck is left out. A setting of the run that this deck does not use, such as
# the convert bench's sine for its trim, is named in unused: its .param line is left out, and
# the key fails if the name is found anywhere else in the deck.
proc bench::deck_key {text {temperature ""} {unused {}}} {
    set expanded {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {![file isfile $path]} {
                error "the deck includes $path, which does not exist"
            }
            set handle [open $path]
            lappend expanded {*}[split [read $handle] \n]
            close $handle
        } else {
            lappend expanded $line
        }
    }
    set kept {}
    set last ""
    foreach line $expanded {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set last [string trim $line]
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> name] && [string tolower $name] in $unused} {
            continue
        }
        lappend kept $line
    }
    foreach name $unused {
        if {[regexp -nocase "\\y$name\\y" [join $kept \n]]} {
            error "the deck uses $name, which was named as unused"
        }
    }
    lappend kept [expr {$temperature eq "" ? $last : "session temperature $temperature"}]
    set named {}
    foreach token [regexp -all -inline {/[^\s"'=(),\[\]]+} [join $kept \n]] {
        if {[file isfile $token]} {
            lappend named $token
        }
    }
    set sums [expr {[llength $named] ? [exec sha256sum {*}[lsort -unique $named]] : ""}]
    return [lindex [exec sha256sum << "[join $kept \n]\n$sums"] 0]
}

namespace eval bench {
    # Where runs shared between benches keep their logs, and how often a run that waits on
    # another's identical simulation looks for its log, every two seconds, before it simulates itself
    variable share_folder [file join $root build shared_runs]
    variable share_polls 450
    variable share_interval 2000
}

# A simulation that other runs of the sign-off may also need, such as a corner's trim, which the
# ramp and the sine runs of a corner, and slow and slow_cold, share. The first run of a key
# evaluates script, whose result is the simulation's log, and keeps the log; a run that finds
# the simulation under way waits for it, and any later run takes the kept log. The log is also
# written to the run folder as name.log and read for simulator errors. Returns the log and
# whether it was taken from another run.
proc bench::shared {key name script} {
    variable share_folder
    variable share_polls
    variable share_interval
    file mkdir $share_folder
    set kept [file join $share_folder $key.log]
    set lock [file join $share_folder $key.lock]
    for {set poll 0} {$poll < $share_polls} {incr poll} {
        if {[file exists $kept]} {
            set handle [open $kept]
            set output [read $handle]
            close $handle
            set handle [open [file join [folder] $name.log] w]
            puts -nonewline $handle $output
            close $handle
            say "$name: the same simulation was made by another run; its log is $kept"
            return [list [check_log $name 0 ""] 1]
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            close $handle
            if {[catch {uplevel 1 $script} output options]} {
                file delete $lock
                return -options $options $output
            }
            set partial [file join $share_folder $key.[pid]]
            set handle [open $partial w]
            puts -nonewline $handle $output
            close $handle
            file rename -force $partial $kept
            file delete $lock
            return [list $output 0]
        }
        if {$poll == 0} {
            say "$name: another run is making the same simulation; waiting for its log"
        }
        after $share_interval
    }
    say "$name: no log came from the other run after $share_polls looks; simulating here"
    return [list [uplevel 1 $script] 0]
}

# A whole deck run through bench::shared
proc bench::run_shared {name text {unused {}}} {
    set deck [file join [folder] $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return [shared [deck_key $text "" $unused] $name [list bench::run $name $text]]
}

# Read a finished run's log, failing on any simulator error
proc bench::check_log {name status message} {
    variable failures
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
    foreach pattern $failures {
        if {[regexp -- $pattern "$output\n$errors" line]} {
            error "ngspice run $name failed ($line); see $log"
        }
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
    variable failures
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
    foreach pattern $failures {
        if {[regexp -- $pattern $output line]} {
            error "ngspice failed ($line); see [dict get $sessions $chan name].log"
        }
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
