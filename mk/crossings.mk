# Block benches at the corner crossings, outside CI

CROSSING_BENCHES := clock_buffer_edges track_hold_step track_hold_static latch_delay preamp_tran \
    trim_range preamp detector startup track_hold_error timing
CROSSING_JOBS ?= 2

.PHONY: crossings crossings-table

crossings: install
	@$(MAKE) --no-print-directory netlist layout
	CROSSING_JOBS=$(CROSSING_JOBS) tclsh scripts/crossings.tcl crossings/crossings.toml build/crossings $(CROSSING_BENCHES)

# Table of a finished or stopped run, without simulating
crossings-table:
	tclsh scripts/crossings.tcl -table crossings/crossings.toml build/crossings $(CROSSING_BENCHES)

.PHONY: boundary-crossings

# Boundary offset after a trim picked at typical, on eight dice at the twelve supply and temperature crossings
boundary-crossings: install
	@$(MAKE) --no-print-directory netlist layout
	signoff sim signoff/aurgate.toml boundary_drift --corner typical,slow,fast --at vdd=1.08,1.32 --at temp=0,85 \
	    --samples 8 -j $(CROSSING_JOBS) --out build/boundary_crossings
