# Aurgate logic in the stock flow

AURGATE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AURGATE_ROOT := $(patsubst %/,%,$(dir $(AURGATE_FLOW)))
AURGATE_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export DESIGN_NAME = aurgate_logic
export DESIGN_NICKNAME = aurgate_logic
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(AURGATE_ROOT)/rtl/aurgate_bubble_corrector.sv \
                       $(AURGATE_ROOT)/rtl/aurgate_encoder.sv \
                       $(AURGATE_ROOT)/rtl/aurgate_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AURGATE_FLOW)/aurgate_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Map for area, because the power bench simulates every cell on transistors
export ABC_AREA = 1

# Corners from the kit's own Liberty
export LIB_FILES = $(AURGATE_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(AURGATE_KIT)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(AURGATE_KIT)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(AURGATE_FLOW)/make_tracks.tcl

# Clock tree
# Liberty limits every output to a fanout of 8, clock buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(AURGATE_FLOW)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(AURGATE_FLOW)/fill_rows.tcl

# Fillers without decaps, placed before detailed routing by fill_rows.tcl
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Run cost
export NUM_CORES = 1
