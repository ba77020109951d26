# Drawn detector slice

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_LEAVES := build/netlist/preamp_boundary.spice build/netlist/latch.spice build/netlist/range_gate.spice

.PHONY: layout layout-png

layout: build/layout/detector_slice.gds build/layout/detector_slice.spice

# Draw the slice, then copy each resistor's pSD to EXTBlock (111/0), which
# Magic leaves out of its GDS and without which an rppd is no device
build/layout/detector_slice.gds: layout/detector_slice.tcl
	@mkdir -p build/layout
	SLICE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	@if grep -q '^Error' build/layout/magic.log; then grep '^Error' build/layout/magic.log; rm -f $@; exit 1; fi
	$(or $(PYTHON_EXE),python3) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); top = layout.cell("detector_slice"); resistors = db.Region(top.begin_shapes_rec(layout.layer(128, 0))); implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0))); top.shapes(layout.layer(111, 0)).insert(implant.merged().interacting(resistors)); layout.write(sys.argv[1])' $@

# LVS schematic: the slice over its leaf cells, without their estimated wire loads
build/layout/detector_slice.spice: $(SLICE_LEAVES) spice/detector_slice.spice
	@mkdir -p build/layout
	grep -hv '^Cw' $^ > $@

# Picture of the layout for the documents
layout-png: build/layout/detector_slice.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/detector_slice.png -rd width=400
