#!/usr/bin/env tclsh
# Aurgate logic cells on transistors

set root [file normalize [file join [file dirname [info script]] ../..]]
set out $root/build/logic/cells_test
set cells_spice $root/build/logic/aurgate_logic_cells.spice
if {[llength $argv] >= 1} { set cells_spice [file normalize [lindex $argv 0]] }
if {[llength $argv] >= 2} { set out [file normalize [lindex $argv 1]] }
set cosim_vvp $root/build/logic/aurgate_logic_cosim.vvp
set cosim_spice $root/spice/logic_cosim.spice
set vdd 1.2
set period 4.0
set first_capture 2.975
set strobe_lead 1.2
set edge 0.05

proc abort {message} {
    puts "ERROR: $message"
    puts "0 passed, 1 failed"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    abort "PDK_ROOT is not set"
}
set pdk_root $::env(PDK_ROOT)
set kit_library $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set models $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
set spiceinit $pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit
foreach path [list $cells_spice $cosim_vvp $cosim_spice $kit_library $models $spiceinit] {
    if {![file readable $path]} {
        abort "$path is missing"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc join_continuations {text} {
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# Count the MOS devices of each kit cell
set devices_in [dict create]
set current {}
foreach line [join_continuations [read_text $kit_library]] {
    set words [regexp -all -inline {\S+} $line]
    switch -nocase -- [lindex $words 0] {
        .subckt { set current [lindex $words 1]; dict set devices_in $current 0 }
        .ends { set current {} }
        default {
            if {$current ne {} && [lsearch -regexp $words {^sg13_lv_[np]mos$}] >= 0} {
                dict incr devices_in $current
            }
        }
    }
}

# Read which cells each subcircuit of the netlist holds
set cells_in [dict create]
set wire_count 0
set current {}
foreach line [join_continuations [read_text $cells_spice]] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set current [lindex $words 1]
        if {[dict exists $cells_in $current]} {
            abort "subcircuit $current is defined twice in $cells_spice"
        }
        dict set cells_in $current {}
    } elseif {$first eq ".ends"} {
        set current {}
    } elseif {$current ne {} && [string match x* $first]} {
        if {[lsearch -glob $words m=*] >= 0} {
            abort "instance $first has a multiplier"
        }
        dict lappend cells_in $current [lindex $words end]
    } elseif {$current ne {} && [string match cwire* $first] && [llength $words] == 4} {
        incr wire_count
    } elseif {$current ne {} && $first ne {} && ![string match "\\**" $first]} {
        abort "unexpected line in $cells_spice: $line"
    }
}
if {![dict exists $cells_in aurgate_logic_cells]} {
    abort "$cells_spice holds no subcircuit aurgate_logic_cells"
}

# Walk down from the top subcircuit to the kit cells
proc count_cells {name depth} {
    global cells_in devices_in cell_count device_count cells_spice
    if {$depth > 4} {
        abort "subcircuit $name is nested too deeply"
    }
    foreach cell [dict get $cells_in $name] {
        if {[dict exists $cells_in $cell]} {
            count_cells $cell [expr {$depth + 1}]
        } elseif {[dict exists $devices_in $cell]} {
            incr cell_count
            incr device_count [dict get $devices_in $cell]
        } else {
            abort "$name uses $cell, which is neither a kit cell nor a subcircuit of $cells_spice"
        }
    }
}
set cell_count 0
set device_count 0
count_cells aurgate_logic_cells 0
if {$cell_count == 0} {
    abort "$cells_spice holds no kit cells"
}
puts "netlist: $cell_count kit cells, $device_count MOS devices, $wire_count wiring capacitors"

# Samples: level, boundary timing (early, late or open) and the expected word
# The word is D + 32 OVR + 64 B. A late boundary rises after the strobe and
# before capture, and an open one stays undecided through the capture edge.
set samples {
    {"level 5"              5  {early early early}   5}
    {"level 13"             13 {early early early}  77}
    {"level 22"             22 {early early early} 214}
    {"overrange"            32 {early early early} 511}
    {"level 7, b8 late"     7  {late early early}    8}
    {"level 20, b24 open"   20 {early early open}  216}
}

# Build the piecewise-linear waveforms
proc capture_time {index} {
    global first_capture period
    return [expr {$first_capture + $index * $period}]
}

proc add_pulse {name start stop} {
    global pulses
    dict lappend pulses $name [list $start $stop]
}

set pulses [dict create]
set input_names {}
for {set index 1} {$index <= 32} {incr index} {
    lappend input_names g$index
}
lappend input_names bp8 bp16 bp24 bn8 bn16 bn24 capture strobe rst_n
foreach name $input_names {
    dict set pulses $name {}
}

set sample_count [llength $samples]
set stop_time [expr {[capture_time $sample_count] + 1.6}]
for {set index 0} {$index <= $sample_count} {incr index} {
    set capture [capture_time $index]
    add_pulse capture $capture [expr {$capture + 1.0}]
    add_pulse strobe [expr {$capture - $strobe_lead}] [expr {$capture - $strobe_lead + 2.0}]
}
add_pulse rst_n 1.0 [expr {$stop_time + 1.0}]

set index 0
foreach sample $samples {
    lassign $sample label level boundaries expected
    set capture [capture_time $index]
    set decided [expr {$capture - 0.775}]
    set released [expr {$capture + 0.425}]
    for {set bit 1} {$bit <= $level} {incr bit} {
        add_pulse g$bit $decided $released
    }
    foreach threshold {8 16 24} timing $boundaries {
        set rail [expr {$level >= $threshold ? "bp$threshold" : "bn$threshold"}]
        switch $timing {
            early { add_pulse $rail [expr {$capture - 1.975}] $released }
            late { add_pulse $rail $decided $released }
            open {}
            default { abort "unknown boundary timing $timing" }
        }
    }
    incr index
}

proc pwl_of {intervals} {
    global vdd edge
    set points [list 0 0]
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval start stop
        lappend points [format %.3fn $start] 0 [format %.3fn [expr {$start + $edge}]] $vdd
        lappend points [format %.3fn $stop] $vdd [format %.3fn [expr {$stop + $edge}]] 0
    }
    return "pwl([join $points { }])"
}

proc wrap {line} {
    set lines {}
    while {[string length $line] > 100} {
        set cut [string last " " $line 100]
        if {$cut <= 1} {
            break
        }
        lappend lines [string range $line 0 [expr {$cut - 1}]]
        set line "+[string range $line $cut end]"
    }
    lappend lines $line
    return [join $lines \n]
}

# Write the deck
file delete -force $out
file mkdir $out
file copy $spiceinit $out/.spiceinit
# Run the RTL from a copy beside the deck, because ngspice runs in $out
file copy $cosim_vvp $out/aurgate_logic_cosim.vvp
set cosim_text [read_text $cosim_spice]
if {[string first build/logic/aurgate_logic_cosim.vvp $cosim_text] < 0} {
    abort "$cosim_spice does not name build/logic/aurgate_logic_cosim.vvp"
}
set cosim_text [string map [list build/logic/aurgate_logic_cosim.vvp aurgate_logic_cosim.vvp] $cosim_text]
set channel [open $out/logic_cells_model.spice w]
puts -nonewline $channel $cosim_text
close $channel

set port_list [concat $input_names d0 d1 d2 d3 d4 ovr b8 b16 b24]
set deck {}
lappend deck "Aurgate logic cells against the RTL"
lappend deck ""
lappend deck ".param vdd=$vdd"
lappend deck ".lib $models mos_tt"
lappend deck ".include $kit_library"
lappend deck ".include $cells_spice"
lappend deck ".include $out/logic_cells_model.spice"
lappend deck ".options method=gear reltol=1e-4"
lappend deck ""
lappend deck "* Supplies"
lappend deck "vddd vddd 0 {vdd}"
lappend deck "vddd_rtl vddd_rtl 0 {vdd}"
lappend deck ""
lappend deck "* Inputs through 100 ohm"
foreach name $input_names {
    lappend deck [wrap "v$name ${name}_source 0 [pwl_of [dict get $pulses $name]]"]
    lappend deck "r$name ${name}_source $name 100"
}
lappend deck ""
lappend deck "* Logic on transistors and the RTL reference"
set cell_ports [concat $port_list vddd 0]
set rtl_ports {}
foreach name $port_list {
    if {$name in $input_names} {
        lappend rtl_ports $name
    } else {
        lappend rtl_ports rtl_$name
    }
}
lappend deck [wrap "xcells $cell_ports aurgate_logic_cells"]
lappend deck [wrap "xrtl [concat $rtl_ports vddd_rtl 0] logic_cosim"]
lappend deck ""
lappend deck "* Weigh the outputs into one word"
foreach prefix {{} rtl_} {
    set terms {}
    foreach name {d0 d1 d2 d3 d4 ovr b8 b16 b24} weight {1 2 4 8 16 32 64 128 256} {
        lappend terms "$weight * (v($prefix$name) > {vdd/2})"
    }
    lappend deck [wrap "b${prefix}word ${prefix}word 0 v = [join $terms { + }]"]
}
lappend deck ""
lappend deck ".control"
lappend deck "set num_threads=1"
lappend deck "set noinit"
lappend deck "save word rtl_word i(vddd)"
lappend deck "tran 20p ${stop_time}n"
lappend deck "let vddd_current = -1e9"
lappend deck "meas tran vddd_current avg i(vddd) from=${first_capture}n to=[capture_time $sample_count]n"
lappend deck "echo \"result current \$&vddd_current\""

# Read each word mid-cycle after the second capture edge of its sample
set checks [list [list "in reset" 2.5 0]]
set index 0
foreach sample $samples {
    lassign $sample label level boundaries expected
    lappend checks [list $label [expr {[capture_time [expr {$index + 1}]] + 1.5}] $expected]
    incr index
}
set index 0
foreach check $checks {
    lassign $check label time expected
    # A failed measure keeps its old value, so each one is cleared first
    lappend deck "let cells_read = -1"
    lappend deck "let rtl_read = -1"
    lappend deck "meas tran cells_read find v(word) at=${time}n"
    lappend deck "meas tran rtl_read find v(rtl_word) at=${time}n"
    lappend deck "echo \"result $index \$&cells_read \$&rtl_read\""
    incr index
}
lappend deck "quit 0"
lappend deck ".endc"
lappend deck ""
lappend deck ".end"
set channel [open $out/logic_cells.sp w]
puts $channel [join $deck \n]
close $channel

# Run ngspice
set ::env(PDK) ihp-sg13g2
puts "running ngspice on $out/logic_cells.sp, [format %.1f $stop_time] ns"
set started [clock seconds]
set status [catch {exec sh -c "cd '$out' && exec ngspice -b logic_cells.sp > logic_cells.log 2>&1"} message]
puts "ngspice finished in [expr {[clock seconds] - $started}] s"
set log [read_text $out/logic_cells.log]
if {$status} {
    puts [join [lrange [split $log \n] end-20 end] \n]
    abort "ngspice failed, see $out/logic_cells.log"
}
foreach pattern {{timestep too small} {[Ee]rror}} {
    if {[regexp -line "^.*$pattern.*$" $log line]} {
        abort "ngspice reported '$line', see $out/logic_cells.log"
    }
}

# Compare the words
set results [dict create]
foreach line [split $log \n] {
    if {[regexp {^result (\S+) (\S+)(?: (\S+))?$} $line -> key first second]} {
        dict set results $key [list $first $second]
    }
}
proc is_word {value expected} {
    return [expr {[string is double -strict $value] && abs($value - $expected) < 0.5}]
}
set passed 0
set failed 0
set index 0
foreach check $checks {
    lassign $check label time expected
    if {![dict exists $results $index]} {
        puts "FAIL $label at ${time}ns: no result"
        incr failed
    } else {
        lassign [dict get $results $index] cells rtl
        if {[is_word $cells $expected] && [is_word $rtl $expected]} {
            puts "pass $label at ${time}ns: word $expected"
            incr passed
        } else {
            puts "FAIL $label at ${time}ns: cells $cells, rtl $rtl, expected $expected"
            incr failed
        }
    }
    incr index
}

# Report the supply current
if {[dict exists $results current]
        && [string is double -strict [lindex [dict get $results current] 0]]
        && [lindex [dict get $results current] 0] > -1e8} {
    set current [expr {-[lindex [dict get $results current] 0]}]
    puts [format "vddd average current = %.1f uA, %.3f mW at %.1f V" \
        [expr {$current * 1e6}] [expr {$current * $vdd * 1e3}] $vdd]
} else {
    puts "FAIL no VDDD current"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
