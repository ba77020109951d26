# Project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Each suite ends with its own 'N passed, N failed' lines, or counts as one test by its exit code
set suites {
    "measurement library"   {tclsh tests/test_measure.tcl}
    "bench helpers"         {tclsh tests/test_bench.tcl}
    "spectrum"              {tclsh tests/test_spectrum.tcl}
    "model and runner"      {tclsh tests/test_model.tcl}
    "production trim"       {tclsh tests/test_production_trim.tcl}
    "logic synthesis"       {make -s synth-logic}
    "logic benches"         {bash tests/logic/run_logic.sh build/logic}
    "logic in d_cosim"      {bash tests/logic/run_cosim_smoke.sh}
    "logic on kit cells"    {make -s test-logic-cells}
    "logic flow reports"    {tclsh tests/test_flow.tcl}
    "SPEF reader"           {tclsh tests/test_spef.tcl}
    "strobe measures"       {tclsh tests/test_strobe.tcl}
    "install step"          {tclsh tests/test_setup.tcl}
    "result tables"         {tclsh tests/test_tables.tcl}
}

set passed 0
set failed 0
foreach {name command} $suites {
    puts "tests: $name"
    flush stdout
    set status [catch {exec {*}$command 2>@1} output]
    set counted 0
    foreach {line good bad} [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output] {
        incr passed $good
        incr failed $bad
        set counted 1
    }
    if {!$counted} {
        if {$status} {incr failed} else {incr passed}
    } elseif {$status} {
        # A crash after its summary still fails the suite
        incr failed
    }
    if {$status} {
        puts $output
        puts "tests: $name failed"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
