PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
DEMO_DIR := $(PROJECT_ROOT)/flow/demo
ROW_CELLS := wp_gpn_1 wp_cla4_1 wp_dxor2_1

export DESIGN_NAME = weftpad_demo
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/weftpad_demo.v $(PROJECT_ROOT)/rtl/weftpad_adder8.v \
	$(PROJECT_ROOT)/rtl/weftpad_slice4.v
export SDC_FILE = $(DEMO_DIR)/weftpad_demo.sdc

# the platform adds ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS to its corners, but not ADDITIONAL_LIBS
export ADDITIONAL_LEFS = $(ROW_CELLS:%=$(PROJECT_ROOT)/build/lef/%.lef)
export ADDITIONAL_GDS = $(ROW_CELLS:%=$(PROJECT_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/views/lib/weftpad_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_ROOT)/views/lib/weftpad_slow_1p08V_125C.lib
export CORNERS = typ slow

export PRE_FLOORPLAN_TCL = $(DEMO_DIR)/dont_touch.tcl

# the power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125

# decap cells break rule M1.b of the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export GPL_TIMING_DRIVEN = 0
export OR_SEED = 1

# CTS moves the loads of a clock net onto its tree, which a dont_touch instance refuses, so only the
# scan clock gets a tree. CLK reaches the adder as one net, as it will from wp_pckbuf_4.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets SCLK
export MAKE_TRACKS = $(DEMO_DIR)/make_tracks.tcl
