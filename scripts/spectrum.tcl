# Aurgate spectrum measurement

package require Tcl 8.6
package require math::fourier
package provide aurgate_spectrum 1.0

namespace eval spectrum {
    namespace export sndr
}

proc spectrum::fail {message} {
    return -level 2 -code error -errorcode {AURGATE SPECTRUM} "spectrum: $message"
}

# Accept plain decimal or exponent notation only, as the measurement library does
proc spectrum::is_finite {value} {
    if {![regexp {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$} $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

# The record must be coherent, so no window is applied. Both halves of the
# two-sided spectrum are summed, which leaves the ratio as the one-sided one.
proc spectrum::sndr {codes cycles} {
    set count [llength $codes]
    if {$count == 0} {
        fail "the record is empty"
    }
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        fail "the record has $count samples, which is not a power of two of 4 or more"
    }
    set values {}
    set index 0
    foreach code $codes {
        incr index
        if {![is_finite $code]} {
            fail "sample $index is not a finite number: \"$code\""
        }
        lappend values [expr {double([string trim $code])}]
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        fail "signal cycles must be an integer from 1 to [expr {$count / 2 - 1}], not \"$cycles\""
    }

    # Power in each bin
    set bins [math::fourier::dft $values]
    set mirror [expr {$count - $cycles}]
    set signal 0.0
    set noise 0.0
    for {set k 1} {$k < $count} {incr k} {
        lassign [lindex $bins $k] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$k == $cycles || $k == $mirror} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }

    if {$signal <= 0.0} {
        fail "no power in signal bin $cycles"
    }
    if {$noise <= 0.0} {
        fail "no power outside the signal bin, so the SNDR is unbounded"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}
