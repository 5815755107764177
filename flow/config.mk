export DESIGN_NAME = csdac_logic
export PLATFORM = ihp-sg13g2

CSDAC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CSDAC_FLOW := $(CSDAC_ROOT)/flow
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(CSDAC_ROOT)/rtl/refresh_sequencer.sv \
                       $(CSDAC_ROOT)/rtl/thermometer_decoder.sv \
                       $(CSDAC_ROOT)/rtl/csdac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CSDAC_FLOW)/constraint.sdc

# timing at the kit's own slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# the power ring needs a core of 100 um or more
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(CSDAC_FLOW)/make_tracks.tcl

# clock tree
# the Liberty fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(CSDAC_FLOW)/fastroute.tcl
export OR_SEED = 1

# decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export POST_FINAL_REPORT_TCL = $(CSDAC_FLOW)/final_checks.tcl
