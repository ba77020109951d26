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
