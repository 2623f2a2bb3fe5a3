# OpenROAD-flow-scripts configuration of idom_block (platform ihp-sg13g2).
# Used by block/area.mk as DESIGN_CONFIG; the library's views and cells come from there
# (IDOM_LEF, IDOM_LIB_TYP, IDOM_LIB_SLOW: the library files in build/; IDOM_GDS: the GDS of
# every row cell; IDOM_CELLS: every row cell of cells/list.txt, the domino cells and the
# sequential cells).
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ifeq ($(strip $(IDOM_CELLS)),)
$(error IDOM_CELLS is empty: block/area.mk passes the cells of cells/list.txt)
endif
# the dont_touch hooks (block/idom_cells.tcl) read the cell list from the environment
export IDOM_CELLS

export DESIGN_NAME     = idom_block
export DESIGN_NICKNAME = idom_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/src/idom_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# our cells beside the kit's standard cells
export ADDITIONAL_LEFS      = $(IDOM_LEF)
export ADDITIONAL_TYP_LIBS  = $(IDOM_LIB_TYP)
export ADDITIONAL_SLOW_LIBS = $(IDOM_LIB_SLOW)
export ADDITIONAL_GDS       = $(IDOM_GDS)

# two analysis corners, named after the platform's TYP_LIB_FILES / SLOW_LIB_FILES
export CORNERS = typ slow
export LAYER_PARASITICS_FILE = $(BLOCK_DIR)/setRC.tcl

# the library's cells (the domino cells and the sequential cells) are explicitly instantiated
# only; synthesis and the resizer must neither insert nor resize them: every row cell of the
# library is dont_use
export DONT_USE_CELLS += $(IDOM_CELLS)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl

# floorplan: core of 100 um with the power ring 20 um inside the die (block/spec.yaml)
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.60

# dont_touch is lifted for the CTS step only (block/pre_cts.tcl, block/post_cts.tcl)
export PRE_CTS_TCL  = $(BLOCK_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/post_cts.tcl
