# Dice and crossing table tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tables.tcl]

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
}

proc raises {name script {pattern *}} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name (no error, or not '$pattern': $message)"
    }
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_all {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Make a convert run folder as signoff leaves it
proc convert_run {folder point figures} {
    write [file join $folder header.spice] "* $point\n.option seed=1\n"
    set lines {}
    foreach {name value} $figures {
        lappend lines "$name = $value"
    }
    write [file join $folder command.log] "convert.tcl: trim at 1.2 V and 27 C\n[join $lines \n]\n"
}

proc good_figures {error aperture} {
    return [list trim_code_b8 3 trim_code_b16 4 trim_code_b24 5 code_error_lsb $error aperture_ns $aperture]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aurgate_tables_[pid]]
file delete -force $scratch

# Dice: known figures, written in reverse of the table's order
set bench [file join $scratch dice spec convert]
convert_run $bench/slow_cold_sine_1.0_sample_2 "slow_cold sine=1.0 sample 2" [good_figures 2 0.25]
convert_run $bench/slow_cold_sine_0.0_sample_1 "slow_cold sine=0.0 sample 1" [good_figures 1 0.2]
convert_run $bench/typical_sine_1.0_sample_2 "typical sine=1.0 sample 2" [good_figures 1 0.1]
convert_run $bench/typical_sine_0.0_sample_1 "typical sine=0.0 sample 1" [good_figures 0 0.15]
convert_run $bench/typical_sine_0.0 "typical sine=0.0" [good_figures 1 0.05]
set rows [tables::dice_rows $bench]
set order {}
foreach row $rows {
    lappend order "[dict get $row corner]/[dict get $row seed]/[dict get $row sine]"
}
check "dice rows put typical and the nominal die first" {$order eq "typical/none/0 typical/1/0 typical/2/1 slow_cold/1/0 slow_cold/2/1"}
set last [lindex $rows end]
check "dice row reads the code error" {[dict get $last code_error_lsb] == 2}
check "dice row reads the aperture" {[dict get $last aperture_ns] == 0.25}
check "dice row reads the trim codes" {[dict get $last trim_code_b8] == 3 && [dict get $last trim_code_b24] == 5}
check "2 LSB is a miss" {[dict get $last result] eq "missed"}
check "1 LSB is met" {[dict get [lindex $rows 3] result] eq "met"}
set table [tables::dice_table $rows]
check "dice table has a line a run" {[regexp -all -line {^\| (typical|slow_cold) } $table] == 5}
check "dice table row holds every column" {[string first "| slow_cold | 2 | 1 | 2 | 0.25 | 3 | 4 | 5 | missed |" $table] >= 0}

# Dice: unequal seeds in both orders
set swapped [file join $scratch swapped spec convert]
convert_run $swapped/a "typical sine=0.0 sample 2" [good_figures 0 0.1]
convert_run $swapped/b "typical sine=0.0 sample 1" [good_figures 1 0.1]
set rows [tables::dice_rows $swapped]
check "seed 1 sorts before seed 2 whatever the folder names" {[dict get [lindex $rows 0] seed] == 1}

# Dice: failed and garbled runs
set broken [file join $scratch broken spec convert]
convert_run $broken/typical_sine_0.0_sample_1 "typical sine=0.0 sample 1" {trim_code_b8 3 trim_code_b16 4 trim_code_b24 5}
convert_run $broken/typical_sine_1.0_sample_1 "typical sine=1.0 sample 1" [good_figures abc 0.1]
convert_run $broken/typical_sine_0.0_sample_2 "typical sine=0.0 sample 2" [concat [good_figures 1 0.1] code_error_lsb 3]
set rows [tables::dice_rows $broken]
set results {}
foreach row $rows {
    lappend results [dict get $row result]
}
check "a run with no code error is a failure" {[string match "failed*code_error_lsb not found*" [lindex $results 0]]}
check "a garbled code error is a failure" {[string match "failed*not a finite number*" [lindex $results 1]]}
check "a code error printed twice differently is a failure" {[string match "failed*different values*" [lindex $results 2]]}
set status [catch {exec tclsh [file join $root scripts dice_table.tcl] [file join $scratch broken] [file join $scratch broken.md]}]
check "dice table script fails on a failed run" {$status != 0}
check "dice table script still writes the table" {[string match "*failed: *" [read_all [file join $scratch broken.md]]]}
set status [catch {exec tclsh [file join $root scripts dice_table.tcl] [file join $scratch dice] [file join $scratch dice.md]}]
check "dice table script passes on whole runs" {$status == 0}

raises "empty bench folder fails" {tables::dice_rows [file join $scratch nothing]} "*no run folder*"
file mkdir [file join $scratch headless spec convert typical_sine_0.0]
raises "run without a header fails" {tables::dice_rows [file join $scratch headless spec convert]} "*no file*header.spice"
write [file join $scratch garbled spec convert x header.spice] "* typical sine=0.0 seed one\n"
raises "garbled header fails" {tables::dice_rows [file join $scratch garbled spec convert]} "*does not begin with*"
write [file join $scratch plain spec convert x header.spice] "* typical\n"
raises "header without sine fails" {tables::dice_rows [file join $scratch plain spec convert]} "*no sine*"

# Corners: known file with another table between them
set config [file join $scratch crossing.toml]
write $config {include = "signoff/aurgate.toml"

# first
[[corner]]
name = "hot"   # a comment
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"

[[bench]]
name = "not_a_corner"
deck = "x.sp"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = 0
}
set corners [tables::corners_of $config]
check "two corners are read" {[llength $corners] == 2}
check "corners keep their order" {[dict get [lindex $corners 0] name] eq "hot" && [dict get [lindex $corners 1] name] eq "cold"}
check "corner values are read" {[dict get [lindex $corners 0] vdd] == 1.08 && [dict get [lindex $corners 1] temp] == 0}
check "a bench table is no corner" {![dict exists [lindex $corners 0] deck]}
check "an absent setting stays absent" {![dict exists [lindex $corners 1] res]}
raises "missing configuration fails" {tables::corners_of [file join $scratch none.toml]} "*no file*"
write [file join $scratch empty.toml] "include = \"signoff/aurgate.toml\"\n"
raises "configuration without corners fails" {tables::corners_of [file join $scratch empty.toml]} "*no \\\[\\\[corner*"
write [file join $scratch nameless.toml] "\[\[corner\]\]\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
raises "corner without a name fails" {tables::corners_of [file join $scratch nameless.toml]} "*no name"
write [file join $scratch inline.toml] "\[\[corner\]\]\nname = \"x\"\nparams = {vddio = 3.0}\n"
raises "unread corner setting fails" {tables::corners_of [file join $scratch inline.toml]} "*not a plain corner setting*"

# Figures from an ngspice log
set log {Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
tdp                 =  1.222356e-09 targ=  1.748163e-09 trig=  5.258065e-10
Total analysis time (seconds) = 0.25
crossing = -1.5e-03
const.Gain_B24 = 2.5
crossing = 2.5e-03
t63_g1 = failed
}
set found [tables::figures $log]
check "figures in order of first appearance" {[dict keys $found] eq "tdp crossing gain_b24 t63_g1"}
check "a figure printed twice keeps both values in order" {[dict get $found crossing] eq "-1.5e-03 2.5e-03"}
check "the analysis lines are no figures" {![dict exists $found temp] && ![dict exists $found total]}
check "a failed measure shows as failed" {[dict get $found t63_g1] eq "failed"}
check "numbers are shortened" {[tables::format_value 1.222356e-09] eq "1.222e-09"}
check "eight values are shown whole" {[tables::format_values {8 7 6 5 4 3 2 1}] eq "8, 7, 6, 5, 4, 3, 2, 1"}
check "nine values are shown by count and extremes" {[tables::format_values {5 -9 3 1 2 4 6 7 8}] eq "9 values, -9 to 8"}
check "a failed value among many is shown whole" {[string match "*failed*" [tables::format_values {1 2 3 4 5 6 7 8 failed}]]}

# Summary of a signoff sim run
set output {latch_delay slow: tdp=1.1e-09, vn_end=0.001
latch_delay slow_cold: ngspice: Timestep too small; see build/x/run.log
row detector_delay, missed: 1.62 ns at slow_cold
Not a sign-off. Schematic of latch}
set summary [tables::sim_summary $output latch_delay {slow_cold slow}]
check "a run that printed figures ran" {[dict get $summary status slow] eq "ran"}
check "a run's fault is kept, and slow is not read as slow_cold" {[string match "ngspice: Timestep*" [dict get $summary status slow_cold]]}
set summary [tables::sim_summary $output latch_delay {slow slow_cold}]
check "the same in the other order" {[dict get $summary status slow] eq "ran" && [string match ngspice* [dict get $summary status slow_cold]]}
check "row verdicts are kept" {[dict get $summary rows] eq {{detector_delay missed: 1.62 ns at slow_cold}}}
check "a fault fails the bench" {[tables::crossing_failed $summary]}
set summary [tables::sim_summary "latch_delay slow: tdp=1e-09\nlatch_delay slow_cold: tdp=2e-09" latch_delay {slow slow_cold}]
check "two runs with figures pass" {![tables::crossing_failed $summary]}
dict set summary rows {{detector_delay met on the schematic: 1.2 ns}}
check "a met row passes" {![tables::crossing_failed $summary]}
dict set summary rows {{detector_delay met on the schematic: 1.2 ns} {detector_delay missed on the schematic: 1.6 ns}}
check "a missed row fails" {[tables::crossing_failed $summary]}
dict set summary rows {{detector_delay not measured: no value}}
check "an unmeasured row fails" {[tables::crossing_failed $summary]}

# Crossing section from run folders
set runs [file join $scratch crossing_runs]
write [file join $runs spec latch_delay hot run.log] "tdp = 1.5e-09\nvn_end = 2e-03\n"
set section [tables::crossing_section latch_delay $corners [dict create rows {} status {hot ran}] $runs]
check "section has a figure row with a blank for the missing corner" {[string first "| tdp | 1.5e-09 |  |" $section] >= 0}
check "section marks the corner with no run" {[string first "| run | ran | no result |" $section] >= 0}

# Crossing script with a stand-in signoff: a missing bench fails and is tabled
set fake [file join $scratch bin]
write [file join $fake signoff] {#!/usr/bin/env bash
bench=$3
out=${@: -1}
if [ "$bench" = startup ]; then
    echo "signoff: there is no bench startup; there are: latch_delay"
    exit 2
fi
for corner in hot cold; do
    mkdir -p "$out/spec/$bench/$corner"
    echo "tdp = 1.5e-09" > "$out/spec/$bench/$corner/run.log"
    echo "$bench $corner: tdp=1.5e-09"
done
}
file attributes [file join $fake signoff] -permissions 0755
set saved $env(PATH)
set env(PATH) "$fake:$env(PATH)"
set status [catch {exec tclsh [file join $root scripts crossings.tcl] $config [file join $scratch crossings] latch_delay startup 2>@1} output]
set env(PATH) $saved
set results [file join $scratch crossings results.md]
set first [expr {[file exists $results] ? [read_all $results] : ""}]
set table_status [catch {exec tclsh [file join $root scripts crossings.tcl] -table $config [file join $scratch crossings] latch_delay startup} output]
check "table mode rewrites the same table without simulating" {$table_status != 0 && [read_all $results] eq $first}
check "crossings fail on a bench that is not there" {$status != 0}
check "crossings still write the table" {[file exists $results]}
if {[file exists $results]} {
    set text [read_all $results]
    check "the missing bench has its own section" {[string first "## startup" $text] >= 0}
    check "the missing bench is marked" {[string first "did not run at any crossing (signoff: there is no bench startup" $text] >= 0}
    check "the other bench's figures are tabled" {[string first "| tdp | 1.5e-09 | 1.5e-09 |" $text] >= 0}
    check "the crossings are listed" {[string first "| cold | ss | 1.32 | 0 | kit default | kit default |" $text] >= 0}
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
