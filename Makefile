# Aurgate build and checks

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem needs a writable home with a .xschem folder, which an empty HOME lacks
ifeq ($(shell [ -n "$$HOME" ] && [ -w "$$HOME" ] && echo writable),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME)/.xschem)
endif

.PHONY: all install netlist test test-setup check demo clean

all: netlist layout logic logic-cells

# Packages and tools, checked before anything is built or simulated
install:
	@bash scripts/install.sh

# Leaf cells, netlisted by xschem
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Unit tests of the measurement code, the bench helpers and the logic
test: install
	@$(MAKE) --no-print-directory all
	tclsh tests/run.tcl

# Install step, demo guard and result tables
test-setup:
	tclsh tests/test_setup.tcl
	tclsh tests/test_tables.tcl

# Tests, then every configuration's whole sign-off, none of which may end in SIGNOFF FAIL or ERROR
check: test
	@[ -n "$(CONFIGS)" ] || { echo "check: signoff/ holds no configuration"; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "check: signoff run $$config"; \
	    signoff run $$config 2>&1 | tee build/signoff_$$name.log; \
	    tclsh scripts/verdict.tcl build/signoff_$$name.log || status=1; \
	done; \
	exit $$status

# Convert the ramp at typical and plot code against input
demo: install
	@$(MAKE) --no-print-directory all
	tclsh scripts/demo.tcl

clean:
	rm -rf build

-include mk/*.mk
