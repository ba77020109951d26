# Routed net capacitance from SPEF

namespace eval spef {
    variable units {FF 1e-15 PF 1e-12}
}

# Read a SPEF file into its design name and each net's total capacitance in farads
proc spef::read {path} {
    variable units
    if {![file isfile $path] || ![file readable $path]} {
        error "SPEF file $path is missing or unreadable"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines [split $text \n]
    if {![regexp {^\*SPEF\s} [lindex $lines 0]]} {
        error "$path does not begin with a *SPEF line"
    }

    set design ""
    set scale ""
    set names [dict create]
    set nets [dict create]
    set section ""
    set open_net ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }

        # Header keywords
        if {[regexp {^\*DESIGN\s+"([^"]*)"} $line -> design]} {
            continue
        }
        if {[regexp {^\*C_UNIT\y} $line]} {
            if {![regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> multiplier unit]
                    || ![string is double -strict $multiplier] || $multiplier <= 0
                    || ![dict exists $units [string toupper $unit]]} {
                error "$path line $number: unreadable capacitance unit: $line"
            }
            set scale [expr {$multiplier * [dict get $units [string toupper $unit]]}]
            continue
        }
        if {$line eq "*NAME_MAP"} {
            set section names
            continue
        }

        # Name map entries until the next keyword
        if {$section eq "names"} {
            if {[regexp {^\*(\d+)\s+(\S+)$} $line -> index name]} {
                if {[dict exists $names $index]} {
                    error "$path line $number: name *$index is mapped twice"
                }
                dict set names $index $name
                continue
            }
            if {[regexp {^\*\d} $line]} {
                error "$path line $number: unreadable name map entry: $line"
            }
            set section ""
        }

        # One total for each net
        if {[regexp {^\*D_NET\y} $line]} {
            if {$open_net ne ""} {
                error "$path line $number: net $open_net has no *END"
            }
            if {$scale eq ""} {
                error "$path line $number: *D_NET comes before any *C_UNIT"
            }
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)(\s+\*V\s+\S+)?$} $line -> reference total]
                    || ![string is double -strict $total] || $total < 0} {
                error "$path line $number: unreadable net total: $line"
            }
            if {[regexp {^\*(\d+)$} $reference -> index]} {
                if {![dict exists $names $index]} {
                    error "$path line $number: net *$index is not in the name map"
                }
                set net [dict get $names $index]
            } else {
                set net $reference
            }
            if {[dict exists $nets $net]} {
                error "$path line $number: net $net appears twice"
            }
            dict set nets $net [expr {$total * $scale}]
            set open_net $net
            continue
        }
        if {$line eq "*END"} {
            if {$open_net eq ""} {
                error "$path line $number: *END outside a net"
            }
            set open_net ""
        }
    }

    if {$open_net ne ""} {
        error "$path ends inside net $open_net"
    }
    if {$scale eq ""} {
        error "$path has no *C_UNIT"
    }
    if {[dict size $nets] == 0} {
        error "$path holds no *D_NET"
    }
    return [dict create design $design nets $nets]
}

# Spell a SPEF net name as write_cdl does: escapes dropped, except on brackets that are part of a name
proc spef::netlist_name {name} {
    return [regsub -all {\\([^\[\]])} $name {\1}]
}

# Every node of one subcircuit of a SPICE or CDL text: its ports and the nodes of its instances
proc spef::subckt_nodes {text subckt} {
    set joined [regsub -all {\n\+} $text { }]
    set nodes [dict create]
    set inside 0
    set found 0
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $subckt} {
                set inside 1
                set found 1
                foreach port [lrange $words 2 end] {
                    if {![string match *=* $port]} {
                        dict set nodes $port 1
                    }
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match x* $first]} {
            foreach node [lrange $words 1 end-1] {
                if {![string match *=* $node]} {
                    dict set nodes $node 1
                }
            }
        }
    }
    if {!$found} {
        error "the netlist holds no subcircuit $subckt"
    }
    return [dict keys $nodes]
}

# One capacitor to ground for each SPEF net; every net must be a node of the netlist
proc spef::capacitors {nets nodes ground} {
    set known [dict create]
    foreach node $nodes {
        dict set known $node 1
    }
    set missing {}
    set lines {}
    set taken [dict create]
    set index 0
    dict for {net farads} $nets {
        set node [netlist_name $net]
        if {![dict exists $known $node]} {
            lappend missing $net
            continue
        }
        if {[dict exists $taken $node]} {
            error "SPEF nets [dict get $taken $node] and $net are both node $node"
        }
        dict set taken $node $net
        incr index
        lappend lines [format "cwire%d %s %s %.6g" $index $node $ground $farads]
    }
    if {[llength $missing]} {
        error "[llength $missing] SPEF nets are not in the netlist: [lrange $missing 0 9]"
    }
    return $lines
}

# Sum of every net's capacitance in farads
proc spef::total {nets} {
    set sum 0.0
    dict for {net farads} $nets {
        set sum [expr {$sum + $farads}]
    }
    return $sum
}
