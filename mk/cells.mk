# Aurgate logic as kit cells on transistors

CELLS_RTL := rtl/aurgate_bubble_corrector.sv rtl/aurgate_encoder.sv rtl/aurgate_logic.sv

.PHONY: logic-cells test-logic-cells

logic-cells: build/logic/aurgate_logic_cells.spice

build/logic/aurgate_logic_mapped.v: scripts/synth_logic.tcl $(CELLS_RTL)
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth_cells.log -c scripts/synth_logic.tcl

build/logic/aurgate_logic_cells.spice: scripts/netlist_to_spice.tcl build/logic/aurgate_logic_mapped.v
	tclsh scripts/netlist_to_spice.tcl build/logic/aurgate_logic_mapped.v $@

# The RTL runs beside the cells in d_cosim as the reference
test-logic-cells: build/logic/aurgate_logic_cells.spice build/logic/aurgate_logic_cosim.vvp
	tclsh tests/logic_cells/run_logic_cells.tcl
