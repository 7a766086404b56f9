# OpenROAD-flow-scripts configuration of the multiply-accumulate block. FLOW_VARIANT selects the
# registers: insh (every register mapped to the insh Liberty) or copy (the kit's registers).
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(BLOCK_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mac
export DESIGN_NICKNAME = mac
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/mac.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# the same floorplan, density and seed for both variants
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# the kit's clkdlybuf4s cells, which port buffering picks, fail Magic's licon.8a in the routed check
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/post_floorplan.tcl

export CORNERS = slow typ
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib

# the layouts as now drawn, with the committed LEF and Liberty, which signoff's rebuilt check holds equal
# to the built ones, so that the block runs beside the characterisation
ifeq ($(FLOW_VARIANT),insh)
INSH_CELLS := $(patsubst $(ROOT_DIR)/cells/%/layout.py,%,$(wildcard $(ROOT_DIR)/cells/*/layout.py))
export ADDITIONAL_LEFS = $(INSH_CELLS:%=$(ROOT_DIR)/lef/%.lef)
export ADDITIONAL_GDS = $(INSH_CELLS:%=$(ROOT_DIR)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(ROOT_DIR)/lib/insh__tt_025C_1v80.lib
export DFF_LIB_FILE = $(ROOT_DIR)/lib/insh__tt_025C_1v80.lib
export TYP_LIB_FILES += $(ROOT_DIR)/lib/insh__tt_025C_1v80.lib
export SLOW_LIB_FILES += $(ROOT_DIR)/lib/insh__ss_100C_1v60.lib
export VERILOG_DEFINES = -D INSH
else ifeq ($(FLOW_VARIANT),copy)
# the resizer would otherwise swap some registers for the larger drives of the same footprint
export DONT_USE_CELLS += sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfxtp_4
else
$(error FLOW_VARIANT must be insh or copy)
endif
