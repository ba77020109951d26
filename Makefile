# Aurgate build and checks

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test check demo signoff clean

all: netlist logic logic-cells

# Leaf cells, netlisted by xschem
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Unit tests of the measurement code, the bench helpers and the logic
test: all
	tclsh tests/run.tcl

# Tests, then the whole sign-off, which must not end in SIGNOFF FAIL
check: test
	signoff run signoff/aurgate.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

# Convert the ramp at typical and plot code against input
demo: all
	tclsh scripts/demo.tcl

clean:
	rm -rf build

-include mk/*.mk
