# Production trim at typical, outside CI

TRIM_FOLDER := build/trim

.PHONY: trim

# The tester sequence in ngspice, then the trim table from the tester logs it leaves
trim: install
	@$(MAKE) --no-print-directory all
	@echo "trim: six whole-converter runs, three at a time, under $(TRIM_FOLDER)/run"
	@status=0; \
	signoff sim signoff/aurgate.toml production_trim --corner typical --out $(TRIM_FOLDER)/run || status=$$?; \
	tclsh scripts/production_trim.tcl $(TRIM_FOLDER)/trim_table.txt \
	    $(TRIM_FOLDER)/run/spec/production_trim/typical/tester_*.txt || status=1; \
	exit $$status
