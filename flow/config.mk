# ctrl through the stock flow on ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2

# read the RTL with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# use the kit's Liberty at both corners
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# size the floorplan for the power grid
# The logic takes about 150 um2, but the platform's grid sets the size. Its TopMetal1 straps
# need a core wider than their 13.6 um offset and 40 um of straps (PDN-0185 at 44 um), and its
# ring takes 16.5 um outside the core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.3

# place the pins by direction and keep the pass-through buffers
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_feedthrough.tcl

# route on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill with filler cells only, because the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# share the machine and fix the seed
export NUM_CORES = 2
export OR_SEED = 7
