# Ramp conversion demo

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder build/demo
set plot $folder/ramp.png
file mkdir $folder

proc say {message} {
    puts "demo: $message"
    flush stdout
}

# Leave out an empty HOME, on which gnuplot crashes
if {[info exists env(HOME)] && $env(HOME) eq ""} {
    unset env(HOME)
}

# Try the plot terminal first, because the conversion takes half an hour
if {[catch {exec gnuplot -e "set terminal pngcairo size 200,150; set output '$folder/check.png'; plot x" 2>@1} message]} {
    error "gnuplot can't draw with its pngcairo terminal (run scripts/install.sh): $message"
}
if {![file exists $folder/check.png] || [file size $folder/check.png] == 0} {
    error "gnuplot's pngcairo terminal wrote no PNG (run scripts/install.sh)"
}
file delete $folder/check.png

# Convert the ramp at typical, unless a record of codes is given
set status 0
if {[llength $argv] > 0} {
    set codes [lindex $argv 0]
} else {
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH (run scripts/install.sh)"
    }
    say "converting the 128-sample ramp at typical, which takes about half an hour"
    set status [catch {exec signoff sim signoff/aurgate.toml convert --corner typical --at sine=0 \
        --out $folder/run >@ stdout 2>@ stderr}]

    # Find the run folder, whose name follows how signoff prints the point (typical_sine_0.0)
    set runs [glob -nocomplain -type d $folder/run/spec/convert/typical_sine_*]
    if {[llength $runs] != 1} {
        error "expected one convert run under $folder/run/spec/convert, found [llength $runs]"
    }
    set codes [lindex $runs 0]/codes.txt
}
if {![file exists $codes]} {
    error "there is no record of codes at $codes"
}

# Plot code against input
say "plotting $codes"
set script [open $folder/ramp.gp w]
puts $script "set terminal pngcairo size 640,420 font ',10'
set output '$plot'
set xlabel 'Differential input at the sampling instant (V)'
set ylabel 'Output code'
set key top left
set grid
plot '$codes' using 2:4 with steps lw 1 lc rgb '#999999' title 'ideal', \\
     '' using 2:3 with points pt 7 ps 0.5 lc rgb '#1f4e9a' title 'Aurgate, schematic, typical'"
close $script
exec gnuplot $folder/ramp.gp
say "wrote $plot"

# A run that missed its row still leaves a plot, and the demo then fails
if {$status} {
    say "the convert bench failed or missed its row; see the lines above"
    exit 1
}
