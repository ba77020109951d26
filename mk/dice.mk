# Conversion on fixed mismatch seeds, outside CI

DICE_FOLDER := build/convert_dice
DICE_JOBS ?= 2

.PHONY: convert-dice convert-dice-table

# Seeds 1 and 2 at typical and slow_cold, ramp and sine. The nominal die runs as well, because the conversion rows ask for it
convert-dice: install
	@$(MAKE) --no-print-directory all
	@echo "convert-dice: 12 convert runs taking hours of CPU, each leaving its folder under $(DICE_FOLDER)/run/spec/convert"
	@status=0; \
	signoff sim signoff/aurgate.toml convert --corner typical,slow_cold --samples 2 --at sine=0,1 \
	    -j $(DICE_JOBS) --out $(DICE_FOLDER)/run || status=$$?; \
	tclsh scripts/dice_table.tcl $(DICE_FOLDER)/run $(DICE_FOLDER)/results.md || status=1; \
	exit $$status

# Table of a finished or stopped run, without simulating
convert-dice-table:
	tclsh scripts/dice_table.tcl $(DICE_FOLDER)/run $(DICE_FOLDER)/results.md
