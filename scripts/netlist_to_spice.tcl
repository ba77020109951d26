#!/usr/bin/env tclsh
# Mapped logic netlist to SPICE

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "netlist_to_spice: PDK_ROOT is not set"
    exit 1
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set verilog_file $root/build/logic/aurgate_logic_mapped.v
set spice_file $root/build/logic/aurgate_logic_cells.spice
set cell_library $kit/spice/sg13g2_stdcell.spice
set liberty_file $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[llength $argv] >= 1} { set verilog_file [lindex $argv 0] }
if {[llength $argv] >= 2} { set spice_file [lindex $argv 1] }
if {[llength $argv] > 2} {
    puts stderr "usage: netlist_to_spice.tcl ?mapped.v? ?cells.spice?"
    exit 2
}

set module_name aurgate_logic
set subckt_name aurgate_logic_cells
set supply_pins {VDD vddd VSS vss}

proc fail {message} {
    puts stderr "netlist_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Name the subcircuit ports
set port_names {}
set port_of_bit [dict create]
for {set index 0} {$index < 32} {incr index} {
    dict set port_of_bit "g\[$index\]" g[expr {$index + 1}]
}
foreach index {0 1 2} threshold {8 16 24} {
    dict set port_of_bit "bp\[$index\]" bp$threshold
}
foreach index {0 1 2} threshold {8 16 24} {
    dict set port_of_bit "bn\[$index\]" bn$threshold
}
dict set port_of_bit capture capture
dict set port_of_bit strobe strobe
dict set port_of_bit RST_N rst_n
for {set index 0} {$index < 5} {incr index} {
    dict set port_of_bit "D\[$index\]" d$index
}
dict set port_of_bit OVR ovr
foreach index {0 1 2} threshold {8 16 24} {
    dict set port_of_bit "B\[$index\]" b$threshold
}
set port_names [dict values $port_of_bit]
set spice_ports [concat $port_names vddd vss]

# Read the kit cells and their port order
set cell_ports [dict create]
set cell_devices [dict create]
set current_cell {}
set previous {}
set lines {}
foreach line [split [read_text $cell_library] \n] {
    if {[string match "+*" $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current_cell [lindex $words 1]
        dict set cell_ports $current_cell [lrange $words 2 end]
        dict set cell_devices $current_cell 0
    } elseif {$keyword eq ".ends"} {
        set current_cell {}
    } elseif {$current_cell ne {} && [regexp -nocase {^[xm]} $keyword]} {
        foreach word $words {
            if {[regexp {^sg13_(lv|hv)_[np]mos$} $word]} {
                dict incr cell_devices $current_cell
                break
            }
        }
    }
}
if {[dict size $cell_ports] == 0} {
    fail "no .subckt found in $cell_library"
}

# Read pin directions from the liberty file
set cell_outputs [dict create]
set current_cell {}
set current_pin {}
foreach line [split [read_text $liberty_file] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
        set current_cell $name
        dict set cell_outputs $current_cell {}
    } elseif {[regexp {^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
        set current_pin $name
    } elseif {$current_cell ne {} && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
        if {$direction eq "output"} {
            dict lappend cell_outputs $current_cell $current_pin
        }
    }
}

# Strip comments and attributes, then split into tokens
set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text { } text
regsub -all {\(\*.*?\*\)} $text { } text
regsub -all -line {//.*$} $text { } text
set tokens {}
set position 0
set length [string length $text]
while {$position < $length} {
    set rest [string range $text $position end]
    if {[regexp {^\s+} $rest match]} {
    } elseif {[regexp {^\\\S+} $rest match]} {
        lappend tokens [list name [string range $match 1 end] escaped]
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
        lappend tokens [list name $match plain]
    } elseif {[regexp {^[0-9]*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+} $rest match]} {
        lappend tokens [list constant $match]
    } elseif {[regexp {^[0-9]+} $rest match]} {
        lappend tokens [list number $match]
    } elseif {[regexp {^[().,;:\[\]{}=]} $rest match]} {
        lappend tokens [list symbol $match]
    } else {
        fail "cannot parse $verilog_file near '[string range $rest 0 40]'"
    }
    incr position [string length $match]
}
set cursor 0

proc peek {} {
    global tokens cursor
    return [lindex $tokens $cursor]
}

proc next_token {} {
    global tokens cursor
    if {$cursor >= [llength $tokens]} {
        fail "unexpected end of the netlist"
    }
    set token [lindex $tokens $cursor]
    incr cursor
    return $token
}

proc expect {symbol} {
    set token [next_token]
    if {[lindex $token 0] ne "symbol" || [lindex $token 1] ne $symbol} {
        fail "expected '$symbol', found '[lindex $token 1]'"
    }
}

proc at_symbol {symbol} {
    set token [peek]
    return [expr {[lindex $token 0] eq "symbol" && [lindex $token 1] eq $symbol}]
}

proc expect_name {} {
    set token [next_token]
    if {[lindex $token 0] ne "name"} {
        fail "expected a name, found '[lindex $token 1]'"
    }
    return $token
}

proc expect_number {} {
    set token [next_token]
    if {[lindex $token 0] ne "number"} {
        fail "expected a number, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

# Declared signals: name -> {msb lsb}, or {} for a scalar
set vectors [dict create]
set directions [dict create]
set escaped_names {}

# Turn one connection into a list of bit names or constants
proc parse_bit {} {
    global vectors escaped_names
    set token [next_token]
    switch [lindex $token 0] {
        constant {
            if {![regexp {^(?:1)?'[bB]([01])$} [lindex $token 1] -> value]} {
                fail "constant [lindex $token 1] is not a single 0 or 1"
            }
            return "'$value"
        }
        name {
            set name [lindex $token 1]
            if {[lindex $token 2] eq "escaped"} {
                lappend escaped_names $name
            }
            if {[at_symbol "\["]} {
                next_token
                set index [expect_number]
                if {[at_symbol ":"]} {
                    fail "part select $name\[$index:...\] is not supported"
                }
                expect "\]"
                if {![dict exists $vectors $name]} {
                    fail "bit select of undeclared signal $name"
                }
                set range [dict get $vectors $name]
                if {$range eq {}} {
                    fail "bit select of scalar $name"
                }
                lassign $range msb lsb
                set low [expr {min($msb, $lsb)}]
                set high [expr {max($msb, $lsb)}]
                if {$index < $low || $index > $high} {
                    fail "bit $name\[$index\] is out of range \[$msb:$lsb\]"
                }
                return "$name\[$index\]"
            }
            if {![dict exists $vectors $name]} {
                fail "undeclared signal $name"
            }
            if {[dict get $vectors $name] ne {}} {
                fail "whole vector $name used where one bit is expected"
            }
            return $name
        }
        default {
            fail "unexpected '[lindex $token 1]' in a connection"
        }
    }
}

# Parse the module header
set module_found 0
while {$cursor < [llength $tokens]} {
    set token [next_token]
    if {[lindex $token 0] eq "name" && [lindex $token 1] eq "module"} {
        set name [lindex [expect_name] 1]
        if {$name ne $module_name} {
            fail "module $name found, $module_name expected"
        }
        set module_found 1
        break
    }
}
if {!$module_found} {
    fail "no module $module_name in $verilog_file"
}
set header_ports {}
if {[at_symbol "("]} {
    next_token
    while {![at_symbol ")"]} {
        lappend header_ports [lindex [expect_name] 1]
        if {[at_symbol ","]} { next_token }
    }
    expect ")"
}
expect ";"

# Parse declarations, assigns and cell instances
set aliases {}
set instances {}
while 1 {
    set token [expect_name]
    set keyword [lindex $token 1]
    if {$keyword eq "endmodule"} {
        break
    }
    switch -- $keyword {
        input - output - inout - wire {
            set range {}
            if {[at_symbol "\["]} {
                next_token
                set msb [expect_number]
                expect ":"
                set lsb [expect_number]
                expect "\]"
                set range [list $msb $lsb]
            }
            while 1 {
                set name_token [expect_name]
                set name [lindex $name_token 1]
                if {[lindex $name_token 2] eq "escaped"} {
                    lappend escaped_names $name
                }
                if {[dict exists $vectors $name] && [dict get $vectors $name] ne $range} {
                    fail "signal $name declared twice with different widths"
                }
                dict set vectors $name $range
                if {$keyword ne "wire"} {
                    if {$keyword eq "inout"} {
                        fail "inout port $name is not supported"
                    }
                    dict set directions $name $keyword
                }
                if {[at_symbol ","]} {
                    next_token
                    continue
                }
                break
            }
            expect ";"
        }
        assign {
            set target [parse_bit]
            expect "="
            set source [parse_bit]
            expect ";"
            lappend aliases [list $target $source]
        }
        default {
            set cell $keyword
            set instance [lindex [expect_name] 1]
            expect "("
            set pins [dict create]
            while {![at_symbol ")"]} {
                if {![at_symbol "."]} {
                    fail "instance $instance uses positional connections"
                }
                next_token
                set pin [lindex [expect_name] 1]
                expect "("
                if {[at_symbol ")"]} {
                    set bit {}
                } elseif {[at_symbol "\{"]} {
                    fail "concatenation on pin $pin of instance $instance"
                } else {
                    set bit [parse_bit]
                }
                expect ")"
                if {[dict exists $pins $pin]} {
                    fail "pin $pin of instance $instance connected twice"
                }
                dict set pins $pin $bit
                if {[at_symbol ","]} { next_token }
            }
            expect ")"
            expect ";"
            lappend instances [list $cell $instance $pins]
        }
    }
}

# Check that escaped names cannot be mistaken for vector bits
foreach name [lsort -unique $escaped_names] {
    if {[regexp {^(.*)\[([0-9]+)\]$} $name -> base index] && [dict exists $vectors $base]
            && [dict get $vectors $base] ne {}} {
        fail "escaped name $name clashes with a bit of vector $base"
    }
}

# Expand the module ports into bits
dict for {name direction} $directions {
    if {$name ni $header_ports} {
        fail "$direction $name is not in the port list of $module_name"
    }
}
if {[llength [lsort -unique $header_ports]] != [llength $header_ports]} {
    fail "the port list of $module_name names a port twice"
}
set port_bits [dict create]
foreach name $header_ports {
    if {![dict exists $directions $name]} {
        fail "port $name has no direction"
    }
    set range [dict get $vectors $name]
    if {$range eq {}} {
        set bits [list $name]
    } else {
        lassign $range msb lsb
        set bits {}
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set index $msb} {$index != $lsb + $step} {incr index $step} {
            lappend bits "$name\[$index\]"
        }
    }
    foreach bit $bits {
        if {![dict exists $port_of_bit $bit]} {
            fail "port bit $bit has no subcircuit port"
        }
        dict set port_bits $bit [dict get $directions $name]
    }
}
dict for {bit port} $port_of_bit {
    if {![dict exists $port_bits $bit]} {
        fail "port bit $bit is missing from module $module_name"
    }
}

# Merge assign aliases into one net each
set parent [dict create]
proc find {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}
foreach alias $aliases {
    lassign $alias target source
    if {[string match "'*" $target]} {
        fail "assign to a constant"
    }
    set a [find $target]
    set b [find $source]
    if {$a eq $b} {
        continue
    }
    set a_port [expr {[dict exists $port_bits $a] || [string match "'*" $a]}]
    set b_port [expr {[dict exists $port_bits $b] || [string match "'*" $b]}]
    if {$a_port && $b_port} {
        fail "assign $target = $source joins two ports or a port and a constant"
    }
    if {$a_port} {
        dict set parent $b $a
    } else {
        dict set parent $a $b
    }
}

# Name the SPICE nodes
set node_of [dict create]
set used_nodes [dict create]
foreach node $spice_ports {
    dict set used_nodes [string tolower $node] 1
}
proc node_name {bit} {
    global node_of used_nodes port_bits port_of_bit
    set net [find $bit]
    if {$net eq "'0"} { return vss }
    if {$net eq "'1"} { return vddd }
    if {[dict exists $port_bits $net]} {
        return [dict get $port_of_bit $net]
    }
    if {[dict exists $node_of $net]} {
        return [dict get $node_of $net]
    }
    regsub -all {[^A-Za-z0-9]+} $net _ base
    set base [string trim $base _]
    set base "n_$base"
    set node $base
    set suffix 1
    while {[dict exists $used_nodes [string tolower $node]]} {
        set node ${base}_$suffix
        incr suffix
    }
    dict set used_nodes [string tolower $node] 1
    dict set node_of $net $node
    return $node
}

# Connect every instance
set drivers [dict create]
set loads [dict create]
set cards {}
set cell_count 0
set device_count 0
set cell_use [dict create]
set instance_names [dict create]
foreach item $instances {
    lassign $item cell instance pins
    if {![dict exists $cell_ports $cell]} {
        fail "cell $cell of instance $instance is not in $cell_library"
    }
    if {![dict exists $cell_outputs $cell]} {
        fail "cell $cell of instance $instance is not in $liberty_file"
    }
    set outputs [dict get $cell_outputs $cell]
    foreach pin [dict keys $pins] {
        if {$pin ni [dict get $cell_ports $cell]} {
            fail "cell $cell has no pin $pin (instance $instance)"
        }
        if {[dict exists $supply_pins $pin]} {
            fail "supply pin $pin of instance $instance is connected in the netlist"
        }
    }
    regsub -all {[^A-Za-z0-9]+} $instance _ base
    set name "x[string trim $base _]"
    set suffix 1
    while {[dict exists $instance_names [string tolower $name]]} {
        set name "x[string trim $base _]_$suffix"
        incr suffix
    }
    dict set instance_names [string tolower $name] 1
    set nodes {}
    foreach pin [dict get $cell_ports $cell] {
        if {[dict exists $supply_pins $pin]} {
            lappend nodes [dict get $supply_pins $pin]
            continue
        }
        set bit {}
        if {[dict exists $pins $pin]} {
            set bit [dict get $pins $pin]
        }
        if {$bit eq {}} {
            if {$pin ni $outputs} {
                fail "input pin $pin of instance $instance is not connected"
            }
            lappend nodes "nc_${name}_[string tolower $pin]"
            continue
        }
        set node [node_name $bit]
        if {$pin in $outputs} {
            dict lappend drivers $node "$instance.$pin"
        } else {
            dict lappend loads $node "$instance.$pin"
        }
        lappend nodes $node
    }
    lappend cards [list $name $nodes $cell]
    incr cell_count
    dict incr cell_use $cell
    incr device_count [dict get $cell_devices $cell]
}

# Check that every net has exactly one driver
dict for {bit direction} $port_bits {
    set node [dict get $port_of_bit $bit]
    if {$direction eq "input"} {
        dict lappend drivers $node "input $bit"
    } else {
        dict lappend loads $node "output $bit"
    }
}
dict lappend drivers vddd supply
dict lappend drivers vss supply
dict for {node users} $loads {
    if {![dict exists $drivers $node]} {
        fail "net $node has no driver (read by [lindex $users 0])"
    }
}
dict for {node sources} $drivers {
    if {[llength $sources] > 1} {
        fail "net $node has [llength $sources] drivers: [join $sources {, }]"
    }
}
if {$cell_count == 0} {
    fail "no cell instances in $verilog_file"
}

# Write the subcircuit
proc wrap {words} {
    set lines {}
    set line {}
    foreach word $words {
        if {$line ne {} && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        set line [expr {$line eq {} ? $word : "$line $word"}]
    }
    lappend lines $line
    return [join $lines \n]
}
file mkdir [file dirname $spice_file]
set temporary $spice_file.tmp
set channel [open $temporary w]
puts $channel "* Aurgate logic on sg13g2_stdcell cells"
puts $channel "* $cell_count cells, $device_count MOS devices, from [file tail $verilog_file]"
puts $channel ""
puts $channel [wrap [concat .subckt $subckt_name $spice_ports]]
foreach card $cards {
    lassign $card name nodes cell
    puts $channel [wrap [concat $name $nodes $cell]]
}
puts $channel ".ends $subckt_name"
close $channel
file rename -force $temporary $spice_file

# Report the counts
foreach cell [lsort [dict keys $cell_use]] {
    puts [format "  %-20s %4d" $cell [dict get $cell_use $cell]]
}
puts "cells = $cell_count"
puts "mos_devices = $device_count"
puts "wrote $spice_file"
