flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gosmix_seq
export DESIGN_NICKNAME = gosmix_seq
export PLATFORM = ihp-sg13g2

# slang, built into yosys, reads the SystemVerilog as flow/synth_seq.sh does;
# the stock read_verilog -sv also parses this file
export VERILOG_FILES = $(flow_dir)/../rtl/gosmix_seq.sv
export SDC_FILE = $(flow_dir)/gosmix_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(flow_dir)/pre_floorplan.tcl

# corners, from the kit's Liberty, which is newer than the platform's copy
kit_liberty := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(kit_liberty)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(kit_liberty)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_liberty)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SEQ_SDC = $(SDC_FILE)

# fill cells only, because decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
