# Whole-converter test bench blocks

namespace eval converter {
    variable period 4e-9
    variable lsb 0.01875
    variable edge 50e-12
    variable record_start 2
    variable ramp_samples 128
    variable ramp_span 0.31
    variable sine_samples 64
    variable sine_amplitude 0.3
    variable sine_frequency [expr {999.0 / 4096.0 / 4e-9}]
    # Range of the fitted aperture delay, which the falling cases cover
    variable aperture {-0.5e-9 1.0e-9}
    # Falling cases at the sine's peak slope, landing this many LSB below each boundary
    variable falling_slope 0.115e9
    variable falling_depths {0.5 0.75 1.25 1.5}
    variable boundaries {8 16 24}
}

proc converter::g_nodes {} {
    set nodes {}
    for {set k 1} {$k <= 32} {incr k} {
        lappend nodes g$k
    }
    return $nodes
}

# Supplies, references through 2 ohm, and the clock through 50 ohm
proc converter::sources {} {
    variable period
    return "* supplies
vdda vdda 0 {vsup}
vddc vddc 0 {vsup}
vddl vddl 0 {vsup}
vddd vddd 0 {vsup}

* references through 2 ohm
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2

* clock, high 1 ns for track, 50 ps edges through 50 ohm
vclk clk_s 0 pulse({vsup} 0 1n 50p 50p 2.95n $period)
rclk clk_s clk 50"
}

# Differential input around 0.2 V through 50 ohm each side; each waveform is a series source of half the swing
proc converter::input {waveforms} {
    set lines [list "vcmp in_p0 0 0.2" "vcmn in_n0 0 0.2"]
    set index 0
    foreach waveform $waveforms {
        set next [expr {$index + 1}]
        lappend lines "vwp$index in_p$next in_p$index $waveform" "vwn$index in_n$index in_n$next $waveform"
        set index $next
    }
    lappend lines "rinp in_p$index inp 50" "rinn in_n$index inn 50"
    return "* input, 50 ohm each side around 0.2 V\n[join $lines \n]"
}

# Static pins through 100 ohm and the reset released after the first cycle
proc converter::pins {gate {schedule ""} {cycles 0}} {
    return "* pins
[trim::pin_sources $schedule $cycles]
vgate gate_en_s 0 {$gate}
rgate gate_en_s gate_en 100
vrst rst_s 0 pwl(0 0 6n 0 6.05n {vsup})
rrst rst_s rst_n 100"
}

# The core, the logic in d_cosim or as kit cells, and the code as numbers for the measures
proc converter::circuit {logic} {
    set g [g_nodes]
    if {$logic eq ""} {
        return "xcore inp inn refp refn clk [trim::pins] gate_en $g bp8 bp16 bp24 bn8 bn16 bn24 capture strobe
+ vdda vddc vddl 0 aurgate_core"
    }
    set outputs "$g bp8 bp16 bp24 bn8 bn16 bn24 capture strobe rst_n d0 d1 d2 d3 d4 ovr b8 b16 b24 vddd 0"
    return "xcore inp inn refp refn clk [trim::pins] gate_en $g bp8 bp16 bp24 bn8 bn16 bn24 capture strobe
+ vdda vddc vddl 0 aurgate_core
xlogic $outputs $logic

* output code and boundary pins as numbers, for the measures only
bcode code 0 v=u(v(d0)-0.5*v(vddd))+2*u(v(d1)-0.5*v(vddd))+4*u(v(d2)-0.5*v(vddd))+8*u(v(d3)-0.5*v(vddd))+16*u(v(d4)-0.5*v(vddd))
bovr over 0 v=u(v(ovr)-0.5*v(vddd))
bb8 bnd8 0 v=u(v(b8)-0.5*v(vddd))
bb16 bnd16 0 v=u(v(b16)-0.5*v(vddd))
bb24 bnd24 0 v=u(v(b24)-0.5*v(vddd))"
}

# KLU for every transient, and the truncation tolerance that XSPICE devices would otherwise cut from 7 to 1.
# The operating point's first plain iteration fails on this netlist with either solver and falls back to
# gmin stepping, and KLU reports that failure as a singular matrix, so start at gmin stepping.
proc converter::solver {xspice} {
    set options [list "option klu" "option noopiter"]
    if {$xspice} {
        lappend options "option xtrtol=7"
    }
    return $options
}

proc converter::control {saves body {options {}}} {
    return ".control\nset num_threads=1\n[join [concat $options [list "save $saves"]] \n]\n$body\n.endc"
}

# Commands that print the cost of the last transient
proc converter::usage_commands {} {
    return "rusage trantime\nrusage tranpoints"
}

proc converter::usage {output} {
    if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $output -> seconds]
            || ![regexp {Transient timepoints = ([0-9]+)} $output -> points]} {
        error "ngspice printed no transient time and time points"
    }
    return [list $seconds $points]
}

# Record waveforms

# Value of ngspice's sin(0 amplitude frequency delay) and pwl(points) sources
proc converter::sine_value {amplitude frequency delay t} {
    if {$t <= $delay} {
        return 0.0
    }
    return [expr {$amplitude * sin(2 * acos(-1) * $frequency * ($t - $delay))}]
}

proc converter::pwl_value {points t} {
    lassign $points t0 v0
    if {$t <= $t0} {
        return [expr {double($v0)}]
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {double($v0)}]
}

# Numbers of a record are kept to 12 digits, so the deck's text holds exactly the values of the formula
proc converter::round {value} {
    return [expr {double([format %.12g $value])}]
}

# A record is a dict of its sources (sine or pwl, in differential volts), the cycles sampled and the cycles simulated
proc converter::record_value {record t} {
    set value 0.0
    foreach source [dict get $record sources] {
        switch -- [lindex $source 0] {
            sine {
                lassign $source kind amplitude frequency delay
                set value [expr {$value + [sine_value $amplitude $frequency $delay $t]}]
            }
            pwl {
                set value [expr {$value + [pwl_value [lindex $source 1] $t]}]
            }
        }
    }
    return $value
}

# Source text of each series source, half the differential value a side, scaled by a parameter
proc converter::record_sources {record scale} {
    set texts {}
    foreach source [dict get $record sources] {
        switch -- [lindex $source 0] {
            sine {
                lassign $source kind amplitude frequency delay
                lappend texts [format "sin(0 {%s*%.12g} %.12g %.12g)" $scale [expr {$amplitude / 2}] $frequency $delay]
            }
            pwl {
                set points {}
                foreach {t v} [lindex $source 1] {
                    lappend points [format "%.12g {%s*%.12g}" $t $scale [expr {$v / 2}]]
                }
                lappend texts "pwl([join $points])"
            }
        }
    }
    return $texts
}

proc converter::ramp_record {} {
    variable period
    variable record_start
    variable ramp_samples
    variable ramp_span
    set t0 [expr {$record_start * $period}]
    set t1 [expr {($record_start + $ramp_samples) * $period}]
    set samples {}
    for {set n $record_start} {$n < $record_start + $ramp_samples} {incr n} {
        lappend samples $n
    }
    set points [lmap value [list 0 -$ramp_span $t0 -$ramp_span $t1 $ramp_span] {round $value}]
    return [dict create sources [list [list pwl $points]] \
        samples $samples cycles [expr {[lindex $samples end] + 4}]]
}

# The 999/4096 sine, stopped at a zero crossing after its last sample by a second sine that
# cancels it, then the falling cases. The cancelling sine must start at a zero of its own,
# because ngspice holds a sine at its starting phase before the delay.
proc converter::sine_record {} {
    variable period
    variable record_start
    variable sine_samples
    variable sine_amplitude
    variable sine_frequency
    variable aperture
    set start [expr {$record_start * $period}]
    set samples {}
    for {set n $record_start} {$n < $record_start + $sine_samples} {incr n} {
        lappend samples $n
    }

    # Stop at the first zero crossing after the last sample's aperture range
    set last [expr {[trim::sample_time [lindex $samples end]] + [lindex $aperture 1]}]
    set halves [expr {int(ceil(2 * $sine_frequency * ($last - $start)))}]
    set stop [expr {$start + $halves / (2 * $sine_frequency)}]
    set cancel [expr {$halves % 2 ? $sine_amplitude : -$sine_amplitude}]
    set sources [list [lmap value [list $sine_amplitude $sine_frequency $start] {round $value}] \
        [lmap value [list $cancel $sine_frequency $stop] {round $value}]]
    set sources [lmap source $sources {linsert $source 0 sine}]

    # Falling cases from the next cycle on
    set first [expr {int(ceil($stop / $period))}]
    lassign [falling_cases $first] points falling
    lappend sources [list pwl $points]
    lappend samples {*}$falling
    return [dict create sources $sources samples $samples cycles [expr {[lindex $samples end] + 4}] falling $falling]
}

# One cycle a case: from the start of track the input falls at the sine's peak slope through the
# sampling instant and past the aperture range, then holds until the next cycle.
proc converter::falling_cases {first} {
    variable period
    variable lsb
    variable edge
    variable aperture
    variable falling_slope
    variable falling_depths
    variable boundaries
    set points [list 0 0.0]
    set level 0.0
    set cycles {}
    set cycle $first
    foreach boundary $boundaries {
        foreach depth $falling_depths {
            set landing [expr {($boundary - 16 - $depth) * $lsb}]
            set sample [trim::sample_time $cycle]
            set begin [expr {$cycle * $period + $edge}]
            set end [expr {$sample + [lindex $aperture 1] + 0.1e-9}]
            lappend points [expr {$cycle * $period}] $level \
                $begin [expr {$landing + $falling_slope * ($sample - $begin)}] \
                $end [expr {$landing - $falling_slope * ($end - $sample)}]
            set level [lindex $points end]
            lappend cycles $cycle
            incr cycle
        }
    }
    lappend points [expr {$cycle * $period}] $level [expr {$cycle * $period + $edge}] 0.0
    return [list [lmap value $points {round $value}] $cycles]
}

proc converter::record {sine} {
    if {$sine} {
        return [sine_record]
    }
    return [ramp_record]
}
