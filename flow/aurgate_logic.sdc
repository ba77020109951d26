# Aurgate logic constraints

# Event times in ns from the switches opening, from the timing deck (benches/timing.sp, schematic
# with the extracted detector slice, nominal die; signoff sim signoff/aurgate.toml timing at each
# corner, 2026-12-25). The setup side is the slow corner's, where every event is latest; each
# hold-side time is the least of the four corners.
set period 4.0
set capture_edge 3.237     ;# rising capture, slow
set strobe_edge 1.649      ;# strobe, slow
set boundary_decision 1.292 ;# boundary at 1 LSB overdrive, slow
set group_decision 2.938   ;# group comparator at 0.1 LSB clocked at the strobe, slow
set reset_after_capture 0.375 ;# falling hold edge after capture, fast
set reset_after_strobe 2.267  ;# falling hold edge after the strobe, slow_cold
set strobe_lead [expr {$capture_edge - $strobe_edge}]
set latch_reset [expr {$capture_edge + $reset_after_capture}]

# Clocks
# Both come from CLK through the clock buffer, so the strobe-to-capture crossing is timed.
create_clock -name capture -period $period -waveform {0.0 1.0} [get_ports capture]
create_clock -name strobe -period $period \
    -waveform [list [expr {$period - $strobe_lead}] [expr {2 * $period - $strobe_lead}]] [get_ports strobe]

# Port groups
set groups [get_ports {g[*]}]
set boundaries [get_ports {bp[*] bn[*]}]
set outputs [get_ports {D[*] OVR B[*]}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {g[*] bp[*] bn[*] RST_N}]
set_input_transition 0.05 [get_ports {capture strobe}]
set_load 0.01 $outputs

# Comparator rails against capture
set_input_delay -clock capture -max [expr {$period - ($capture_edge - $group_decision)}] $groups
set_input_delay -clock capture -min [expr {$latch_reset - $capture_edge}] $groups
set_input_delay -clock capture -max [expr {$period - ($capture_edge - $group_decision)}] $boundaries
set_input_delay -clock capture -min [expr {$latch_reset - $capture_edge}] $boundaries

# Boundary rails against the strobe
set_input_delay -clock strobe -add_delay \
    -max [expr {$period - ($strobe_edge - $boundary_decision)}] $boundaries
set_input_delay -clock strobe -add_delay -min $reset_after_strobe $boundaries

# Each budget of the boundary rails holds only for the registers of its own clock
set_false_path -from [get_clocks capture] -through $boundaries -to [get_clocks strobe]
set_false_path -from [get_clocks strobe] -through $boundaries -to [get_clocks capture]

# Outputs, leaving a quarter of the period to the receiver outside the macro
set_output_delay -clock capture -max 1.0 $outputs
set_output_delay -clock capture -min 0.0 $outputs

# RST_N is asynchronous, but its release must reach every register, recovery included,
# within a quarter period, or the first strobe after reset can be lost.
set_max_delay [expr {$period / 4}] -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Derates for the slow and fast corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
