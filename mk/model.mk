# Aurgate real-number model

.PHONY: test-model

test-model:
	tclsh tests/test_spectrum.tcl
	tclsh tests/test_model.tcl
