# Aurgate logic: Icarus builds, tests and the d_cosim model

LOGIC_RTL := rtl/aurgate_bubble_corrector.sv rtl/aurgate_encoder.sv rtl/aurgate_logic.sv
LOGIC_MODEL := model/aurgate_model.sv
LOGIC_BENCHES := aurgate_logic_tb aurgate_logic_reset_tb
LOGIC_VVP := $(LOGIC_BENCHES:%=build/logic/%.vvp) build/logic/aurgate_logic_cosim.vvp

.PHONY: logic test-logic synth-logic

logic: $(LOGIC_VVP)

# The model's package goes ahead of the testbench that imports it, and the
# RTL inherits the testbench's timescale. The root is named because the
# model file holds a module of its own.
build/logic/%_tb.vvp: tests/logic/%_tb.sv $(LOGIC_RTL) $(LOGIC_MODEL)
	@mkdir -p build/logic
	iverilog -g2012 -s $*_tb -o $@ $(LOGIC_MODEL) $< $(LOGIC_RTL)

build/logic/aurgate_logic_cosim.vvp: rtl/aurgate_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s aurgate_logic_cosim -o $@ $< $(LOGIC_RTL)

# Synthesise with Yosys, failing on a latch or a combinational loop
synth-logic: $(LOGIC_RTL)
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang $(LOGIC_RTL); synth -top aurgate_logic; check -assert; select -assert-none t:$$_DLATCH*; stat' > /dev/null
	@echo "aurgate_logic synthesised, see build/logic/synth.log"

test-logic: logic synth-logic
	tests/logic/run_logic.sh build/logic > build/logic/run.log 2>&1; status=$$?; cat build/logic/run.log; \
	    [ $$status -eq 0 ] && grep -qx 'failures = 0' build/logic/run.log && grep -qx 'unknown_after_reset = 0' build/logic/run.log
	tests/logic/run_cosim_smoke.sh
