# Ramp conversion demo

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder build/demo
set plot $folder/ramp.png
set config signoff/aurgate.toml
file mkdir $folder

proc say {message} {
    puts "demo: $message"
    flush stdout
}

# Cells of the configuration with a layout key, which are simulated from their extraction
proc drawn_cells {config} {
    if {[catch {open $config} handle]} {
        error "can't read $config: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle
    if {[lsearch -regexp $lines {^\s*\[library\]\s*$}] < 0} {
        error "$config has no \[library\] section"
    }
    set cells {}
    set section ""
    lappend lines {[end]}
    foreach line $lines {
        if {[regexp {^\s*\[} $line]} {
            if {$section eq "cell" && $layout} {
                if {$name eq ""} {
                    error "a cell with a layout in $config has no name"
                }
                lappend cells [string map {_ { }} $name]
            }
            set section [expr {[regexp {^\s*\[\[cell\]\]\s*$} $line] ? "cell" : ""}]
            set name ""
            set layout 0
        } elseif {$section eq "cell"} {
            regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
            if {[regexp {^\s*layout\s*=} $line]} {
                set layout 1
            }
        }
    }
    return $cells
}

# Leave out an empty HOME, on which gnuplot crashes
if {[info exists env(HOME)] && $env(HOME) eq ""} {
    unset env(HOME)
}

# Name what is simulated, and label the plot the same way
set drawn [drawn_cells $config]
if {[llength $drawn] == 0} {
    set blocks "every block from its schematic"
    set label "schematic"
} elseif {[llength $drawn] == 1} {
    set blocks "the [lindex $drawn 0] from its extracted layout and the other blocks from their schematics"
    set label "[lindex $drawn 0] extracted, other blocks schematic"
} else {
    set names "[join [lrange $drawn 0 end-1] {, }] and [lindex $drawn end]"
    set blocks "the $names from their extracted layouts and the other blocks from their schematics"
    set label "$names extracted, other blocks schematic"
}

# Try the plot terminal first, because the conversion takes about 15 minutes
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
    say "simulating the whole converter on transistors at typical, $blocks, with the logic in d_cosim"
    say "trimming, then converting the 128-sample ramp, which takes about 15 minutes on one core"
    set status [catch {exec signoff sim $config convert --corner typical --at sine=0 \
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
file delete $plot
set script [open $folder/ramp.gp w]
puts $script "set terminal pngcairo size 640,420 font ',10'
set output '$plot'
set title 'Ramp at typical, $label, logic in d_cosim' noenhanced
set xlabel 'Differential input at the sampling instant (V)'
set ylabel 'Output code'
set key top left
set grid
plot '$codes' using 2:4 with steps lw 1 lc rgb '#999999' title 'ideal', \\
     '' using 2:3 with points pt 7 ps 0.5 lc rgb '#1f4e9a' title 'Aurgate'"
close $script
exec gnuplot $folder/ramp.gp
if {![file exists $plot] || [file size $plot] == 0} {
    error "gnuplot wrote no plot at $plot"
}
say "wrote $plot"

# A run that missed its row still leaves a plot, and the demo then fails
if {$status} {
    say "the convert bench failed or missed its row; see the lines above"
    exit 1
}
