# Detector slice layout

# Device sizes of each cell: total width and length in um, fingers drawn, and
# the percentage of each finger that its source and drain contacts cover (100 if
# not given). An entry stands for all devices of its size (MA for MA1, MA2, MB1
# and MB2). The input pairs and the wide trim pair are contacted over a fifth of
# each finger, which keeps the Metal1 beside their drains short, because the
# preamp outputs are the slowest nodes.
set size {
    preamp_boundary {
        MA   {48    0.2  8  20}
        MTA  {84    0.5  12}
        MX0  {2.67  0.2  2  35}
        MX1  {5.34  0.2  4  35}
        MX2  {10.68 0.2  4  20}
        MX0T {1.2   1.25 2}
        MX1T {2.4   1.25 4}
        MX2T {4.8   1.25 8}
        MS   {0.3   0.13 1}
        MIP  {0.6   0.13 1}
        MIN  {0.3   0.13 1}
        RL   {2     9    1}
    }
    latch {
        MI1  {3     0.13 1}
        MI2  {2.5   0.13 1}
        MT   {4     0.13 2}
        M1   {12    0.3  4  50}
        M5   {4     0.35 2}
        M7   {3     0.13 2}
        MB1  {0.6   0.13 1}
        MB2  {0.3   0.13 1}
        MB5  {1.2   0.13 1}
        MB6  {0.6   0.13 1}
        CX   {2.3   2.3}
    }
    range_gate {
        MI1  {0.6   0.13 1}
        MI2  {0.3   0.13 1}
        MP1  {1.5   0.13 1}
        MN1  {3     0.13 1}
        MP4  {3     0.13 1}
        MN4  {1     0.13 1}
        MD1  {10    0.13 2}
        MD2  {5     0.13 2}
    }
}

set output [expr {[info exists env(SLICE_GDS)] ? $env(SLICE_GDS) : "build/layout/detector_slice.gds"}]
set tracks {}
set trunks {}
set buses {}
set cells 0
set cell ""
set prefix ""
set map {}
set span {}
set rails {}
set pins {}
set edge 0
set lifts {}
set risers {}
set placed {}
set vias {}

# Paint boxes and vias in um on the 5 nm grid
proc um {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# A via area of 0.22 um holds its 0.19 um cut wherever it lands; at exactly the
# cut size plus border, Magic's output left some cuts out.
proc cut {layer x y} { rect $layer [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}] }

# Map a cell's net name to the slice's
proc net {name} {
    if {[dict exists $::map $name]} { return [dict get $::map $name] }
    return $::prefix$name
}

# Look up the finger width, length and contact cover of a device
proc finger {key} {
    lassign [dict get $::size $::cell $key] width length fingers cover
    return [list [expr {double($width) / $fingers}] $length [expr {$cover eq "" ? 100 : $cover}]]
}

# Record a Metal2 track and the x range that trunks may land on
proc track {name y x1 x2} {
    lappend ::tracks [list $name $y $x1 $x2 {}]
    return [expr {[llength $::tracks] - 1}]
}

# Extend a track to a via
proc reach {index x} {
    set entry [lindex $::tracks $index]
    lset entry 4 end+1 $x
    lset ::tracks $index $entry
}

# Find the track of a net among the given ones
proc find {indices name} {
    foreach index $indices {
        if {[lindex $::tracks $index 0] eq $name} { return $index }
    }
    return -1
}

# Find the last track of a net at a height, or the last one of the net
proc latest {name {y ""}} {
    set found -1
    for {set index 0} {$index < [llength $::tracks]} {incr index} {
        lassign [lindex $::tracks $index] other height
        if {$other eq [net $name] && ($y eq "" || abs($height - $y) < 1e-6)} { set found $index }
    }
    if {$found < 0} { error "no track of [net $name]" }
    return $found
}

# Give the tracks of a net recorded since a mark, in order
proc made {mark name} {
    set found {}
    for {set index $mark} {$index < [llength $::tracks]} {incr index} {
        if {[lindex $::tracks $index 0] eq [net $name]} { lappend found $index }
    }
    if {![llength $found]} { error "no track of [net $name] since $mark" }
    return $found
}

# Give the height of a track
proc height {index} { lindex $::tracks $index 1 }

# Limit where trunks may land on a track
proc confine {index x1 x2} {
    lset ::tracks $index 2 $x1
    lset ::tracks $index 3 $x2
}

# Check that the units of an order, two fingers each, hold every finger of the
# table's devices. A device split over rows is checked on the rows' orders joined.
proc whole_fingers {order units} {
    set count {}
    foreach letter $order { dict incr count $letter 2 }
    dict for {letter fingers} $count {
        set key [lindex [dict get $units $letter] 0]
        if {$fingers != [lindex [dict get $::size $::cell $key] 2]} {
            error "$key has [lindex [dict get $::size $::cell $key] 2] fingers in the table and $fingers in the order $order"
        }
    }
}

# Expand a common-centroid order into strips and gates. Each unit is two fingers
# around its drain, so every source strip is shared and the row ends on sources.
# With whole 0 the order holds only part of each device, and the caller checks
# the rows' orders together.
proc centroid {source order units {ends {left right}} {whole 1}} {
    set first [lindex [dict get $units [lindex $order 0]] 0]
    set pattern [list $source]
    if {"left" in $ends} { lappend pattern $first:$source $source }
    foreach letter $order {
        lassign [dict get $units $letter] key gate drain
        lappend pattern $key:$gate $drain $key:$gate $source
    }
    if {"right" in $ends} { lappend pattern $first:$source $source }
    if {$whole} { whole_fingers $order $units }
    return $pattern
}

# Measure the islands of a row and give the x of each island's centre from x0
proc centres {islands {gap 0.7}} {
    set x 0.0
    set result {}
    foreach pattern $islands {
        set key [lindex [split [lindex $pattern 1] :] 0]
        set pitch [expr {[lindex [finger $key] 1] + 0.38}]
        set width [expr {([llength $pattern] - 1) / 2 * $pitch}]
        lappend result [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $result
}

# Give the x of the strips or gates of a net in the last row, from left to right
proc at {kind name} {
    set xs {}
    foreach entry $::placed {
        lassign $entry other label x
        if {$other eq $kind && $label eq [net $name]} { lappend xs $x }
    }
    if {![llength $xs]} { error "no $kind of [net $name] in the row" }
    return [lsort -real $xs]
}

# Draw a row of transistors. Islands of shared diffusion sit side by side, with
# gate contacts on one side or both, and Metal2 tracks run above, over and below
# the diffusion. An island lists its strips and gates in turn, a gate as
# DEVICE:NET, and a strip named - stays unconnected. A track name ending in * is
# a supply rail over a tap, a - leaves a track free between neighbours, and
# names joined by / share one height and split it between them. Options: reuse
# names tracks of an earlier row that the gates may land on, cut names the sides
# where the well ends just past the diffusion, and gap sets the space between
# islands.
proc row {type side x0 top islands above middle below {options {}}} {
    set gap [expr {[dict exists $options gap] ? [dict get $options gap] : 0.7}]
    set widest 0
    set parts {}
    set ::placed {}

    # Fingers of one island share a width, so sizes within 0.5 % of the first
    # device's are drawn at its width, well inside the 1 % that LVS allows
    foreach pattern $islands {
        set key [lindex [split [lindex $pattern 1] :] 0]
        lassign [finger $key] width length cover
        foreach token [lrange $pattern 1 end] {
            if {[string match *:* $token]} {
                set other [finger [lindex [split $token :] 0]]
                if {abs([lindex $other 0] / $width - 1) > 0.005 || abs([lindex $other 1] - $length) > 1e-6} {
                    error "island $pattern mixes finger sizes $width/$length and $other"
                }
            }
        }
        lappend parts [list $pattern $width $length $cover]
        set widest [expr {max($widest, $width)}]
    }

    # Space the tracks from the diffusion edge
    set offsets {}
    foreach list [list $above $below] {
        set distance 0.7
        set here {}
        foreach name $list {
            if {[string match *\\* $name]} { set distance [expr {$distance + 0.2}] }
            lappend here $distance
            set distance [expr {$distance + 0.48}]
        }
        lappend offsets $here [expr {[llength $list] ? $distance + 0.1 : 0.55}]
    }
    lassign $offsets aboveat aboveheight belowat belowheight
    set upper [expr {$top - $aboveheight}]
    set centre [expr {$upper - $widest / 2.0}]
    set lower [expr {$centre - $widest / 2.0}]
    set bottom [expr {$lower - $belowheight}]

    # Place the islands
    set x $x0
    set placed {}
    foreach part $parts {
        lassign $part pattern width length cover
        set pitch [expr {$length + 0.38}]
        set count [expr {([llength $pattern] - 1) / 2}]
        lappend placed [list $pattern $width $length $cover $x $pitch $count]
        set x [expr {$x + $count * $pitch + $gap}]
    }
    set left [expr {$x0 - 0.5}]
    set right [expr {$x - $gap + 0.5}]
    lassign [expr {[llength $::span] ? $::span : [list $left $right]}] reachleft reachright

    # Record the tracks
    set up {}
    set down {}
    set taps {}
    set shared {}
    foreach {list at base sign} [list $above $aboveat $upper 1 $below $belowat $lower -1] {
        foreach entry $list offset $at {
            if {$entry eq "-"} { continue }
            set group {}
            foreach name [split [string trimright $entry *] /] {
                set index [track [net $name] [expr {$base + $sign * $offset}] $reachleft $reachright]
                lappend group $index
                lappend [expr {$sign > 0 ? "up" : "down"}] $index
            }
            if {[llength $group] > 1} { lappend shared $group }
            if {[string match *\\* $entry]} {
                lappend taps $index
                lappend ::rails $index
            }
        }
    }
    set over {}
    set heights {}
    foreach {name offset} $middle {
        set index [track [net $name] [expr {$centre + $offset}] $reachleft $reachright]
        lappend over $index
        dict lappend heights $offset $index
    }
    dict for {offset group} $heights {
        if {[llength $group] > 1} { lappend shared $group }
    }
    if {[dict exists $options reuse]} { lappend up {*}[dict get $options reuse] }
    switch $side {
        top    { set gateside [list $up 1]; set strapside [list $down -1] }
        bottom { set gateside [list $down -1]; set strapside [list $up 1] }
        both   { set gateside [list $up 1 $down -1]; set strapside {} }
    }

    # Draw the devices and connect them
    foreach part $placed {
        lassign $part pattern width length cover start pitch count
        set name cell[incr ::cells]
        cellname create $name
        load $name
        set topc [expr {$side ne "bottom"}]
        set botc [expr {$side ne "top"}]
        set params [list w $width l $length nf $count m 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
                        conn_gates 0 topc $topc botc $botc doports 0 full_metal 1 diffcov $cover]
        if {$cover < 100} { lappend params metal_surround 0 }
        sg13g2::sg13_lv_${type}mos_draw [dict merge [sg13g2::sg13_lv_${type}mos_defaults] $params]
        load slice_drawn

        # A device with gate contacts on one side only is centred on its outline,
        # which puts its diffusion 0.095 um off the cell origin
        set shift [expr {$topc && !$botc ? 0.095 : (!$topc && $botc ? -0.095 : 0.0)}]
        box 0 0 0 0
        getcell $name child 0 0 parent [um [expr {$start + $count * $pitch / 2.0}]]um [um [expr {$centre + $shift}]]um

        set last [expr {[llength $pattern] - 1}]
        for {set index 0} {$index < [llength $pattern]} {incr index} {
            set token [lindex $pattern $index]
            set x [expr {$start + $index * $pitch / 2.0}]
            if {$token eq "-"} {
                continue
            } elseif {$index % 2 == 0} {
                if {$cover < 100 && [endcap $width $cover]} {
                    set half [expr {($width - 0.14) * $cover / 200.0 + 0.05}]
                    rect m1 [expr {$x - 0.08}] [expr {$centre - $half}] [expr {$x + 0.08}] [expr {$centre + $half}]
                }
                lappend ::placed [list strip [net $token] $x]
                strap [net $token] $x $centre [expr {$width * $cover / 100.0}] $over $strapside
                continue
            }

            # Tie a dummy at the end of an island to the strip beside it
            set gate [net [lindex [split $token :] 1]]
            lappend ::placed [list gate $gate $x]
            set outer [expr {$index == 1 ? 0 : ($index == $last - 1 ? $last : -1)}]
            if {$outer >= 0 && [net [lindex $pattern $outer]] eq $gate} {
                tie $x [expr {$start + $outer * $pitch / 2.0}] $centre $width [lindex $gateside 1]
            } else {
                poly $gate $x $centre $width $gateside
            }
        }
    }

    # Let each net of a shared height land trunks only on its own part
    foreach group $shared {
        set parts {}
        foreach index $group {
            set xs [lindex $::tracks $index 4]
            if {![llength $xs]} { continue }
            lappend parts [list $index [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set parts [lsort -real -index 1 $parts]
        for {set index 0} {$index < [llength $parts] - 1} {incr index} {
            lassign [lindex $parts $index] one - high
            lassign [lindex $parts $index+1] other low -
            set middle [expr {($high + $low) / 2.0}]
            lset ::tracks $one 3 [expr {$middle - 0.35}]
            lset ::tracks $other 2 [expr {$middle + 0.35}]
        }
    }

    # Draw the taps and the well
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    set contact [expr {$type eq "p" ? "nsc" : "psc"}]
    foreach index $taps {
        set y [lindex $::tracks $index 1]
        rect $tap [expr {$left + 0.1}] [expr {$y - 0.18}] [expr {$right - 0.1}] [expr {$y + 0.18}]
        rect $contact [expr {$left + 0.2}] [expr {$y - 0.08}] [expr {$right - 0.2}] [expr {$y + 0.08}]
        rect m1 [expr {$left + 0.15}] [expr {$y - 0.13}] [expr {$right - 0.15}] [expr {$y + 0.13}]
        for {set x [expr {$left + 0.4}]} {$x < $right - 0.3} {set x [expr {$x + 0.6}]} {
            cut via1 $x $y
            reach $index $x
        }
    }
    if {$type eq "p"} {
        set cuts [expr {[dict exists $options cut] ? [dict get $options cut] : {}}]
        set wellbottom [expr {"bottom" in $cuts ? $lower - 0.4 : $bottom}]
        set welltop [expr {"top" in $cuts ? $upper + 0.4 : $top}]
        rect nwell [expr {$left - 0.2}] $wellbottom [expr {$right + 0.2}] $welltop
    }
    set ::edge [expr {max($::edge, $right + 0.2)}]
    return [list $bottom $left $right $lower $upper $centre]
}

# Drop a Via1 onto a track, or join the Metal1 to a Via1 of the track that is
# too close for a second one
proc via {index x} {
    set y [lindex $::tracks $index 1]
    foreach other [expr {[dict exists $::vias $index] ? [dict get $::vias $index] : {}}] {
        if {abs($other - $x) < 0.5} {
            rect m1 [expr {min($x, $other) - 0.13}] [expr {$y - 0.15}] [expr {max($x, $other) + 0.13}] [expr {$y + 0.15}]
            return
        }
    }
    cut via1 $x $y
    dict lappend ::vias $index $x
}

# Tell whether a column of contacts fills its strip too closely for the end
# enclosure that Metal1 at the contact width needs
proc endcap {width cover} {
    set height [expr {($width - 0.14) * $cover / 100.0}]
    set count [expr {int(($height + 0.18 + 1e-6) / 0.34)}]
    return [expr {$height - $count * 0.34 + 0.18 < 0.1}]
}

# Connect a source or drain strip to its track, over the diffusion or in the
# channel on the side without gate contacts. Strips contacted over part of their
# finger have Metal1 at the contact width, to keep the drains far from their
# neighbours, widened only where a via lands or a strap leaves.
proc strap {name x centre width over strapside} {
    set index [find $over $name]
    if {$index >= 0} {
        set y [lindex $::tracks $index 1]
        if {abs($y - $centre) > $width / 2.0 - 0.22 + 1e-6} { error "track $name at $y is off the strip at $x" }
        rect m1 [expr {$x - 0.11}] [expr {$y - 0.21}] [expr {$x + 0.11}] [expr {$y + 0.21}]
    } else {
        lassign $strapside indices direction
        set index [find $indices $name]
        if {$index < 0} { error "no track for the strip $name at $x" }
        set y [lindex $::tracks $index 1]
        set end [expr {$centre + $direction * max($width / 2.0 - 0.3, 0.0)}]
        rect m1 [expr {$x - 0.1}] $end [expr {$x + 0.1}] [expr {$y + $direction * 0.15}]
    }
    if {$index ni $::rails} { via $index $x }
    reach $index $x
}

# Raise a gate contact in Metal1 to its track
proc poly {name x centre width gateside} {
    foreach {indices direction} $gateside {
        set pad [expr {$centre + $direction * ($width / 2.0 + 0.22)}]
        set index [find $indices $name]
        if {$index >= 0 && ![info exists found]} {
            set found $index
            set y [lindex $::tracks $index 1]
            rect m1 [expr {$x - 0.13}] [expr {$pad - $direction * 0.08}] [expr {$x + 0.13}] [expr {$y + $direction * 0.15}]
            via $index $x
            reach $index $x
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$pad - $direction * 0.08}] [expr {$x + 0.13}] [expr {$pad + $direction * 0.3}]
        }
    }
    if {![info exists found]} { error "no track for the gate $name at $x" }
}

# Join a dummy gate to the end strip beside it in Metal1 just past its contact
proc tie {x strip centre width direction} {
    set pad [expr {$centre + $direction * ($width / 2.0 + 0.22)}]
    rect m1 [expr {$x - 0.13}] [expr {$pad - $direction * 0.08}] [expr {$x + 0.13}] [expr {$pad + $direction * 0.3}]
    rect m1 [expr {$strip - 0.13}] $centre [expr {$strip + 0.13}] [expr {$pad + $direction * 0.3}]
    rect m1 [expr {min($x, $strip) - 0.13}] [expr {$pad - $direction * 0.14}] [expr {max($x, $strip) + 0.13}] [expr {$pad + $direction * 0.3}]
}

# Place a vertical rppd and record its Metal2 heads as tracks
proc resistor {key x y upper lower} {
    lassign [dict get $::size $::cell $key] width length
    set name cell[incr ::cells]
    cellname create $name
    load $name
    set params [list w $width l $length m 1 nx 1 bar 0 guard 0 doports 0]
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $params]
    load slice_drawn
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x]um [um $y]um
    set ::edge [expr {max($::edge, $x + $width / 2.0 + 0.5)}]
    set head [expr {$length / 2.0 + 0.24}]
    track [net $upper] [expr {$y + $head}] [expr {$x - $width / 2.0 + 0.2}] [expr {$x + $width / 2.0 - 0.2}]
    track [net $lower] [expr {$y - $head}] [expr {$x - $width / 2.0 + 0.2}] [expr {$x + $width / 2.0 - 0.2}]
    return [list [expr {$y + $head}] [expr {$y - $head}]]
}

# Place a cap_cmim. Its bottom plate is reached from above at the middle of its
# upper rim, and its top plate goes down on TopMetal1 to a TopVia1 below it.
# Returns where each plate meets Metal3.
proc mim {key x y} {
    lassign [dict get $::size $::cell $key] width length
    set name cell[incr ::cells]
    cellname create $name
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $width l $length doports 0]]
    load slice_drawn
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x]um [um $y]um
    set plate [expr {$width / 2.0 - 0.2}]
    set land [expr {$y - $length / 2.0 - 1.2}]
    rect m6 [expr {$x - $plate}] [expr {$land - 0.63}] [expr {$x + $plate}] $y
    rect m5 [expr {$x - 0.35}] [expr {$land - 0.35}] [expr {$x + 0.35}] [expr {$land + 0.35}]
    rect via5 [expr {$x - 0.32}] [expr {$land - 0.32}] [expr {$x + 0.32}] [expr {$land + 0.32}]
    set ::edge [expr {max($::edge, $x + $width / 2.0 + 0.6)}]
    return [list $x [expr {$y + $length / 2.0 + 0.3}] $x $land]
}

# Find the height of the first or last track of a net
proc first {name} { lindex [lsearch -inline -index 0 -exact $::tracks [net $name]] 1 }
proc level {name} { lindex [lsearch -inline -all -index 0 -exact $::tracks [net $name]] end 1 }

# Record Metal3 trunks and Metal4 buses. A trunk joins the tracks of its net that
# it crosses, over the given span or over every such track in reach. A bus joins
# the trunks of its net that it crosses, and pulls in those that end within 4 um.
proc trunk {name x args} { lappend ::trunks [list [net $name] $x {*}$args] }
proc lift {x y} { lappend ::lifts [list $x $y] }
proc riser {name x y1 y2} { lappend ::risers [list [net $name] $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] }
proc bus {name y x1 x2} { lappend ::buses [list [net $name] $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] }

# Find the tracks of a net that a trunk at x can land on
proc reaches {name x} {
    set ys {}
    foreach entry $::tracks {
        lassign $entry other y left right
        if {$other eq $name && $x >= $left && $x <= $right} { lappend ys $y }
    }
    return $ys
}

# Give the drawn extent of a track
proc extent {xs} {
    set xs [lsort -real $xs]
    return [list [expr {min([lindex $xs 0] - 0.2, [lindex $xs end] - 0.55)}] [expr {max([lindex $xs end] + 0.2, [lindex $xs 0] + 0.55)}]]
}

# Draw the trunks, buses and tracks, and label the pins
proc finish {} {
    # Resolve the trunk spans
    set spans {}
    foreach entry $::trunks {
        lassign $entry name x y1 y2
        if {$y1 eq ""} {
            set ys [reaches $name $x]
            if {![llength $ys]} { error "trunk $name at $x reaches no track" }
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
        }
        lappend spans [list $name $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    }
    foreach entry $::buses {
        lassign $entry name y x1 x2
        for {set index 0} {$index < [llength $spans]} {incr index} {
            lassign [lindex $spans $index] other x low high
            if {$other eq $name && $x >= $x1 && $x <= $x2 && $y > $low - 4.0 && $y < $high + 4.0} {
                lset spans $index [list $name $x [expr {min($low, $y)}] [expr {max($high, $y)}]]
            }
        }
    }
    set ::trunks $spans

    # Check that no two trunks or buses touch
    foreach one $spans {
        foreach other $spans {
            lassign $one name x low high
            lassign $other othername otherx otherlow otherhigh
            if {$one ne $other && abs($x - $otherx) < 0.45 && $low < $otherhigh + 0.6 && $otherlow < $high + 0.6} {
                error "trunks $name at $x and $othername at $otherx collide"
            }
        }
    }

    foreach one $::buses {
        foreach other $::buses {
            lassign $one name y low high
            lassign $other othername othery otherlow otherhigh
            if {$one ne $other && abs($y - $othery) < 0.45 && $low < $otherhigh + 0.6 && $otherlow < $high + 0.6} {
                error "buses $name at $y and $othername at $othery collide"
            }
        }
    }

    # Draw the trunks and buses with their vias
    set drawn {}
    foreach entry $spans {
        lassign $entry name x y1 y2
        set landed 0
        for {set index 0} {$index < [llength $::tracks]} {incr index} {
            lassign [lindex $::tracks $index] other y left right
            if {$other eq $name && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6 && $x >= $left && $x <= $right} {
                reach $index $x
                cut via2 $x $y
                incr landed
            }
        }
        if {!$landed} { error "trunk $name at $x lands on no track" }
        rect m3 [expr {$x - 0.11}] [expr {min($y1 - 0.15, $y2 - 0.6)}] [expr {$x + 0.11}] [expr {$y2 + 0.15}]
    }
    foreach entry $::buses {
        lassign $entry name y x1 x2
        set landed {}
        foreach other $spans {
            lassign $other trunkname x low high
            if {$trunkname eq $name && $x >= $x1 && $x <= $x2 && $y >= $low && $y <= $high} {
                cut via3 $x $y
                lappend landed $x
            }
        }
        if {[llength $landed] < 2} { error "bus $name at $y joins [llength $landed] trunks" }
        set x1 [tcl::mathfunc::min {*}$landed]
        set x2 [tcl::mathfunc::max {*}$landed]
        rect m4 [expr {$x1 - 0.15}] [expr {$y - 0.12}] [expr {$x2 + 0.15}] [expr {$y + 0.12}]
        lappend drawn [list $name $y $x1 $x2]
    }

    # Draw the Metal4 risers, which cross the Metal2 tracks with less coupling
    # than a trunk, with a stacked landing on each track of their net
    foreach entry $::risers {
        lassign $entry name x y1 y2
        foreach other $::buses {
            lassign $other othername othery otherx1 otherx2
            if {$othername ne $name && $othery > $y1 - 0.6 && $othery < $y2 + 0.6 && $x > $otherx1 - 0.6 && $x < $otherx2 + 0.6} {
                error "riser $name at $x crosses bus $othername"
            }
        }
        set landed 0
        for {set index 0} {$index < [llength $::tracks]} {incr index} {
            lassign [lindex $::tracks $index] other y left right
            if {$other eq $name && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6 && $x >= $left && $x <= $right} {
                reach $index $x
                cut via2 $x $y
                rect m3 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
                cut via3 $x $y
                incr landed
            }
        }
        if {$landed < 2} { error "riser $name at $x lands on $landed tracks" }
        rect m4 [expr {$x - 0.11}] [expr {$y1 - 0.15}] [expr {$x + 0.11}] [expr {$y2 + 0.15}]
    }

    # Lift trunk ends to Metal5
    foreach entry $::lifts {
        lassign $entry x y
        cut via3 $x $y
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        cut via4 $x $y
    }

    # Check that tracks of different nets at one height keep apart
    set lines {}
    foreach entry $::tracks {
        lassign $entry name y left right xs
        if {[llength $xs]} { lappend lines [list $name $y {*}[extent $xs]] }
    }
    set lines [lsort -real -index 1 $lines]
    for {set one 0} {$one < [llength $lines]} {incr one} {
        lassign [lindex $lines $one] name y x1 x2
        for {set other [expr {$one + 1}]} {$other < [llength $lines]} {incr other} {
            lassign [lindex $lines $other] othername othery otherx1 otherx2
            if {$othery - $y >= 0.45} { break }
            if {$name ne $othername && $x1 < $otherx2 + 0.21 && $otherx1 < $x2 + 0.21} {
                error "tracks $name and $othername touch at $y"
            }
        }
    }

    # Draw the tracks as long as their vias need
    foreach entry $lines {
        lassign $entry name y x1 x2
        rect m2 $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
    }

    # Label each pin on its first bus or trunk
    foreach name $::pins {
        if {[set entry [lsearch -inline -index 0 -exact $drawn $name]] ne ""} {
            lassign $entry name y x1 x2
            lassign [list metal4 [expr {($x1 + $x2) / 2.0}]] layer x
        } elseif {[set entry [lsearch -inline -index 0 -exact $spans $name]] ne ""} {
            lassign $entry name x y1 y2
            lassign [list metal3 [expr {($y1 + $y2) / 2.0}]] layer y
        } else {
            error "port $name has no trunk or bus"
        }
        box [um $x]um [um $y]um [um $x]um [um $y]um
        label $name c $layer
    }
}

# Draw a boundary preamp from the top down: trim steering, trim tails and main
# tails, the two input pairs, and the trim pairs last, whose output tracks the
# latch below shares and the loads hang from. The static trim nets run down a
# channel left of the rows, clear of the outputs. Returns the bottom of the trim
# row, its diffusion edge, the output tracks and the loads' ground ends.
proc preamp {x0 top} {
    set ::cell preamp_boundary
    set channel {}
    foreach name {x2 x1 x0 gp2 gn2 gp1 gn1 gp0 gn0} {
        dict set channel $name [expr {$x0 - 1.1 - 0.6 * [dict size $channel]}]
    }
    set wide [expr {[tcl::mathfunc::min {*}[dict values $channel]] - 0.5}]
    set opload [expr {$x0 + 13.2}]
    set onload [expr {$x0 + 15.8}]
    set y $top

    # Steering switches and their inverters
    set ::span [list [expr {$wide - 0.6}] [expr {$onload + 1.0}]]
    lassign [row p bottom $x0 $y [list {Tb0 MIP:T0 VDDA MIP:T1 Tb1} {Tb2 MIP:T2 VDDA}] \
                 {Tb0 Tb1 Tb2 VDDA*} {} {T0 T1 T2}] y
    set y [expr {$y - 0.8}]
    lassign [row n top $x0 $y [list \
                 {TRB MS:T0 gp0 MS:Tb0 TRA MS:T0 gn0 MS:Tb0 TRB MS:T1 gp1 MS:Tb1 TRA MS:T1 gn1 MS:Tb1 TRB MS:T2 gp2 MS:Tb2 TRA MS:T2 gn2 MS:Tb2 TRB} \
                 {Tb0 MIN:T0 VSS MIN:T1 Tb1} {Tb2 MIN:T2 VSS}] \
                 {T0 T1 T2 Tb0 Tb1 Tb2} {} {gp0 gn0 gp1 gn1 gp2 gn2 TRA TRB Tb0 Tb1 Tb2 VSS*}] y
    set rail [height [latest VSS]]
    set y [expr {$y - 0.8}]

    # Trim tails, and main tails reaching over the channel
    # Trim tails in two rows, whose 1.25 um gates would not fit one row beside the other half
    set tails {2 {MX2T PBIAS x2} 1 {MX1T PBIAS x1} 0 {MX0T PBIAS x0}}
    whole_fingers {2 1 0 1 2 2 2} $tails
    lassign [row p top $x0 $y [list [centroid VDDA {2 1 0 1 2} $tails {left right} 0]] \
                 {PBIAS} {} {x2 x1 x0 VDDA*}] y
    lassign [row p top $x0 $y [list [centroid VDDA {2 2} $tails {left right} 0]] \
                 {PBIAS} {} {x2 VDDA*}] y
    set ::span {}
    lassign [row p top [expr {$x0 - 6.1}] $y [list [centroid VDDA {A B B A A B B A A B B A} {A {MTA PBIAS sa} B {MTA PBIAS sb}}]] \
                 {PBIAS} {} {sa sb VDDA*}] y

    # Input pairs, each output over its own drains with the other output beside it
    set ::span [list [expr {$x0 - 0.5}] [expr {$x0 + 11.8}]]
    lassign [row p top $x0 $y [list [centroid sa {A B B A A B B A} {A {MA HP ON} B {MA TAPP OP}}]] \
                 {HP TAPP} {ON 0.37 OP -0.37} {sa}] y
    lassign [row p top $x0 $y [list [centroid sb {A B B A A B B A} {A {MA HN OP} B {MA TAPN ON}}]] \
                 {HN TAPN} {OP 0.37 ON -0.37} {sb VDDA*}] y

    # Trim pairs, with the outputs below them far apart. The well stops short of
    # the outputs so that the latch's own well can start 1.8 um further down.
    set ::span [list $wide [expr {$onload + 0.6}]]
    set mark [llength $::tracks]
    lassign [row p top $x0 $y [list \
                 [centroid x2 {P N N P} {P {MX2 gp2 ON} N {MX2 gn2 OP}} left] \
                 {ON MX0:gp0 x0 MX0:gn0 OP MX0:gn0 x0 MX0:gp0 ON} \
                 [centroid x1 {P N N P} {P {MX1 gp1 ON} N {MX1 gn1 OP}} right]] \
                 {gp2 gn2 gp0 gn0 gp1 gn1 x2 x0 x1} {x2 0 x0 0 x1 0} {ON - - OP} {cut bottom}] bottom - - lower
    set strips {}
    foreach name {x2 x0 x1} which {1 0 1} {
        lassign [made $mark $name] upper middle
        dict set strips $name [list [lindex [at strip $name] $which] [height $middle] [height $upper]]
    }
    set outputs [list [lindex [made $mark ON] 0] [lindex [made $mark OP] 0]]
    set ::span {}

    # Loads hanging from the output tracks beside the latch
    set head [expr {[lindex [dict get $::size $::cell RL] 1] / 2.0 + 0.24}]
    set feet {}
    foreach name {ON OP} index $outputs x [list $onload $opload] {
        lassign [resistor RL $x [expr {[height $index] - $head}] $name VSS] - foot
        reach $index $x
        lappend feet [expr {$x + 0.45}] $foot
    }

    # Join the steering, tails and trim rows
    foreach {name x} {VDDA -0.3 PBIAS 9.65 T0 0.35 T1 0.95 T2 1.55 Tb0 2.15 Tb1 2.75 Tb2 3.35} {
        trunk $name [expr {$x0 + $x}]
    }
    dict for {name x} $channel { trunk $name $x }
    dict for {name place} $strips { trunk $name {*}$place }
    foreach {name x} {TRA 13.6 TRB 14.2} {
        trunk $name [expr {$x0 + $x}] [level $name] [expr {[level $name] + 1.0}]
    }

    # Sources to their tails, and the input pins up to the top edge
    trunk sa [expr {$x0 + 0.3}]
    trunk sb [expr {$x0 + 10.15}]
    foreach {name x} {HP 4.06 TAPP 6.38} {
        trunk $name [expr {$x0 + $x}] [level $name] [expr {$top + 0.3}]
    }
    foreach {name x} {HN 10.75 TAPN 11.35} {
        trunk $name [expr {$x0 + $x}] [level $name] [expr {$top + 0.3}]
    }

    # Outputs down to their tracks under the trim row, and a ground end for the bus
    foreach {name x} [list OP [expr {$x0 + 2.9}] ON [expr {$x0 + 7.54}]] {
        riser $name $x [first $name] [level $name]
    }
    trunk VSS [expr {$x0 + 12.85}] $rail $rail
    return [list $bottom $lower $outputs $feet]
}

# Draw a latched comparator under its preamp: the transfer pair on the preamp's
# output tracks, then the NMOS flip-flop with the first inverters and the
# pre-discharge, then the PMOS inverters with the tail switch and the clock
# inverter. Each row is a mirror image about the axis with yn and yp exchanged,
# apart from the clock inverter at the left end and the transfer pair, whose
# outer units are yn's.
proc latch {axis top outputs feet optrunk ontrunk} {
    set ::cell latch
    set ::edge 0

    # Transfer pair
    set islands [list [centroid xl {A B B A} {A {M1 OP yn} B {M1 ON yp}}]]
    set x0 [expr {$axis - [lindex [centres $islands] 0]}]
    set mark [llength $::tracks]
    set ::span [list [expr {$axis - 6.5}] [expr {$axis + 6.5}]]
    lassign [row p top $x0 $top $islands {} {yn 0.5 yp -0.5} {xl VDDL*} [list reuse $outputs]] y
    set ::span {}
    set ynx [at strip yn]
    set transfer [dict create yn [made $mark yn] yp [made $mark yp]]

    # Flip-flop, first inverters and pre-discharge
    set islands {{clkb MI2:clk VSS} {outn MB6:zn VSS} {zn MB2:yn VSS} {VSS M7:clkb yp M7:clkb VSS}
                 {VSS M5:yn yp M5:yn VSS M5:yp yn M5:yp VSS} {VSS M7:clkb yn M7:clkb VSS} {VSS MB2:yp zp} {VSS MB6:zp outp}}
    set x0 [expr {$axis - [lindex [centres $islands] 4]}]
    set mark [llength $::tracks]
    set flipflop [dict create top $y]
    lassign [row n bottom $x0 $y $islands {yn/yp/clkb zp/zn outp/outn VSS*} {} {yp/yn zp/zn - clkb clk}] y
    foreach name {yn yp} { dict set flipflop $name [made $mark $name] }
    set gates {}
    foreach name {yp yn zp zn clkb clk} { lappend gates [lindex [made $mark $name] end] }
    confine [lindex $gates 4] [expr {$axis - 3.0}] [expr {$axis + 3.0}]
    confine [lindex $gates 5] [expr {$axis - 8.0}] [expr {$axis + 3.0}]
    set drains [list [at strip outn] [at strip zn] [at strip zp] [at strip outp] [at strip clkb]]

    # Output inverters, tail switch and clock inverter. The gap keeps the Metal1
    # that raises each gate clear of the pre-discharge gates' coming down.
    set islands {{clkb MI1:clk VDDL} {outn MB5:zn VDDL} {zn MB1:yn VDDL} {VDDL MT:clkb xl MT:clkb VDDL}
                 {VDDL MB1:yp zp} {VDDL MB5:zp outp}}
    set x0 [expr {$axis - [lindex [centres $islands 1.1] 3]}]
    set ::span [list [expr {$axis - 8.0}] [expr {$axis + 7.0}]]
    lassign [row p top $x0 $y $islands {} {} {zp/zn outp/outn xl clkb VDDL*} [list reuse $gates gap 1.1]] y
    set ::span {}
    set bottom $y

    # Cross the flip-flop: each drain goes up to the transfer pair and comes down
    # again on the far side to the other half's gates, so both nets take the same
    # path mirrored
    foreach {name x} [list yp -0.78 yn 0.78] {
        lassign [dict get $flipflop $name] drain gate
        trunk $name [expr {$axis + $x}] [height $drain] [height [dict get $transfer $name]]
    }
    foreach {name x} [list yn -1.56 yp 1.56] {
        lassign [dict get $flipflop $name] drain gate
        trunk $name [expr {$axis + $x}] [height [dict get $transfer $name]] [height $gate]
    }

    # Give yp's transfer track the length of yn's, whose drains sit outside
    reach [dict get $transfer yp] [lindex $ynx 0]
    reach [dict get $transfer yp] [lindex $ynx end]

    # Tail, inverter outputs, clock and supplies
    lassign $drains outn zn zp outp clkb
    trunk xl $axis [first xl] [level xl]
    foreach {name x} [list zn $zn zp $zp outn $outn outp $outp] {
        trunk $name $x [first $name] [level $name]
    }
    trunk clkb $clkb [first clkb] [level clkb]
    trunk clkb [expr {$axis - 2.2}] [height [lindex $gates 4]] [level clkb]
    trunk clk [expr {$clkb - 0.6}] [level clk] [expr {$bottom - 0.6}]
    foreach x [list [expr {$axis - 3.4}] [expr {$axis + 3.4}]] {
        trunk VDDL $x [first VDDL] [level VDDL]
    }

    # Supply ends for the slice's buses
    set rail [latest VSS]
    confine $rail [expr {$axis - 7.5}] [expr {$axis + 12.0}]
    confine [latest VDDL] [expr {$axis - 5.0}] [expr {$axis + 5.0}]
    foreach x {-7.0 6.3} { trunk VSS [expr {$axis + $x}] [height $rail] [height $rail] }
    foreach {x y} $feet { trunk VSS $x $y [height $rail] }
    foreach x {-4.6 4.6} { trunk VDDL [expr {$axis + $x}] [level VDDL] [level VDDL] }

    # Kick cancellation capacitors over the transfer pair, at one height so that
    # each plate sees the same wiring as the other's mirror image. A bottom plate
    # drops straight onto its preamp output's riser, and a top plate reaches the
    # transfer track of its latch node.
    set track [height [latest ON]]
    foreach {plus minus x} [list yp OP $optrunk yn ON $ontrunk] {
        lassign [mim CX $x [expr {$track - 1.45}]] bx by tx ty
        trunk $plus $tx $ty [height [dict get $transfer $plus]]
        cut via4 $bx $by
        lift $tx $ty
    }
    return [list $bottom [dict get $flipflop top] $outn $outp [height $rail] [level VDDL] [height [latest outp]]]
}

# Draw the range gate: NAND of hold and the two rails with the override, and the
# driver, NMOS row on top
proc rangegate {x0 top} {
    set ::cell range_gate
    set ::span [list [expr {$x0 - 0.5}] [expr {$x0 + 6.5}]]
    set lower [lindex [row n top $x0 $top [list {gb MN1:hold s1 MN1:ra - MN1:rb VSS} {s1 MN4:enb VSS} \
                 {gclk MD2:gb VSS MD2:gb gclk} {enb MI2:GATE_EN VSS}] \
                 {hold ra rb enb gb GATE_EN} {} {gb s1 gclk enb VSS*}] 0]
    set y [lindex [row p top $x0 [expr {$lower - 0.8}] [list {VDDL MP1:hold gb MP1:ra s3 MP1:rb gb} {s3 MP4:enb VDDL} \
                 {gclk MD1:gb VDDL MD1:gb gclk} {enb MI1:GATE_EN VDDL}] \
                 {hold ra rb enb gb GATE_EN} {} {gb s3 gclk enb VDDL*}] 0]
    set ::span {}
    foreach {name x} {hold 0.3 ra 0.9 rb 1.5 enb 2.1 gb 2.7 GATE_EN 3.3 gclk 3.9} {
        trunk $name [expr {$x0 + $x}]
    }
    trunk VSS [expr {$x0 - 0.3}] [level VSS] $top
    trunk VDDL [expr {$x0 + 4.5}] [level VDDL] [expr {$lower - 0.8}]
    return $y
}

# Assemble the slice: the lower boundary on the left, the upper on the right, and
# the range gate between the two latches
load slice_drawn
set pitch 26.4
set ends {}
foreach side {l h} x0 [list 0.0 $pitch] {
    set prefix ${side}_
    set map [list HP hp$side HN hn$side TAPP tp$side TAPN tn$side T2 t${side}2 T1 t${side}1 T0 t${side}0 \
                 clk hold outp bp$side outn bn$side]
    foreach name {PBIAS TRA TRB VDDA VDDL VSS hold GATE_EN} { dict set map $name $name }
    set edge 0
    lassign [preamp $x0 0] bottom lower outputs feet
    set right $edge
    dict set ends $side [latch [expr {$x0 + 5.22}] [expr {$lower - 0.4 - 2.05}] $outputs $feet [expr {$x0 + 2.9}] [expr {$x0 + 7.54}]]
}
set right [expr {max($right, $edge)}]

# Range gate between the latches, level with their flip-flops and clear of the
# lower preamp's loads
set prefix g_
set map {ra bpl rb bnh}
foreach name {VDDL VSS hold GATE_EN gclk} { dict set map $name $name }
lassign [dict get $ends l] floor flipflop - bpl ground supply outputs
lassign [dict get $ends h] - - bnh
set gatex 17.8
rangegate $gatex $flipflop

# Join the shared nets of the two halves on Metal4, and the preamps' ground to
# the latches' down the left edge
set prefix ""
set map {}
set left -6.9
bus VDDA [first VDDA] $left $right
bus PBIAS [level PBIAS] $left $right
foreach name {TRA TRB} { bus $name [expr {[first $name] + 1.0}] $left $right }
trunk VSS $left [first VSS] $ground
bus VSS [first VSS] $left $right
bus VSS $ground $left 1.0
bus VSS $ground 10.0 $right
bus VDDL $supply 5.0 $right
bus hold [expr {$floor - 0.6}] $left $right
bus bpl $outputs $bpl [expr {$gatex + 0.9}]
bus bnh $outputs [expr {$gatex + 1.5}] $bnh

# Pins, in the order of the schematic
set pins {hpl hnl hph hnh tpl tnl tph tnh PBIAS tl2 tl1 tl0 th2 th1 th0 TRA TRB
          hold GATE_EN bpl bnl bph bnh gclk VDDA VDDL VSS}

finish

# Write the slice as one flat cell
flatten detector_slice
load detector_slice
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
