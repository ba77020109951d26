# Datasheet plots from a sign-off run

package require math::fourier
source [file join [file dirname [info script]] tables.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl SIGNOFF_RUN \[OUTPUT_FOLDER\]"
    puts stderr "SIGNOFF_RUN is the folder of one configuration's run, such as build/signoff/aurgate"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set output [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root doc]}]]
set work [file join $root build datasheet]
file mkdir $work $output
set lsb 0.01875

proc say {message} {
    puts "datasheet: $message"
    flush stdout
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc one_folder {pattern} {
    set found [glob -nocomplain -type d $pattern]
    if {[llength $found] != 1} {
        error "expected one run folder matching $pattern, found [llength $found]"
    }
    return [lindex $found 0]
}

proc plot {name script} {
    global work output
    set path [file join $output $name.png]
    write_file [file join $work $name.gp] "set terminal pngcairo size 640,400 font ',10'\nset output '$path'\nset grid\n$script\n"
    exec gnuplot [file join $work $name.gp]
    if {![file isfile $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    say "wrote $path"
}

# Leave out an empty HOME, on which gnuplot crashes
if {[info exists env(HOME)] && $env(HOME) eq ""} {
    unset env(HOME)
}

# Draw code against input on the ramp at typical
set codes [file join [one_folder $run/spec/convert/typical_sine_0*] codes.txt]
tables::read_file $codes
plot ramp_typical "set xlabel 'Differential input at the sampling instant (V)'
set ylabel 'Output code'
set key top left
plot '$codes' using 2:4 with steps lw 1 lc rgb '#999999' title 'ideal', \\
     '' using 2:3 with points pt 7 ps 0.5 lc rgb '#1f4e9a' title 'whole converter, extracted slice, typical'"

# Draw the model's output spectrum at slow, sample 1
set sine [file join [one_folder $run/spec/model/slow_sample_1] sine_codes.txt]
set values [lmap line [split [string trim [tables::read_file $sine]] \n] {lindex $line 0}]
if {[llength $values] != 4096} {
    error "$sine holds [llength $values] codes, not 4096"
}
set mean [expr {[::tcl::mathop::+ {*}$values] / 4096.0}]
set bins [math::fourier::dft [lmap value $values {expr {$value - $mean}}]]
set peak 0.0
set powers {}
for {set k 0} {$k <= 2048} {incr k} {
    lassign [lindex $bins $k] real imaginary
    set power [expr {$real * $real + $imaginary * $imaginary}]
    lappend powers $power
    set peak [expr {max($peak, $power)}]
}
set lines {}
for {set k 1} {$k <= 2048} {incr k} {
    set power [expr {max([lindex $powers $k], 1e-30 * $peak)}]
    lappend lines [format "%.6g %.3f" [expr {$k / 4096.0 * 250.0}] [expr {10 * log10($power / $peak)}]]
}
write_file [file join $work spectrum.dat] [join $lines \n]\n
plot model_spectrum "set xlabel 'Frequency (MHz), 250 MS/s'
set ylabel 'Power relative to the signal (dB)'
set xrange \[0:125\]
set yrange \[-100:5\]
set key off
plot '[file join $work spectrum.dat]' using 1:(-100):(0):(\$2 + 100) with vectors nohead lc rgb '#1f4e9a'"

# Draw DNL against code at typical, from the transitions of each sample
set series {}
set plots {}
foreach folder [lsort [glob -nocomplain -type d $run/spec/transitions/typical_sample_*]] {
    set log [tables::read_file [file join $folder command.log]]
    if {![regexp {group comparator offsets in mV, thresholds 1 to 32: ([-0-9. ]+)} $log -> offsets]} {
        error "[file join $folder command.log] holds no group comparator offsets"
    }
    set boundaries [regexp -all -inline -line {^boundary_offset_mv = (\S+)$} $log]
    if {[llength $boundaries] != 6 || [llength $offsets] != 32} {
        error "[file join $folder command.log] holds [llength $offsets] group and [expr {[llength $boundaries] / 2}] boundary offsets"
    }
    set edges [dict create]
    set k 0
    foreach offset $offsets {
        incr k
        dict set edges g$k [expr {($k - 16) * $lsb + $offset * 1e-3}]
    }
    foreach boundary {8 16 24} {_ offset} $boundaries {
        dict set edges b$boundary [expr {($boundary - 16) * $lsb + $offset * 1e-3}]
    }
    set dnl [measure::dnl [measure::code_edges $edges]]
    set path [file join $work dnl_[file tail $folder].dat]
    set lines {}
    set code 0
    foreach value $dnl {
        incr code
        lappend lines "$code $value"
    }
    write_file $path [join $lines \n]\n
    lappend plots "'$path' using 1:2 with linespoints pt 7 ps 0.6 title 'sample [lindex [split [file tail $folder] _] end]'"
}
if {[llength $plots] == 0} {
    error "no transitions runs at typical under $run/spec/transitions"
}
plot dnl_typical "set xlabel 'Code'
set ylabel 'DNL (LSB)'
set yrange \[-1:1\]
set key bottom right
plot [join $plots {, }], 0.7 with lines dt 2 lc rgb '#999999' notitle, -0.7 with lines dt 2 lc rgb '#999999' notitle"

# Draw the boundary decision times against overdrive at slow, and the law the model takes from them
set plots {}
foreach folder [lsort [glob -nocomplain -type d $run/spec/model/slow_sample_*]] {
    set sample [lindex [split [file tail $folder] _] end]
    set points {}
    foreach line [split [tables::read_file [file join $folder decision_points.txt]] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} {
            continue
        }
        lassign $line overdrive delay
        lappend points "[expr {$overdrive * 1e3}] [expr {$delay * 1e9}]"
    }
    set law {}
    foreach {_ overdrive delay} [regexp -all -inline -line {^decision (\S+) (\S+)$} [tables::read_file [file join $folder model_params.txt]]] {
        lappend law "[expr {$overdrive * 1e3}] [expr {$delay * 1e9}]"
    }
    if {[llength $points] < 2 || [llength $law] < 2} {
        error "$folder holds [llength $points] decision points and [llength $law] points of the fitted law"
    }
    write_file [file join $work decision_$sample.dat] [join $points \n]\n
    write_file [file join $work law_$sample.dat] [join $law \n]\n
    lappend plots "'[file join $work decision_$sample.dat]' using 1:2 with points pt 7 ps 0.5 lc $sample title 'sample $sample'" \
        "'[file join $work law_$sample.dat]' using 1:2 with lines lc $sample notitle"
}
if {[llength $plots] == 0} {
    error "no model runs at slow under $run/spec/model"
}

# Add the detector bench's hold edge to group clock at 2 mV past each boundary's own transition
set delays [regexp -all -inline -line {^delay_ns = (\S+)$} [tables::read_file [file join $run spec detector slow run.log]]]
if {[llength $delays] == 0} {
    error "the detector run at slow holds no delay_ns"
}
write_file [file join $work detector_slow.dat] [join [lmap {_ delay} $delays {string cat "2 " $delay}] \n]\n
lappend plots "'[file join $work detector_slow.dat]' using 1:2 with points pt 4 ps 1.2 lc rgb '#000000' title 'hold edge to group clock, detector bench'"
plot decision_slow "set xlabel 'Overdrive (mV)'
set ylabel 'Delay from the hold edge (ns)'
set logscale x
set xrange \[0.1:20\]
set key top right
plot [join $plots {, }]"
