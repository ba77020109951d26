# Measurement library tests

.PHONY: test-measure

test-measure:
	tclsh tests/test_measure.tcl
