# Whole-converter power bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]

set period 4e-9
set vdd [bench::setting vdd]
set lead 4
# Take a longer record from SIGNOFF_RECORD, which checks the record length outside CI
set samples [bench::setting record 24]
if {![string is double -strict $samples] || $samples < 1 || $samples != round($samples)} {
    error "SIGNOFF_RECORD must be a whole number of samples, not '$samples'"
}
set samples [expr {int(round($samples))}]

# With every group clocked the bank draws nearly the same in every cycle, and 8 samples read its
# VDDL within 0.4% of 24 samples, which moves the bank ratio by 0.15 points
set defeated_samples [expr {min($samples, 8)}]
set frequency [expr {999.0 / 4096.0 / $period}]
set sine "sin(0 0.15 $frequency [expr {$lead * $period}])"
set start [expr {$lead * $period}]
set logic_cells [file join $bench::root build logic aurgate_logic_cells.spice]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file exists $logic_cells]} {
    error "$logic_cells is missing; run make logic-cells first"
}

# Count the routed wiring that the logic netlist carries
set handle [open $logic_cells]
set wiring [regexp -all -inline -line {^cwire\d+\s+\S+\s+VSS\s+\S+$} [read $handle]]
close $handle
if {![llength $wiring]} {
    error "$logic_cells holds no routed wiring; rebuild it with make logic-cells"
}
set wiring_farads 0.0
foreach line $wiring {
    set wiring_farads [expr {$wiring_farads + [lindex $line 3]}]
}

# Supplies and the references whose power is summed, with their voltages
set supplies {vdda vsup vddc vsup vstrobe vsup vddl vsup vddd vsup vrefp 0.35 vrefn 0.05}
set labels {vstrobe strobe}

# Feed every instance of the core named xstrobe from its own supply. The supply is a global
# node, so the core and the macro keep their ports and the strobe path needs no port of its own.
proc split_strobe {text} {
    set lines [split [regsub -all {\n\+} $text { }] \n]
    set inside 0
    set moved {}
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+aurgate_core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*(xstrobe\S*)\s} $line -> instance]} {
            set words [regexp -all -inline {\S+} $line]
            if {[lsearch -exact -nocase [lrange $words 1 end-1] vddc] < 0} {
                error "instance $instance of aurgate_core has no VDDC node"
            }
            set line [join [lmap word $words {expr {[string equal -nocase $word vddc] ? "vdd_strobe" : $word}}]]
            lappend moved $instance
        }
        lappend result $line
    }
    if {![llength $moved]} {
        error "no instance of aurgate_core is named xstrobe*, so the strobe path has no supply of its own"
    }
    bench::say "strobe supply feeds [join $moved {, }]"
    return ".global vdd_strobe\n[join $result \n]"
}

# Run on Sparse 1.3, because with KLU the gated run's operating point met a singular matrix
# in gmin stepping once the logic carried its routed wiring
proc deck {gate samples} {
    global sine logic_cells stdcells vdd period lead start supplies
    set stop [expr {($lead + $samples) * $period}]
    set measures {}
    foreach {source volts} $supplies {
        lappend measures "meas tran i_$source avg i($source) from=$start to=$stop"
    }
    return "* Aurgate power bench
[split_strobe [bench::includes aurgate]]
.include $stdcells
.include $logic_cells
.options noinit
.param vsup=$vdd
[trim::parameters]

[converter::sources]
vstrobe vdd_strobe 0 {vsup}

[converter::input [list $sine {{kguard/2}}]]

[converter::pins $gate]

xmacro inp inn refp refn clk [trim::pins] gate_en rst_n d0 d1 d2 d3 d4 ovr b8 b16 b24
+ vdda vddc vddl vddd 0 aurgate
[converter::control {i(vdda) i(vddc) i(vstrobe) i(vddl) i(vddd) i(vrefp) i(vrefn)} \
    "tran 20p $stop 0 50p\n[converter::usage_commands]\n[join $measures \n]" {{option noopiter}}]
.end
"
}

# Power of every supply and reference, from its average current over the record
proc powers {output} {
    global supplies vdd
    set table [dict create]
    foreach {source volts} $supplies {
        if {$volts eq "vsup"} {
            set volts $vdd
        }
        dict set table $source [list $volts [expr {-[measure::value_of $output i_$source]}]]
    }
    return [measure::power_shares $table]
}

bench::say "gated over $samples samples and with every group clocked over $defeated_samples, at $vdd V, as two processes"
lassign [bench::run_all [list gated [deck vsup $samples] defeated [deck 0 $defeated_samples]]] gated defeated
foreach name {gated defeated} count [list $samples $defeated_samples] {
    lassign [converter::usage [set $name]] seconds points
    bench::figure ${name}_cpu_s $seconds
    bench::figure ${name}_points $points
    bench::figure ${name}_cycles [expr {$lead + $count}]
}
set gated [powers $gated]
set defeated [powers $defeated]

bench::figure wiring_nets [llength $wiring]
bench::figure wiring_pf [expr {$wiring_farads * 1e12}]
bench::figure power_mw [dict get $gated total]
foreach {source volts} $supplies {
    set label [expr {[dict exists $labels $source] ? [dict get $labels $source] : $source}]
    bench::figure power_${label}_mw [dict get $gated $source]
}
bench::figure defeated_power_mw [dict get $defeated total]
bench::figure bank_ratio_pct [measure::bank_ratio [dict get $gated vddl] [dict get $defeated vddl]]
bench::figure saving_pct [measure::saving [dict get $gated total] [dict get $defeated total]]
