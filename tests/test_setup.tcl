# Install step and demo guard tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
    flush stdout
}

proc write_tool {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    file attributes $path -permissions 0755
}

# Run a command with another PATH, returning its status and output
proc run_with_path {path command} {
    global env
    set saved $env(PATH)
    set env(PATH) $path
    set status [catch {exec {*}$command 2>@1} output]
    set env(PATH) $saved
    return [list $status $output]
}

# Mirror every folder of a search path that holds the tool, leaving the tool out
proc path_without {tool path scratch} {
    set folders {}
    foreach folder [split $path :] {
        if {[file executable [file join $folder $tool]]} {
            set mirror [file join $scratch without_[llength [glob -nocomplain -directory $scratch without_*]]]
            file mkdir $mirror
            foreach entry [glob -nocomplain -directory $folder *] {
                if {[file tail $entry] ne $tool} {
                    file link -symbolic [file join $mirror [file tail $entry]] $entry
                }
            }
            set folder $mirror
        }
        lappend folders $folder
    }
    return [join $folders :]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aurgate_setup_[pid]]
file delete -force $scratch
file mkdir $scratch

# Install step on this machine
puts "checking the install step as it is"
lassign [run_with_path $env(PATH) {bash scripts/install.sh}] status output
check "install passes with every tool present" {$status == 0 && [string match "*every package and tool is present*" $output]}

set home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
set env(HOME) ""
lassign [run_with_path $env(PATH) {bash scripts/install.sh}] status output
set env(HOME) $home
check "install passes with an empty HOME" {$status == 0}

# Install step with xschem gone, then signoff too
set path [path_without xschem $env(PATH) $scratch]
lassign [run_with_path $path {bash scripts/install.sh}] status output
check "install fails without xschem" {$status != 0}
check "install names xschem" {[string match "*missing xschem (for *" $output]}
lassign [run_with_path [path_without signoff $path $scratch] {bash scripts/install.sh}] status output
check "install names both missing tools at once" {$status != 0 && [string match "*missing xschem*missing signoff*" $output]}

# Install step with a gnuplot that draws nothing
write_tool [file join $scratch fake gnuplot] "#!/bin/sh\nexit 0\n"
lassign [run_with_path "[file join $scratch fake]:$env(PATH)" {bash scripts/install.sh}] status output
check "install fails when gnuplot writes no PNG" {$status != 0 && [string match "*pngcairo terminal wrote no PNG*" $output]}

# Demo stops before simulating when gnuplot fails
write_tool [file join $scratch fake gnuplot] "#!/bin/sh\necho 'unknown terminal type' >&2\nexit 1\n"
write_tool [file join $scratch fake signoff] "#!/bin/sh\ntouch [file join $scratch simulated]\n"
lassign [run_with_path "[file join $scratch fake]:$env(PATH)" {tclsh scripts/demo.tcl}] status output
check "demo fails when gnuplot can't draw" {$status != 0 && [string match "*pngcairo*" $output]}
check "demo did not simulate" {![file exists [file join $scratch simulated]]}

# Copy the demo into a scratch tree with the given configuration
proc demo_tree {config} {
    global scratch root
    set tree [file join $scratch tree]
    file delete -force $tree
    file mkdir [file join $tree scripts] [file join $tree signoff]
    file copy [file join $root scripts demo.tcl] [file join $tree scripts]
    if {$config ne "none"} {
        set handle [open [file join $tree signoff aurgate.toml] w]
        puts -nonewline $handle $config
        close $handle
    }
    return $tree
}

# Run the demo with stand-ins for gnuplot and signoff
proc demo_run {tree {plot_written 1} {signoff_status 0}} {
    global scratch env
    set tools [file join $scratch demo_tools]
    file delete -force $tools [file join $scratch signoff_args]
    set draw [expr {$plot_written ? "printf png > build/demo/ramp.png" : ":"}]
    write_tool [file join $tools gnuplot] "#!/bin/sh\nif \[ \"\$1\" = -e \]; then printf png > build/demo/check.png; else $draw; fi\n"
    write_tool [file join $tools signoff] "#!/bin/sh
echo \"\$@\" > [file join $scratch signoff_args]
mkdir -p build/demo/run/spec/convert/typical_sine_0.0
echo '0 -0.3 0 0' > build/demo/run/spec/convert/typical_sine_0.0/codes.txt
exit $signoff_status
"
    return [run_with_path "$tools:$env(PATH)" [list tclsh [file join $tree scripts demo.tcl]]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Title line of the plot script
proc demo_title {tree} {
    set text [read_text [file join $tree build demo ramp.gp]]
    return [expr {[regexp -line {^set title '([^']*)'} $text -> title] ? $title : "none"}]
}

# Demo messages and label with the project's configuration
puts "checking the demo's messages and plot label"
set project_config [read_text [file join $root signoff aurgate.toml]]
set tree [demo_tree $project_config]
lassign [demo_run $tree] status output
check "demo passes with the project's configuration" {$status == 0}
check "demo names the extracted detector slice" {[string match "*the detector slice from its extracted layout and the other blocks from their schematics*" $output]}
check "demo names the logic in d_cosim" {[string match "*with the logic in d_cosim*" $output]}
check "demo announces trim, then the ramp" {[string match "*trimming, then converting the 128-sample ramp*" $output]}
check "demo announces about 15 minutes" {[string match "*about 15 minutes on one core*" $output] && ![string match "*half an hour*" $output]}
check "demo runs convert at typical" {[string match "*convert --corner typical --at sine=0 *" [read_text [file join $scratch signoff_args]]]}
check "demo labels the detector slice extracted" {[demo_title $tree] eq "Ramp at typical, detector slice extracted, other blocks schematic, logic in d_cosim"}
check "demo's plot legend names no netlist" {![string match "*title 'Aurgate, schematic*" [read_text [file join $tree build demo ramp.gp]]]}

# Label without a drawn cell, and with two
set tree [demo_tree [regsub -all -line {^layout = .*$} $project_config ""]]
lassign [demo_run $tree] status output
check "demo without a layout key says schematic" {$status == 0 && [string match "*every block from its schematic,*" $output] && [demo_title $tree] eq "Ramp at typical, schematic, logic in d_cosim"}

set tree [demo_tree "\[library\]\ncells = \[\"latch\"\]\n\n\[\[cell\]\]\nlayout = \"a.gds\"\nname = \"preamp\"\n\n\[\[bench\]\]\nname = \"convert\"\nlayout = \"b.gds\"\n\n\[\[cell\]\]\nname = \"detector_slice\"\nlayout = \"c.gds\"\n"]
lassign [demo_run $tree] status output
check "demo names two drawn cells in order, and no bench" {$status == 0 && [demo_title $tree] eq "Ramp at typical, preamp and detector slice extracted, other blocks schematic, logic in d_cosim"}

# Demo with a missing or a wrong configuration
set tree [demo_tree none]
lassign [demo_run $tree] status output
check "demo fails without its configuration" {$status != 0 && [string match "*aurgate.toml*" $output]}
check "demo without its configuration did not simulate" {![file exists [file join $scratch signoff_args]]}

set tree [demo_tree "name = \"convert\"\n"]
lassign [demo_run $tree] status output
check "demo fails on a configuration with no library" {$status != 0 && ![file exists [file join $scratch signoff_args]]}

# Demo when gnuplot draws nothing, and when convert fails
set tree [demo_tree $project_config]
lassign [demo_run $tree 0] status output
check "demo fails when gnuplot writes no plot" {$status != 0 && [string match "*wrote no plot*" $output]}

set tree [demo_tree $project_config]
lassign [demo_run $tree 1 1] status output
check "demo fails after plotting when convert fails" {$status != 0 && [file exists [file join $tree build demo ramp.png]] && [string match "*missed its row*" $output]}

# Verdict of a signoff log, as make check reads it
proc verdict_of {name text} {
    global scratch
    set path [file join $scratch $name.log]
    if {$text ne "none"} {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    return [catch {exec tclsh scripts/verdict.tcl $path 2>@1}]
}
check "verdict: PASS with its summary" {[verdict_of pass "PASS  spec\nSIGNOFF PASS detector_slice: 6 passed; not applicable: lef\n"] == 0}
check "verdict: OPEN with its summary" {[verdict_of open "SIGNOFF OPEN aurgate (not signed off): 2 passed; open: spec\n"] == 0}
check "verdict: bare PASS" {[verdict_of bare "SIGNOFF PASS"] == 0}
check "verdict: FAIL" {[verdict_of fail "SIGNOFF FAIL aurgate: 1 failed\n"] != 0}
check "verdict: ERROR" {[verdict_of error "SIGNOFF ERROR aurgate\n"] != 0}
check "verdict: PASS only earlier in the log" {[verdict_of earlier "SIGNOFF PASS x\nTraceback (most recent call last)\n"] != 0}
check "verdict: a word that starts with PASS" {[verdict_of passed "SIGNOFF PASSED\n"] != 0}
check "verdict: empty log" {[verdict_of empty ""] != 0}
check "verdict: no log" {[verdict_of missing none] != 0}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
