# Aurgate logic synthesis to kit cells

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output $root/build/logic/aurgate_logic_mapped.v
file mkdir [file dirname $output]

# Keep yosys-abc scratch files on local disk
set ::env(TMPDIR) /tmp

# Read the RTL
set sources {}
foreach name {aurgate_bubble_corrector aurgate_encoder aurgate_logic} {
    lappend sources $root/rtl/$name.sv
}
read_slang {*}$sources
read_liberty -lib $liberty

# Synthesise generic logic
synth -top aurgate_logic -flatten
check -assert
select -assert-none t:\$_DLATCH*

# Map flip-flops and logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants to kit cells
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Replace port aliases by buffers
flatten
opt_clean -purge
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# Check that only kit cells remain
select -assert-none t:\$*
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $output
puts "wrote $output"
