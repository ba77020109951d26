# Whole-converter power bench

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts converter.tcl]

set period 4e-9
set vdd [bench::setting vdd]
set lead 4
set samples 24
set frequency [expr {999.0 / 4096.0 / $period}]
set sine "sin(0 0.15 $frequency [expr {$lead * $period}])"
set start [expr {$lead * $period}]
set stop [expr {($lead + $samples) * $period}]
set logic_cells [file join $bench::root build logic aurgate_logic_cells.spice]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file exists $logic_cells]} {
    error "$logic_cells is missing; run make logic-cells first"
}

# Supplies and the references whose power is summed, with their voltages
set supplies {vdda vsup vddc vsup vddl vsup vddd vsup vrefp 0.35 vrefn 0.05}

proc deck {gate} {
    global sine logic_cells stdcells vdd period lead samples start stop supplies
    set measures {}
    foreach {source volts} $supplies {
        lappend measures "meas tran i_$source avg i($source) from=$start to=$stop"
    }
    return "* Aurgate power bench
[bench::includes aurgate]
.include $stdcells
.include $logic_cells
.options noinit
.param vsup=$vdd
[trim::parameters]

[converter::sources]

[converter::input [list $sine {{kguard/2}}]]

[converter::pins $gate]

xmacro inp inn refp refn clk [trim::pins] gate_en rst_n d0 d1 d2 d3 d4 ovr b8 b16 b24
+ vdda vddc vddl vddd 0 aurgate
[converter::control {i(vdda) i(vddc) i(vddl) i(vddd) i(vrefp) i(vrefn)} \
    "tran 20p $stop 0 50p\n[converter::usage_commands]\n[join $measures \n]" [converter::solver 0]]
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

bench::say "gated and with every group clocked, at $vdd V, as two processes"
lassign [bench::run_all [list gated [deck vsup] defeated [deck 0]]] gated defeated
foreach name {gated defeated} {
    lassign [converter::usage [set $name]] seconds points
    bench::figure ${name}_cpu_s $seconds
    bench::figure ${name}_points $points
    bench::figure ${name}_cycles [expr {$lead + $samples}]
}
set gated [powers $gated]
set defeated [powers $defeated]

bench::figure power_mw [dict get $gated total]
foreach {source volts} $supplies {
    bench::figure power_${source}_mw [dict get $gated $source]
}
bench::figure defeated_power_mw [dict get $defeated total]
bench::figure bank_ratio_pct [measure::bank_ratio [dict get $gated vddl] [dict get $defeated vddl]]
bench::figure saving_pct [measure::saving [dict get $gated total] [dict get $defeated total]]
