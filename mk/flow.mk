# Aurgate logic through the stock OpenROAD flow

FLOW_WORK := build/flow
FLOW_RUN := ihp-sg13g2/aurgate_logic/base
FLOW_RESULTS := $(FLOW_WORK)/results/$(FLOW_RUN)
FLOW_INPUTS := flow/config.mk flow/aurgate_logic.sdc flow/make_tracks.tcl flow/fastroute.tcl \
    flow/fill_rows.tcl rtl/aurgate_bubble_corrector.sv rtl/aurgate_encoder.sv rtl/aurgate_logic.sv
FLOW_MAKE := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
    WORK_HOME=$(CURDIR)/$(FLOW_WORK)
FLOW_STAGES := synth floorplan place cts route $(CURDIR)/$(FLOW_WORK)/logs/$(FLOW_RUN)/6_report.log

.PHONY: flow

flow: $(FLOW_WORK)/final_timing.rpt

# The stock flow only follows its own files, so every input change starts it afresh
$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	@[ -n "$(FLOW_HOME)" ] && [ -f $(FLOW_HOME)/Makefile ] || { echo "flow: FLOW_HOME holds no flow"; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@for stage in $(FLOW_STAGES); do \
	    echo "flow: $$(basename $$stage .log)"; \
	    $(FLOW_MAKE) $$stage >> $(FLOW_WORK)/flow.log 2>&1 || \
	        { tail -n 30 $(FLOW_WORK)/flow.log; echo "flow: $$stage failed, see $(FLOW_WORK)/flow.log"; exit 1; }; \
	done
	@test -f $@ || { echo "flow: no $@"; exit 1; }

$(FLOW_WORK)/final_timing.rpt: flow/final_checks.tcl flow/aurgate_logic.sdc $(FLOW_RESULTS)/6_final.odb
	@echo "flow: final checks at slow and fast"
	@FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=flow/aurgate_logic.sdc FLOW_TIMING=$@.tmp \
	    FLOW_PATHS=$(FLOW_WORK)/final_paths.rpt \
	    openroad -exit -no_init -threads 1 flow/final_checks.tcl > $(FLOW_WORK)/final_checks.log 2>&1 || \
	    { tail -n 20 $(FLOW_WORK)/final_checks.log; echo "flow: final checks failed"; exit 1; }
	@mv $@.tmp $@
