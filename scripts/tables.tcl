# Result tables of the dice and crossing runs

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval tables {
    variable limit_lsb 1.0
}

proc tables::fail {message} {
    return -level 2 -code error -errorcode {AURGATE TABLES} "tables: $message"
}

proc tables::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Corners

# Read the [[corner]] tables of one configuration file, in their order
proc tables::corners_of {path} {
    set corners {}
    set inside 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+))$} $line -> key text number_value]} {
            fail "$path line $number is not a plain corner setting: $line"
        }
        dict set corner $key [expr {$text ne "" ? $text : $number_value}]
    }
    if {$inside} {
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        fail "$path has no \[\[corner\]\]"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "a corner of $path has no $key"
            }
        }
    }
    return $corners
}

# Figures

# Every 'name = value' line that ngspice's meas and print write, in order of first appearance
proc tables::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

proc tables::format_value {value} {
    if {[measure::is_finite $value]} {
        return [format %.4g $value]
    }
    return $value
}

# Show a figure printed many times (one a comparator, say) by its count and extremes
proc tables::format_values {values} {
    set finite 1
    foreach value $values {
        set finite [expr {$finite && [measure::is_finite $value]}]
    }
    if {[llength $values] > 8 && $finite} {
        set sorted [lsort -real $values]
        return "[llength $values] values, [format_value [lindex $sorted 0]] to [format_value [lindex $sorted end]]"
    }
    set shown {}
    foreach value $values {
        lappend shown [format_value $value]
    }
    return [join $shown ", "]
}

# Escape a table cell
proc tables::cell {text} {
    return [string map {| \\|} $text]
}

proc tables::row {cells} {
    set escaped {}
    foreach text $cells {
        lappend escaped [cell $text]
    }
    return "| [join $escaped { | }] |"
}

proc tables::rule {count} {
    return "|[string repeat ---| $count]"
}

# Dice of the convert bench

# Point of one command run, from the first line of the header that signoff writes
proc tables::point_of {folder} {
    set header [file join $folder header.spice]
    set first [lindex [split [read_file $header] \n] 0]
    if {![regexp {^\* (\S+)((?: \S+=\S+)*)(?: sample (\d+))?$} $first -> corner changes seed]} {
        fail "$header does not begin with a run's point: $first"
    }
    set point [dict create corner $corner seed $seed]
    foreach change [split [string trim $changes]] {
        if {$change ne ""} {
            lassign [split $change =] key value
            dict set point $key $value
        }
    }
    if {![dict exists $point sine]} {
        fail "$header names no sine setting: $first"
    }
    return $point
}

# One table row for each convert run folder, with its figures or its failure
proc tables::dice_rows {bench_folder} {
    variable limit_lsb
    set folders [lsort [glob -nocomplain -type d [file join $bench_folder *]]]
    if {[llength $folders] == 0} {
        fail "$bench_folder holds no run folder"
    }
    set rows {}
    foreach folder $folders {
        set point [point_of $folder]
        set sine [measure::number [dict get $point sine] "sine setting of $folder"]
        set seed [dict get $point seed]
        set row [dict create corner [dict get $point corner] seed [expr {$seed eq "" ? "none" : $seed}] \
            sine [expr {$sine ? 1 : 0}] folder $folder]
        set log [file join $folder command.log]
        if {[catch {
            set text [read_file $log]
            foreach name {code_error_lsb aperture_ns trim_code_b8 trim_code_b16 trim_code_b24} {
                dict set row $name [measure::value_of $text $name]
            }
        } message]} {
            dict set row result "failed: $message"
        } else {
            dict set row result [expr {[dict get $row code_error_lsb] <= $limit_lsb ? "met" : "missed"}]
        }
        lappend rows $row
    }
    return [lsort -command tables::compare_dice $rows]
}

# Typical first, then the nominal die and the seeds, the ramp before the sine
proc tables::dice_key {row} {
    set corner [dict get $row corner]
    set seed [dict get $row seed]
    return [list [expr {$corner ne "typical"}] $corner [expr {$seed eq "none" ? 0 : $seed}] [dict get $row sine]]
}

proc tables::compare_dice {a b} {
    foreach x [dice_key $a] y [dice_key $b] kind {integer ascii integer integer} {
        set order [expr {$kind eq "ascii" ? [string compare $x $y] : ($x > $y) - ($x < $y)}]
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

proc tables::dice_table {rows} {
    variable limit_lsb
    set columns {corner seed sine code_error_lsb aperture_ns trim_code_b8 trim_code_b16 trim_code_b24}
    set lines [list "# Conversion on fixed mismatch seeds" "" "Generated by `make convert-dice` (scripts/dice_table.tcl) from the runs under build/convert_dice." ""]
    lappend lines "Each row is one run of the convert bench, on the netlist extracted from the drawn detector slice\
(boundaries 8 and 16 and the range gate of group 1) and the schematic of every other block, trimmed at 1.2 V and 27 C on its own die\
and recorded at the corner. Seed none is the nominal die that the conversion rows use.\
Setting sine 0 is the 128-sample ramp and sine 1 the 64-sample sine. The limit is [format %g $limit_lsb] LSB." ""
    lappend lines [row [concat $columns result]] [rule [expr {[llength $columns] + 1}]]
    foreach entry $rows {
        set cells {}
        foreach name $columns {
            lappend cells [expr {[dict exists $entry $name] ? [format_value [dict get $entry $name]] : ""}]
        }
        lappend cells [dict get $entry result]
        lappend lines [row $cells]
    }
    return [join $lines \n]\n
}

# Crossings

# Status of each corner and the row verdicts, from what signoff sim printed for one bench
proc tables::sim_summary {output bench corners} {
    set summary [dict create rows {}]
    foreach line [split $output \n] {
        foreach corner $corners {
            if {[string first "$bench $corner: " $line] == 0} {
                # A run that worked prints its figures as name=value, and anything else is its fault
                set text [string range $line [string length "$bench $corner: "] end]
                set figures {^\w+=\S+(, \w+=\S+)*( and \d+ more)?$}
                dict set summary status $corner [expr {[regexp $figures $text] ? "ran" : $text}]
            }
        }
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name verdict detail]} {
            dict lappend summary rows "$name $verdict: $detail"
        }
    }
    return $summary
}

# A run that did not finish, or a row that is missed or unmeasured
proc tables::crossing_failed {summary} {
    dict for {corner status} [dict get $summary status] {
        if {$status ne "ran"} {
            return 1
        }
    }
    foreach verdict [dict get $summary rows] {
        if {![regexp {^\w+ (met|measured)\M} $verdict]} {
            return 1
        }
    }
    return 0
}

proc tables::crossing_section {bench corners summary folder} {
    set names {}
    set lines [list "## $bench" ""]

    # A bench that ran nowhere gets one line, not a column of the same message
    set reasons [lsort -unique [dict values [dict get $summary status]]]
    if {[llength $reasons] == 1 && [string match "no run: *" [lindex $reasons 0]]} {
        lappend lines "The bench did not run at any crossing ([string range [lindex $reasons 0] 8 end])."
        return [join $lines \n]
    }

    set values [dict create]
    foreach corner $corners {
        set log [file join $folder spec $bench [dict get $corner name] run.log]
        set found [dict create]
        if {[file isfile $log]} {
            set found [figures [read_file $log]]
        }
        dict for {name list} $found {
            if {$name ni $names} {
                lappend names $name
            }
        }
        dict set values [dict get $corner name] $found
    }

    # One column a crossing, a row a figure
    set header [list figure]
    foreach corner $corners {
        lappend header [dict get $corner name]
    }
    lappend lines [row $header] [rule [llength $header]]
    set cells [list run]
    foreach corner $corners {
        set name [dict get $corner name]
        if {[dict exists $summary status $name]} {
            lappend cells [dict get $summary status $name]
        } else {
            lappend cells "no result"
        }
    }
    lappend lines [row $cells]
    foreach figure $names {
        set cells [list $figure]
        foreach corner $corners {
            set found [dict get $values [dict get $corner name]]
            if {[dict exists $found $figure]} {
                lappend cells [format_values [dict get $found $figure]]
            } else {
                lappend cells ""
            }
        }
        lappend lines [row $cells]
    }
    foreach verdict [dict get $summary rows] {
        lappend lines "" "Row $verdict"
    }
    return [join $lines \n]
}

proc tables::crossing_table {corners sections} {
    set lines [list "# Block benches at the corner crossings" "" "Generated by `make crossings` (scripts/crossings.tcl) from the runs under build/crossings." ""]
    lappend lines "Each design deck ran once with no mismatch at every crossing below, on the netlist extracted from\
the drawn detector slice where the deck holds the slice, and on the schematic of every other block."\
        "A blank cell is a figure that the deck did not print at that crossing." ""
    lappend lines [row {crossing process vdd temp res cap}] [rule 6]
    foreach corner $corners {
        set cells {}
        foreach key {name process vdd temp res cap} {
            lappend cells [expr {[dict exists $corner $key] ? [dict get $corner $key] : "kit default"}]
        }
        lappend lines [row $cells]
    }
    return "[join $lines \n]\n\n[join $sections \n\n]\n"
}
