# Whole-converter conversion bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]

set period 4e-9
set sine [bench::setting sine 0]
set vdd [bench::setting vdd]
set temp [bench::setting temp]
set lead 2
set tail 3

# Record waveform, the same formula in the deck and in the ideal code
set record [converter::record $sine]
proc vin {t} {
    global record
    return [converter::record_value $record $t]
}

# Trim input at each boundary's threshold plus half a step while its word steps
set schedule [trim::sequential_schedule $lead]
set trim_cycles [expr {[trim::schedule_end $schedule] + $tail}]
set points {}
foreach {t v} [bench::staircase [trim::staircase $schedule $trim_cycles] $period 50e-12] {
    lappend points $t "{ktrim*[format %.6g [expr {$v / 2}]]}"
}
set trim_source "pwl([join $points])"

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

# The trim deck leaves the record's sources out, which are off during the trim but set time steps,
# so that the ramp and the sine runs of a corner pick their codes on the same simulation
proc deck {settings temperature codes control {with_record 1} {logic logic_cosim}} {
    global trim_source record schedule trim_cycles
    set waveforms [list $trim_source]
    if {$with_record} {
        lappend waveforms {*}[converter::record_sources $record krec]
    }
    lappend waveforms "{kguard/2}"
    return "* Aurgate conversion bench
[bench::includes {*}$logic]
$temperature
.options noinit
.param $settings
[trim::parameters $codes]

[converter::sources]

[converter::input $waveforms]

[converter::pins vsup $schedule $trim_cycles]

[converter::circuit $logic]
$control
.end
"
}

proc report_usage {name output cycles} {
    lassign [converter::usage $output] seconds points
    bench::figure ${name}_cpu_s $seconds
    bench::figure ${name}_points $points
    bench::figure ${name}_cycles $cycles
}

# One transient each, because d_cosim runs only the first analysis of an ngspice process
# and can hang on a reset. Every run draws the same die from the header's seed.

# Step each boundary's word at 1.2 V and 27 C, read at the B pins two capture edges later. The
# whole core runs, because without the four groups the held input read smaller and the codes moved.
bench::say "trim at 1.2 V and 27 C, stepping each word through its codes"
set zero [dict create 8 0 16 0 24 0]
set commands [list "tran 20p [expr {$trim_cycles * $period}] 0 50p" [converter::usage_commands]]
dict for {boundary first} $schedule {
    for {set code 0} {$code < $trim::codes} {incr code} {
        set n [trim::code_cycle $schedule $boundary $code]
        lappend commands "meas tran b${boundary}_c$code find v(bnd$boundary) at=[trim::read_time $n]"
    }
}
set output [bench::run trim [deck "vsup=1.2 ktrim=1 krec=0" ".temp 27" $zero \
    [converter::control "v(bnd8) v(bnd16) v(bnd24)" [join $commands \n] [converter::solver 1]] 0]]
set decisions [dict create]
dict for {boundary first} $schedule {
    set list {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        lappend list [expr {[measure::value_of $output b${boundary}_c$code] > 0.5 ? 1 : 0}]
    }
    dict set decisions $boundary $list
}
set codes [trim::pick $decisions]
dict for {boundary code} $codes {
    bench::say "boundary $boundary: decisions [join [dict get $decisions $boundary] {}] from code 0 up, code $code"
    bench::figure trim_code_b$boundary $code
}
report_usage trim $output $trim_cycles

# Record at the corner
bench::say "recording [expr {$sine ? {the sine and the falling cases} : {the ramp}}] at $vdd V, $temp C"
set record_cycles [dict get $record cycles]
set commands [list "tran 20p [expr {$record_cycles * $period}] 0 50p" [converter::usage_commands]]
foreach n [dict get $record samples] {
    lappend commands "meas tran c$n find v(code) at=[trim::read_time $n]"
}
set output [bench::run record [deck "vsup=$vdd ktrim=0 krec=1" "" $codes \
    [converter::control "v(code) v(over) v(inp) v(inn)" [join $commands \n] [converter::solver 1]]]]
set samples {}
foreach n [dict get $record samples] {
    lappend samples [list [trim::sample_time $n] [expr {round([measure::value_of $output c$n])}]]
}
report_usage record $output $record_cycles

# Guard without the logic: the trimmed die at 1.2 V and 27 C, at the corner, and back. It takes
# operating points only, so it leaves the record out.
set first [trim::guard_commands xcore.xdetector]
set corner "alterparam vsup=$vdd\nreset\noption temp=$temp\nop"
set guard [bench::run guard [deck "vsup=1.2 ktrim=0 krec=0" ".temp 27" $codes \
    [converter::control "all" "$first\n$corner\n[trim::guard_commands xcore.xdetector]"] 0 ""]]
trim::compare_guard [guard_pair $guard 0] [guard_pair $guard 1]

# Ideal code at the fitted aperture delay
set result [measure::code_error $samples vin {*}$converter::aperture]
set worst [dict get $result worst]
set aperture [dict get $result aperture]
set errors [dict get $result errors]
lassign $converter::aperture earliest latest
if {abs($aperture - $earliest) < 1e-15 || abs($aperture - $latest) < 1e-15} {
    bench::say [format "the fitted aperture delay %.3f ns is at the end of its range" [expr {$aperture * 1e9}]]
}
set falling [expr {[dict exists $record falling] ? [dict get $record falling] : {}}]
foreach sample $samples error $errors n [dict get $record samples] {
    if {abs($error) > 1 || ($n in $falling && $error != 0)} {
        bench::say [format "sample %d at %.3f ns%s: code %d, error %+d" $n [expr {[lindex $sample 0] * 1e9}] \
            [expr {$n in $falling ? ", falling case" : ""}] [lindex $sample 1] $error]
    }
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
if {[llength $falling] > 0} {
    set cases {}
    foreach sample $samples n [dict get $record samples] {
        if {$n in $falling} {
            lappend cases $sample
        }
    }
    bench::figure falling_code_error_lsb [dict get [measure::code_error_at $cases vin $aperture] worst]
}
