# Whole-converter conversion bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]

set period 4e-9
set lsb 0.01875
set sine [bench::setting sine 0]
set vdd [bench::setting vdd]
set temp [bench::setting temp]
set record_start 2

# Record waveform, the same formula in the deck and in the ideal code
if {$sine} {
    set record_samples 64
    set frequency [expr {999.0 / 4096.0 / $period}]
    set amplitude 0.3
    proc vin {t} {
        global frequency amplitude record_start period
        set t0 [expr {$record_start * $period}]
        if {$t < $t0} {return 0.0}
        return [expr {$amplitude * sin(2 * acos(-1) * $frequency * ($t - $t0))}]
    }
    set record_source "sin(0 {krec*[expr {$amplitude / 2}]} $frequency [expr {$record_start * $period}])"
} else {
    set record_samples 128
    set span 0.31
    proc vin {t} {
        global span record_start record_samples period
        set t0 [expr {$record_start * $period}]
        set t1 [expr {($record_start + $record_samples) * $period}]
        set t [expr {min(max($t, $t0), $t1)}]
        return [expr {-$span + 2 * $span * ($t - $t0) / ($t1 - $t0)}]
    }
    set t0 [expr {$record_start * $period}]
    set t1 [expr {($record_start + $record_samples) * $period}]
    set half [expr {$span / 2}]
    set record_source "pwl(0 {-krec*$half} $t0 {-krec*$half} $t1 {krec*$half})"
}

# Trim staircases around each boundary in turn
foreach pass {coarse fine} {
    set points {}
    foreach {t v} [bench::staircase [trim::staircase $pass] $period 50e-12] {
        lappend points $t "{k$pass*[format %.6g [expr {$v / 2}]]}"
    }
    set trim_source($pass) "pwl($points)"
}

# The guard values printed before (0) and after (1) the corner change
proc guard_pair {output which} {
    set values {}
    foreach boundary {8 16 24} {
        set found [regexp -all -inline -line "^guard$boundary\\s*=\\s*(\\S+)" $output]
        if {[llength $found] != 4} {
            error "the guard run printed guard$boundary [expr {[llength $found] / 2}] times, not twice"
        }
        lappend values [lindex $found [expr {$which ? 3 : 1}]]
    }
    return $values
}

proc deck {settings temperature control {logic logic_cosim}} {
    global trim_source record_source
    return "* Aurgate conversion bench
[bench::includes {*}$logic]
$temperature
.options noinit
.param $settings
[trim::parameters]

[converter::sources]

[converter::input [list $trim_source(coarse) $trim_source(fine) $record_source {{kguard/2}}]]

[converter::pins vsup]

[converter::circuit $logic]
$control
.end
"
}

# One transient each, because d_cosim runs only the first analysis of an ngspice process
# and can hang on a reset. Every run draws the same die from the header's seed.

# Untrimmed transition at 1.2 V and 27 C, read at the B pins
bench::say "trim at 1.2 V and 27 C"
set pins "v(bnd8) v(bnd16) v(bnd24)"
set tran "tran 20p [expr {[trim::cycles coarse] * $period}] 0 50p"
set output [bench::run trim_coarse [deck "vsup=1.2 kcoarse=1 kfine=0 krec=0" ".temp 27" \
    [converter::control $pins "$tran\n[trim::pin_measures coarse]"]]]
set before [trim::pin_offsets $output coarse]
dict for {boundary offset} $before {
    if {$offset eq ""} {
        error "boundary $boundary has no transition within the untrimmed ramp, so it can't be trimmed"
    }
    dict set trim::codes $boundary [measure::trim_code $offset $trim::step_mv $trim::untrimmed]
    bench::figure untrimmed_offset_b${boundary}_mv $offset
    bench::figure trim_code_b$boundary [dict get $trim::codes $boundary]
}

# Confirming transition with the computed codes
set tran "tran 20p [expr {[trim::cycles fine] * $period}] 0 50p"
set output [bench::run trim_fine [deck "vsup=1.2 kcoarse=0 kfine=1 krec=0" ".temp 27" \
    [converter::control $pins "$tran\n[trim::pin_measures fine]"]]]
dict for {boundary offset} [trim::pin_offsets $output fine] {
    if {$offset ne ""} {
        bench::say [format "boundary %d: code %d, %.2f mV before and %.2f mV after trim" \
            $boundary [dict get $trim::codes $boundary] [dict get $before $boundary] $offset]
        bench::figure trimmed_offset_b${boundary}_mv $offset
    }
}

# Record at the corner
bench::say "recording [expr {$sine ? {the sine} : {the ramp}}] at $vdd V, $temp C"
set record_cycles [expr {$record_start + $record_samples + 3}]
set commands [list "tran 20p [expr {$record_cycles * $period}] 0 50p" "let points = length(time)" "print points" "rusage totaltime"]
for {set n $record_start} {$n < $record_start + $record_samples} {incr n} {
    lappend commands "meas tran c$n find v(code) at=[trim::read_time $n]"
}
set output [bench::run record [deck "vsup=$vdd kcoarse=0 kfine=0 krec=1" "" \
    [converter::control "v(code) v(over) v(inp) v(inn)" [join $commands \n]]]]
set samples {}
for {set n $record_start} {$n < $record_start + $record_samples} {incr n} {
    lappend samples [list [trim::sample_time $n] [expr {round([measure::value_of $output c$n])}]]
}

# Guard without the logic: the trimmed die at 1.2 V and 27 C, at the corner, and back
set first [trim::guard_commands xcore.xdetector]
set corner "alterparam vsup=$vdd\noption temp=$temp\nreset\nop"
set guard [bench::run guard [deck "vsup=1.2 kcoarse=0 kfine=0 krec=0" ".temp 27" \
    [converter::control "all" "$first\n$corner\n[trim::guard_commands xcore.xdetector]"] ""]]
trim::compare_guard [guard_pair $guard 0] [guard_pair $guard 1]
if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $output -> seconds]} {
    bench::figure record_cpu_s $seconds
}
bench::figure record_points [measure::value_of $output points]
bench::figure record_cycles $record_cycles

# Ideal code at the fitted aperture delay
set result [measure::code_error $samples vin]
set worst [dict get $result worst]
set aperture [dict get $result aperture]
set errors [dict get $result errors]
set index 0
foreach sample $samples error $errors {
    if {abs($error) > 1} {
        bench::say [format "sample %d at %.3f ns: code %d, error %+d" [expr {$index + $record_start}] \
            [expr {[lindex $sample 0] * 1e9}] [lindex $sample 1] $error]
    }
    incr index
}
# Keep the record for plots
set handle [open [file join [bench::folder] codes.txt] w]
puts $handle "# time_s input_v code ideal_code, input at the fitted aperture"
foreach sample $samples {
    lassign $sample time code
    set input [vin [expr {$time + $aperture}]]
    puts $handle [format "%.6e %.6f %d %d" $time $input $code [measure::ideal_code $input]]
}
close $handle

bench::figure code_error_lsb $worst
bench::figure aperture_ns [expr {$aperture * 1e9}]
