# Aurgate model runner

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]
package provide aurgate_model 1.0

namespace eval model {
    namespace export read_parameters compile ramp sine sndr

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source [file join $root model aurgate_model.sv]

    # Value count of each key, once in a file or on as many lines as needed
    variable single_keys {
        resolution 1 group_size 1 lsb_v 1 hold_boundary 2 hold_group 2
        lag_boundary 2 lag_group 2 aperture_s 1 strobe_s 1 noise_v 1
    }
    variable line_keys {threshold 2 boundary 4 trim 2 decision 2}
    variable trim_words 8

    # Size of the model's decision table
    variable decision_lines 1024
}

proc model::fail {message} {
    return -level 2 -code error -errorcode {AURGATE MODEL} "model: $message"
}

# Report progress on stderr, so it never reads as a figure
proc model::progress {message} {
    puts stderr "model: $message"
    flush stderr
}

proc model::is_finite {value} {
    return [spectrum::is_finite $value]
}

proc model::integer {value what {low {}} {high {}}} {
    if {![string is integer -strict $value]
            || ($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        set range [expr {$low ne "" && $high ne "" ? " from $low to $high" : ""}]
        fail "$what must be an integer$range, not \"$value\""
    }
    return [expr {int($value)}]
}

proc model::read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Line number and fields of each line that holds more than a comment
proc model::records {text} {
    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] > 0} {
            lappend result $line_number $fields
        }
    }
    return $result
}

# Parameter file

proc model::read_parameters {path} {
    variable single_keys
    variable line_keys
    variable trim_words
    variable decision_lines

    set text [read_text $path "parameter"]
    set params [dict create]
    foreach {key count} $line_keys {
        dict set params $key {}
    }

    # Read every record, numbers only
    foreach {line_number fields} [records $text] {
        set values [lassign $fields key]
        set where "$path line $line_number"
        if {[dict exists $single_keys $key]} {
            set count [dict get $single_keys $key]
        } elseif {[dict exists $line_keys $key]} {
            set count [dict get $line_keys $key]
        } else {
            fail "$where: unknown key \"$key\""
        }
        if {[llength $values] != $count} {
            fail "$where: $key needs $count values, got [llength $values]"
        }
        foreach value $values {
            if {![is_finite $value]} {
                fail "$where: $key value \"$value\" is not a finite number"
            }
        }
        if {[dict exists $single_keys $key]} {
            if {[dict exists $params $key]} {
                fail "$where: $key is given twice"
            }
            dict set params $key $values
        } else {
            dict lappend params $key [list $line_number {*}$values]
        }
    }

    # Single keys
    set missing {}
    foreach {key count} $single_keys {
        if {![dict exists $params $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        fail "$path lacks [join $missing {, }]"
    }
    set resolution [integer [dict get $params resolution] "$path: resolution" 2 7]
    set group_size [integer [dict get $params group_size] "$path: group_size" 2]
    set levels [expr {1 << $resolution}]
    if {$levels % $group_size != 0 || $levels / $group_size < 2} {
        fail "$path: group_size $group_size does not split $levels levels into two groups or more"
    }
    dict set params resolution $resolution
    dict set params group_size $group_size
    if {[dict get $params lsb_v] <= 0} {
        fail "$path: lsb_v must be positive"
    }
    if {[dict get $params strobe_s] <= 0} {
        fail "$path: strobe_s must be positive"
    }
    if {[dict get $params noise_v] < 0} {
        fail "$path: noise_v must not be negative"
    }
    foreach key {lag_boundary lag_group} {
        lassign [dict get $params $key] tau t_latch
        if {$tau < 0 || $t_latch < 0} {
            fail "$path: $key needs a time constant and a latch time of zero or more"
        }
    }

    # Group comparators, one line each
    set thresholds [dict create]
    foreach record [dict get $params threshold] {
        lassign $record line_number k volts
        set k [integer $k "$path line $line_number: comparator" 1 $levels]
        if {[dict exists $thresholds $k]} {
            fail "$path line $line_number: threshold $k is given twice"
        }
        dict set thresholds $k [expr {double($volts)}]
    }
    for {set k 1} {$k <= $levels} {incr k} {
        if {![dict exists $thresholds $k]} {
            fail "$path: no threshold for comparator $k"
        }
    }
    dict set params threshold $thresholds

    # Boundary comparators and their trim words
    foreach key {boundary trim} {
        set entries [dict create]
        foreach record [dict get $params $key] {
            set values [lassign $record line_number k]
            set k [integer $k "$path line $line_number: $key level" $group_size [expr {$levels - $group_size}]]
            if {$k % $group_size != 0} {
                fail "$path line $line_number: $key level $k is not a multiple of $group_size"
            }
            if {[dict exists $entries $k]} {
                fail "$path line $line_number: $key $k is given twice"
            }
            if {$key eq "trim"} {
                set values [integer $values "$path line $line_number: trim word" 0 [expr {$trim_words - 1}]]
            }
            dict set entries $k $values
        }
        for {set k $group_size} {$k < $levels} {incr k $group_size} {
            if {![dict exists $entries $k]} {
                fail "$path: no $key line for boundary $k"
            }
        }
        dict set params $key $entries
    }

    # Decision table, sorted by overdrive
    set table {}
    foreach record [dict get $params decision] {
        lassign $record line_number overdrive delay
        if {$overdrive <= 0} {
            fail "$path line $line_number: decision overdrive must be positive"
        }
        lappend table [list [expr {double($overdrive)}] [expr {double($delay)}]]
    }
    if {[llength $table] < 2 || [llength $table] > $decision_lines} {
        fail "$path: the decision table needs 2 to $decision_lines lines, got [llength $table]"
    }
    set table [lsort -real -index 0 $table]
    for {set i 1} {$i < [llength $table]} {incr i} {
        if {[lindex $table $i 0] == [lindex $table $i-1 0]} {
            fail "$path: decision overdrive [lindex $table $i 0] is given twice"
        }
    }
    dict set params decision $table
    return $params
}

proc model::write_parameters {params path} {
    variable single_keys
    set lines {}
    foreach {key count} $single_keys {
        lappend lines [join [list $key {*}[dict get $params $key]]]
    }
    dict for {k volts} [dict get $params threshold] {
        lappend lines [format "threshold %d %.17g" $k $volts]
    }
    dict for {k values} [dict get $params boundary] {
        lappend lines [join [list boundary $k {*}$values]]
    }
    dict for {k word} [dict get $params trim] {
        lappend lines "trim $k $word"
    }
    foreach entry [dict get $params decision] {
        lappend lines [format "decision %.17g %.17g" {*}$entry]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Simulation

# Reuse a build in the folder unless the model source is newer
proc model::compile {folder resolution group_size} {
    variable source
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    if {![file isfile $source]} {
        fail "no model source $source"
    }
    file mkdir $folder
    set program [file join $folder aurgate_model_${resolution}_${group_size}.vvp]
    if {[file isfile $program] && [file mtime $program] >= [file mtime $source]} {
        return $program
    }
    progress "compiling $resolution bits in groups of $group_size into $folder"
    if {[catch {exec iverilog -g2012 -s aurgate_model \
            -Paurgate_model.RESOLUTION=$resolution -Paurgate_model.GROUP_SIZE=$group_size \
            -o $program $source 2>@1} output]} {
        file delete $program
        fail "iverilog failed: $output"
    }
    return $program
}

proc model::simulate {folder params mode output arguments} {
    set program [compile $folder [dict get $params resolution] [dict get $params group_size]]
    set parameter_file [file join $folder model_parameters.txt]
    write_parameters $params $parameter_file
    file delete $output
    set log [file join $folder model_$mode.log]
    set status [catch {exec vvp -n $program +mode=$mode +parameters=$parameter_file +output=$output \
        {*}$arguments > $log 2>@1}]
    set text [read_text $log "model log"]
    foreach line [split [string trim $text] \n] {
        puts stderr $line
    }
    if {$status || ![regexp -line {^model: done$} $text]} {
        fail "the $mode run failed, see $log"
    }
    if {![file isfile $output]} {
        fail "the $mode run wrote no $output"
    }
}

proc model::comparator_names {params} {
    set levels [expr {1 << [dict get $params resolution]}]
    set names {}
    for {set k 1} {$k <= $levels} {incr k} {
        lappend names g$k
    }
    dict for {k values} [dict get $params boundary] {
        lappend names b$k
    }
    return $names
}

# Ramp mode

proc model::read_inputs {path params} {
    set names [comparator_names $params]
    set text [read_text $path "input"]
    set inputs [dict create]
    set steps {}
    foreach {line_number fields} [records $text] {
        set values [lassign $fields name]
        if {$name ni $names} {
            fail "$path line $line_number: no comparator named \"$name\""
        }
        if {[dict exists $inputs $name]} {
            fail "$path line $line_number: $name is given twice"
        }
        if {[llength $values] == 0} {
            fail "$path line $line_number: $name has no inputs"
        }
        if {$steps eq ""} {
            set steps [llength $values]
        } elseif {[llength $values] != $steps} {
            fail "$path line $line_number: $name has [llength $values] inputs, the first line $steps"
        }
        foreach value $values {
            if {![is_finite $value]} {
                fail "$path line $line_number: input \"$value\" of $name is not a finite number"
            }
        }
        dict set inputs $name $values
    }
    if {[dict size $inputs] == 0} {
        fail "$path holds no inputs"
    }
    return $inputs
}

proc model::ramp {folder params inputs} {
    set params [read_parameters $params]
    set inputs [read_inputs $inputs $params]
    set steps [llength [lindex [dict values $inputs] 0]]
    file mkdir $folder

    # Split each name into its kind and level for the model
    set input_file [file join $folder ramp_inputs.txt]
    set channel [open $input_file w]
    puts $channel "steps $steps"
    dict for {name values} $inputs {
        puts $channel "[string index $name 0] [string range $name 1 end] [join [lmap value $values {format %.17g $value}]]"
    }
    close $channel

    progress "ramping [dict size $inputs] comparators over $steps steps"
    set output [file join $folder ramp_decisions.txt]
    simulate $folder $params ramp $output [list +inputs=$input_file]

    # Read the decisions back, one line a comparator
    set decisions [dict create]
    foreach line [split [string trim [read_text $output "decision"]] \n] {
        set values [lassign $line name]
        if {![dict exists $inputs $name] || [dict exists $decisions $name]} {
            fail "$output has an unexpected line for \"$name\""
        }
        if {[llength $values] != $steps || [llength [lsearch -all -not -regexp $values {^[01]$}]] > 0} {
            fail "$output gives $name [llength $values] decisions, expected $steps of 0 or 1"
        }
        dict set decisions $name $values
    }
    if {[dict size $decisions] != [dict size $inputs]} {
        fail "$output holds [dict size $decisions] comparators, expected [dict size $inputs]"
    }
    return $decisions
}

# Sine mode

proc model::sine {folder params samples cycles amplitude seed} {
    set params [read_parameters $params]
    set samples [integer $samples "sample count" 4]
    set cycles [integer $cycles "cycle count" 1 [expr {($samples - 1) / 2}]]
    if {![is_finite $amplitude] || $amplitude < 0} {
        fail "amplitude must be a number of zero or more, not \"$amplitude\""
    }
    set seed [integer $seed "seed" -2147483648 2147483647]
    file mkdir $folder

    progress "converting $samples samples of $cycles cycles at $amplitude V, seed $seed"
    set output [file join $folder sine_codes.txt]
    simulate $folder $params sine $output \
        [list +samples=$samples +cycles=$cycles +amplitude=[format %.17g $amplitude] +seed=$seed]

    # Read the codes back, one line a sample
    set top [expr {(1 << [dict get $params resolution]) - 1}]
    set codes {}
    foreach line [split [string trim [read_text $output "code"]] \n] {
        lassign $line code overrange
        if {[llength $line] != 2 || ![string is integer -strict $code] || $code < 0 || $code > $top} {
            fail "$output line [expr {[llength $codes] + 1}] is not a code from 0 to $top: \"$line\""
        }
        lappend codes $code
    }
    if {[llength $codes] != $samples} {
        fail "$output holds [llength $codes] codes, expected $samples"
    }
    return $codes
}

proc model::sndr {codes cycles} {
    return [spectrum::sndr $codes $cycles]
}

# Command line

proc model::main {arguments} {
    set usage "usage: tclsh model.tcl ramp FOLDER PARAMETERS INPUTS\n       tclsh model.tcl sine FOLDER PARAMETERS SAMPLES CYCLES AMPLITUDE SEED"
    set mode [lindex $arguments 0]
    if {$mode eq "ramp" && [llength $arguments] == 4} {
        dict for {name decisions} [ramp {*}[lrange $arguments 1 end]] {
            puts "$name $decisions"
        }
    } elseif {$mode eq "sine" && [llength $arguments] == 7} {
        set codes [sine {*}[lrange $arguments 1 end]]
        puts [format "sndr_db = %.4f" [sndr $codes [lindex $arguments 4]]]
    } else {
        puts stderr $usage
        exit 2
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
