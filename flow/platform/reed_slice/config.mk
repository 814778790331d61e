# reed-slice platform for OpenROAD-flow-scripts
# The technology LEF, RC settings, router layer settings and KLayout technology of the kit's
# sky130hd platform are used where they lie under FLOW_HOME. The cells' LEF, Liberty and GDS
# come from the project's build folder, which make block fills first.

export PROCESS = 130
REED_ROOT := $(abspath $(PLATFORM_DIR)/../../..)
KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd

# Technology and cells
export TECH_LEF = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(REED_ROOT)/tech/reed_slice_site.lef
export ADDITIONAL_LEFS = $(foreach cell,$(REED_CELLS),$(REED_ROOT)/build/lef/$(cell).lef)
export LIB_FILES = $(REED_ROOT)/build/flow_lib/reed_slice__tt_025C_0v50.lib

# Every corner is read for timing and electrical limits. The flow sees max_fanout at one corner only,
# so it reads the flow copies that make block writes, where each pin carries its smallest limit over
# the corners. make block gives REED_CELLS and REED_CORNERS from the cell list and locked corners.
ifeq ($(and $(REED_CELLS),$(REED_CORNERS)),)
$(error REED_CELLS and REED_CORNERS must be given, as make block does)
endif
export CORNERS = $(REED_CORNERS)
$(foreach corner,$(REED_CORNERS),$(eval export $(shell echo $(corner) | tr a-z A-Z)_LIB_FILES = $(REED_ROOT)/build/flow_lib/reed_slice__$(corner).lib))
export GDS_FILES = $(foreach cell,$(REED_CELLS),$(REED_ROOT)/build/gds/$(cell).gds)
export DONT_USE_CELLS =

# Cells the flow inserts
export FILL_CELLS = rs_fill_1 rs_fill_2 rs_fill_4
export TIEHI_CELL_AND_PORT = tie_1 HI
export TIELO_CELL_AND_PORT = tie_1 LO
export MIN_BUF_CELL_AND_PORTS = dt_buf_1 A X
export ABC_DRIVER_CELL = dt_buf_1
export CTS_BUF_LIST = dt_buf_1
# One dt_inv_1 input, in fF
export ABC_LOAD_IN_FF = 7.44

# Floorplan
export PLACE_SITE = reed_slice_site
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

# Every cell ties its deep nwell ring and substrate inside, so no tap cell is inserted: with
# TAPCELL_TCL empty, the flow's tapcell step only cuts the rows.
export TAP_CELL_NAME =
export TAPCELL_TCL =

# Placement and routing
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met2
export MAX_ROUTING_LAYER = met4
export FASTROUTE_TCL = $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sky130hd.lyt

# Supplies for the flow's power reports
export PWR_NETS_VOLTAGES = VPWR 0.5
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER = met1
