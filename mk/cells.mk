# Aurgate logic as kit cells on transistors

CELLS_FLOW_RESULTS := build/flow/results/ihp-sg13g2/aurgate_logic/base

.PHONY: logic-cells test-logic-cells

# The flow's final checks come along, so that the flow bench finds them built
logic-cells: build/logic/aurgate_logic_cells.spice flow

# Write the routed block of the flow with the kit's CDL
build/logic/aurgate_logic_cells.spice: flow/write_cells.tcl scripts/spef.tcl $(CELLS_FLOW_RESULTS)/6_final.odb \
    $(CELLS_FLOW_RESULTS)/6_final.spef
	@mkdir -p build/logic
	FLOW_RESULTS=$(CELLS_FLOW_RESULTS) CELLS_SPICE=$@ \
	    openroad -exit -no_init -threads 1 flow/write_cells.tcl > build/logic/write_cells.log 2>&1 || \
	    { cat build/logic/write_cells.log; exit 1; }
	@grep -E '^(cells|wiring|wrote)[ :]' build/logic/write_cells.log

# The flow's last stage writes the SPEF beside the final database
$(CELLS_FLOW_RESULTS)/6_final.spef: $(CELLS_FLOW_RESULTS)/6_final.odb
	@test -f $@ || { echo "logic-cells: the flow wrote no $@"; exit 1; }

# The RTL runs beside the cells in d_cosim as the reference
test-logic-cells: build/logic/aurgate_logic_cells.spice build/logic/aurgate_logic_cosim.vvp
	tclsh tests/logic_cells/run_logic_cells.tcl
