# Ramp conversion demo

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set plot build/demo/ramp.png

# Convert the ramp at typical, unless a record of codes is given
if {[llength $argv] > 0} {
    set codes [lindex $argv 0]
} else {
    puts "demo: converting the 128-sample ramp at typical"
    exec signoff sim signoff/aurgate.toml convert --corner typical --at sine=0 >@ stdout 2>@ stderr
    set codes build/signoff/aurgate.sim.convert/spec/convert/typical_sine_0/codes.txt
}
if {![file exists $codes]} {
    error "there is no record of codes at $codes"
}

# Plot code against input
puts "demo: plotting $codes"
file mkdir [file dirname $plot]
set script [open build/demo/ramp.gp w]
puts $script "set terminal pngcairo size 640,420 font ',10'
set output '$plot'
set xlabel 'Differential input at the sampling instant (V)'
set ylabel 'Output code'
set key top left
set grid
plot '$codes' using 2:4 with steps lw 1 lc rgb '#999999' title 'ideal', \\
     '' using 2:3 with points pt 7 ps 0.5 lc rgb '#1f4e9a' title 'Aurgate, schematic, typical'"
close $script
exec gnuplot build/demo/ramp.gp
puts "demo: wrote $plot"
