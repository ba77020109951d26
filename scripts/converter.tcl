# Whole-converter test bench blocks

namespace eval converter {
    variable period 4e-9
}

proc converter::g_nodes {} {
    set nodes {}
    for {set k 1} {$k <= 32} {incr k} {
        lappend nodes g$k
    }
    return $nodes
}

# Supplies, references through 2 ohm, and the clock through 50 ohm
proc converter::sources {} {
    variable period
    return "* supplies
vdda vdda 0 {vsup}
vddc vddc 0 {vsup}
vddl vddl 0 {vsup}
vddd vddd 0 {vsup}

* references through 2 ohm
vrefp refp_s 0 0.35
rrefp refp_s refp 2
vrefn refn_s 0 0.05
rrefn refn_s refn 2

* clock, high 1 ns for track, 50 ps edges through 50 ohm
vclk clk_s 0 pulse({vsup} 0 1n 50p 50p 2.95n $period)
rclk clk_s clk 50"
}

# Differential input around 0.2 V through 50 ohm each side; each waveform is a series source of half the swing
proc converter::input {waveforms} {
    set lines [list "vcmp in_p0 0 0.2" "vcmn in_n0 0 0.2"]
    set index 0
    foreach waveform $waveforms {
        set next [expr {$index + 1}]
        lappend lines "vwp$index in_p$next in_p$index $waveform" "vwn$index in_n$index in_n$next $waveform"
        set index $next
    }
    lappend lines "rinp in_p$index inp 50" "rinn in_n$index inn 50"
    return "* input, 50 ohm each side around 0.2 V\n[join $lines \n]"
}

# Static pins through 100 ohm and the reset released after the first cycle
proc converter::pins {gate} {
    return "* pins
[trim::pin_sources]
vgate gate_en_s 0 {$gate}
rgate gate_en_s gate_en 100
vrst rst_s 0 pwl(0 0 6n 0 6.05n {vsup})
rrst rst_s rst_n 100"
}

# The core, the logic in d_cosim or as kit cells, and the code as numbers for the measures
proc converter::circuit {logic} {
    set g [g_nodes]
    if {$logic eq ""} {
        return "xcore inp inn refp refn clk [trim::pins] gate_en $g bp8 bp16 bp24 bn8 bn16 bn24 capture strobe
+ vdda vddc vddl 0 aurgate_core"
    }
    set outputs "$g bp8 bp16 bp24 bn8 bn16 bn24 capture strobe rst_n d0 d1 d2 d3 d4 ovr b8 b16 b24 vddd 0"
    return "xcore inp inn refp refn clk [trim::pins] gate_en $g bp8 bp16 bp24 bn8 bn16 bn24 capture strobe
+ vdda vddc vddl 0 aurgate_core
xlogic $outputs $logic

* output code and boundary pins as numbers, for the measures only
bcode code 0 v=u(v(d0)-0.5*v(vddd))+2*u(v(d1)-0.5*v(vddd))+4*u(v(d2)-0.5*v(vddd))+8*u(v(d3)-0.5*v(vddd))+16*u(v(d4)-0.5*v(vddd))
bovr over 0 v=u(v(ovr)-0.5*v(vddd))
bb8 bnd8 0 v=u(v(b8)-0.5*v(vddd))
bb16 bnd16 0 v=u(v(b16)-0.5*v(vddd))
bb24 bnd24 0 v=u(v(b24)-0.5*v(vddd))"
}

proc converter::control {saves body} {
    return ".control\nset num_threads=1\nsave $saves\n$body\n.endc"
}
