#!/usr/bin/env tclsh
# SPEF reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root scripts spef.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc text_of {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc net_farads {name} {
    return [dict get [spef::read [case $name]] nets]
}

# Names and totals
set nets [net_farads spef_small.spef]
check "design name" {dict get [spef::read [case spef_small.spef]] design} aurgate_logic
check "five nets through the name map" {lsort [dict keys $nets]} \
    [lsort [list net40 {bp_q\[0\]} {encoder\.g\[3\]} {g[1]} clknet_0_capture]]
check_near "net total in farads, not summed from its coupling entries" {dict get $nets net40} 1.42129e-15 1e-21
check_near "escaped bus name keeps its total" {dict get $nets bp_q\\\[0\\\]} 2.5e-15 1e-21
check_near "clock net" {dict get $nets clknet_0_capture} 1.1e-14 1e-21
check_near "total of the five nets" {spef::total $nets} 1.942129e-14 1e-21

# Capacitance unit
check_near "femtofarad unit gives the same farads" {spef::total [net_farads spef_femto.spef]} 1.942129e-14 1e-21
check_error "missing unit fails" {spef::read [case spef_no_unit.spef]} "*C_UNIT*"
check_error "unknown unit fails" {spef::read [case spef_bad_unit.spef]} "*unreadable capacitance unit*"

# Netlist spelling
check "escaped dot dropped, escaped brackets kept" {spef::netlist_name {encoder\.g\[3\]}} {encoder.g\[3\]}
check "escaped dollar dropped" {spef::netlist_name {B\[0\]\$_DFF_PN0_}} {B\[0\]$_DFF_PN0_}
check "bus bit of a port unchanged" {spef::netlist_name {g[1]}} {g[1]}
check "nodes of the block" {lsort [spef::subckt_nodes [text_of spef_small.cdl] aurgate_logic]} \
    [lsort [list {B[0]} {g[1]} capture VDD VSS {bp_q\[0\]} clknet_0_capture net40 RST {encoder.g\[3\]}]]
check_error "absent subcircuit fails" {spef::subckt_nodes [text_of spef_small.cdl] nokit_logic} "*no subcircuit*"

# Capacitors on the netlist's nodes
set nodes [spef::subckt_nodes [text_of spef_small.cdl] aurgate_logic]
set lines [spef::capacitors $nets $nodes VSS]
check "one capacitor for each net" {llength $lines} 5
check "capacitor on the escaped node" {lsearch -inline $lines {* encoder.g\\\[3\\\] *}} {cwire3 encoder.g\[3\] VSS 4e-15}
check "capacitor on the clock node" {lsearch -inline $lines {* clknet_0_capture *}} {cwire5 clknet_0_capture VSS 1.1e-14}
check_near "capacitors add up to the total" {
    set sum 0.0
    foreach line $lines {
        set sum [expr {$sum + [lindex $line 3]}]
    }
    set sum
} 1.942129e-14 1e-21
check_error "net that the netlist lacks fails" {spef::capacitors $nets [spef::subckt_nodes [text_of spef_no_clock.cdl] aurgate_logic] VSS} \
    "*1 SPEF nets are not in the netlist: clknet_0_capture*"

# Broken files
check_error "missing file fails" {spef::read [case spef_none.spef]} "*missing or unreadable*"
check_error "garbled total fails" {spef::read [case spef_garbled.spef]} "*unreadable net total*"
check_error "net outside the name map fails" {spef::read [case spef_unmapped.spef]} "*net \\*9 is not in the name map*"
check_error "file cut inside a net fails" {spef::read [case spef_truncated.spef]} "*ends inside net clknet_0_capture*"
check_error "file that is not SPEF fails" {spef::read [case spef_small.cdl]} "*does not begin with a \\*SPEF line*"

finish
