# Spectrum measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]

if {[catch {source [file join $root scripts spectrum.tcl]} message]} {
    report 0 "load scripts/spectrum.tcl" $message
    finish
}

# Records

set pi [expr {acos(-1)}]

# A full-scale tone on a DC level, with an optional second tone
proc record {count cycles {tone_cycles 0} {tone_amplitude 0.0} {level 15.5}} {
    global pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$level + 16.0 * sin(2 * $pi * $cycles * $n / $count + 0.7)}]
        if {$tone_cycles > 0} {
            set value [expr {$value + 16.0 * $tone_amplitude * sin(2 * $pi * $tone_cycles * $n / $count + 0.2)}]
        }
        lappend values $value
    }
    return $values
}

proc quantised {count cycles bits} {
    global pi
    set levels [expr {1 << $bits}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$levels / 2 * sin(2 * $pi * $cycles * $n / $count + $pi / $count)}]
        lappend codes [expr {min(max(int(floor($value)) + $levels / 2, 0), $levels - 1)}]
    }
    return $codes
}

# Known ratios

check_near "second tone 40 dB down" {spectrum::sndr [record 1024 101 307 0.01] 101} 40.0 0.1
check_near "second tone 20 dB down" {spectrum::sndr [record 1024 101 307 0.1] 101} 20.0 0.1
check_near "second tone 40 dB down next to the signal" {spectrum::sndr [record 1024 101 102 0.01] 101} 40.0 0.1
check_near "second tone 40 dB down, no DC" {spectrum::sndr [record 256 31 5 0.01 0.0] 31} 40.0 0.1
check_near "signal smaller than the second tone" {spectrum::sndr [record 1024 101 307 2.0] 101} -6.0206 0.1
check_near "ideal 5-bit quantiser, 999 of 4096" {spectrum::sndr [quantised 4096 999 5] 999} 31.64 0.5
check_near "ideal 6-bit quantiser, 999 of 4096" {spectrum::sndr [quantised 4096 999 6] 999} 37.70 0.5

# Bad records

check_error "empty record" {spectrum::sndr {} 1}
check_error "length not a power of two" {spectrum::sndr [lrange [record 1024 101 307 0.01] 0 999] 101}
check_error "record too short" {spectrum::sndr {1 2} 1}
check_error "non-number sample" {spectrum::sndr [lreplace [record 256 31] 9 9 abc] 31}
check_error "nan sample" {spectrum::sndr [lreplace [record 256 31] 9 9 nan] 31}
check_error "cycles of zero" {spectrum::sndr [record 256 31] 0}
check_error "cycles at Nyquist" {spectrum::sndr [record 256 31] 128}
check_error "cycles not an integer" {spectrum::sndr [record 256 31] 31.5}
check_error "record with no signal" {spectrum::sndr [lrepeat 256 15] 31}

finish
