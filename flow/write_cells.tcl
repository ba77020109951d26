# Routed logic as a SPICE subcircuit

set results $::env(FLOW_RESULTS)
set output $::env(CELLS_SPICE)
set masters $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
source [file join [file dirname [info script]] .. scripts spef.tcl]

proc fail {message} {
    puts stderr "write_cells: $message"
    exit 1
}

proc wrap {words} {
    set lines {}
    set line {}
    foreach word $words {
        if {$line ne {} && [string length "$line $word"] > 100} {
            lappend lines $line
            set line +
        }
        set line [expr {$line eq {} ? $word : "$line $word"}]
    }
    lappend lines $line
    return [join $lines \n]
}

# Name the macro-level nodes of each port bit
set node_of [dict create VDD vddd VSS vss capture capture strobe strobe RST_N rst_n OVR ovr]
for {set bit 0} {$bit < 32} {incr bit} {
    dict set node_of "g\[$bit\]" g[expr {$bit + 1}]
}
for {set bit 0} {$bit < 5} {incr bit} {
    dict set node_of "D\[$bit\]" d$bit
}
foreach bit {0 1 2} threshold {8 16 24} {
    dict set node_of "bp\[$bit\]" bp$threshold
    dict set node_of "bn\[$bit\]" bn$threshold
    dict set node_of "B\[$bit\]" b$threshold
}
set wrapper_ports {}
for {set index 1} {$index <= 32} {incr index} {
    lappend wrapper_ports g$index
}
lappend wrapper_ports bp8 bp16 bp24 bn8 bn16 bn24 capture strobe rst_n d0 d1 d2 d3 d4 ovr b8 b16 b24 vddd vss

# Write the cells with the kit's CDL, fillers left out
read_db $results/6_final.odb
set cdl_file $output.cdl
write_cdl -masters $masters $cdl_file
set channel [open $cdl_file r]
set cdl [read $channel]
close $channel
file delete $cdl_file

# Take the port order of the routed block
set joined [string map [list "\n+" " "] $cdl]
if {![regexp -line {^\.SUBCKT\s+aurgate_logic\s+(.*)$} $joined -> inner_ports]} {
    fail "write_cdl gave no subcircuit aurgate_logic"
}
if {[lsort [split [regsub -all {\s+} [string trim $inner_ports] { }] { }]] ne [lsort [dict keys $node_of]]} {
    fail "the routed block's ports are not those of aurgate_logic: $inner_ports"
}
set inner_nodes {}
foreach port [regexp -all -inline {\S+} $inner_ports] {
    lappend inner_nodes [dict get $node_of $port]
}

# Count what the subcircuit holds
set cell_count [regexp -all -line {^X} $cdl]

# Lump each routed net's capacitance to VSS
if {[catch {
    set parasitics [spef::read $results/6_final.spef]
    if {[dict get $parasitics design] ne "aurgate_logic"} {
        error "the SPEF is of design '[dict get $parasitics design]', not aurgate_logic"
    }
    set nets [dict get $parasitics nets]
    set wiring [spef::capacitors $nets [spef::subckt_nodes $cdl aurgate_logic] VSS]
} message]} {
    fail $message
}
set wiring_pf [expr {[spef::total $nets] * 1e12}]
set block_end [regexp -all -inline -line -indices {^\.ENDS\s+aurgate_logic\s*$} $cdl]
if {[llength $block_end] != 1} {
    fail "write_cdl gave [llength $block_end] ends of aurgate_logic"
}
set position [lindex $block_end 0 0]
set cdl "[string range $cdl 0 [expr {$position - 1}]]* routed wiring, each net's SPEF total to VSS
[join $wiring \n]
[string range $cdl $position end]"

# Join the block and its wrapper
file mkdir [file dirname $output]
set channel [open $output.tmp w]
puts $channel "* Aurgate logic on sg13g2_stdcell cells"
puts $channel "* $cell_count cells of the routed flow database, written by write_cdl without fillers"
puts $channel "* [llength $wiring] routed nets of 6_final.spef, [format %.4f $wiring_pf] pF in all, each lumped to VSS"
puts $channel ""
puts $channel [string trim $cdl]
puts $channel ""
puts $channel [wrap [concat .subckt aurgate_logic_cells $wrapper_ports]]
puts $channel [wrap [concat xlogic $inner_nodes aurgate_logic]]
puts $channel ".ends aurgate_logic_cells"
close $channel
file rename -force $output.tmp $output
puts "cells = $cell_count"
puts "wiring: [llength $wiring] nets, [format %.4f $wiring_pf] pF"
puts "wrote $output"
