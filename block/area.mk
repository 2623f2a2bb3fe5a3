# Routed block: idom_block (block/src/idom_block.v) through OpenROAD-flow-scripts to GDS, then
# kit DRC, kit LVS and OpenSTA in both CI corners. Outputs under build/block/:
#   flow/                      the flow's WORK_HOME (results/ihp-sg13g2/idom_block/base/6_final.*)
#   flow.out                   the flow's console output
#   flow_vars.txt              what the flow was given for the library (the flow Makefile's
#                              print-<VAR> of the same command line): DONT_USE_CELLS,
#                              ADDITIONAL_GDS / _LEFS / _TYP_LIBS / _SLOW_LIBS
#   lvs/idom_block.cdl         LVS netlist (write_cdl of 6_final.odb + kit CDL + library CDL)
#   lvs.json, drc.json         verdicts of signoff.lvs / signoff.drc (JSON, field "ok")
#   sta.json                   verdict of block/sta.py
# Each verdict is written whether the check passes or fails, the old one deleted first; `make`
# goes on and `make check` (tests/test_block_*.py) asserts them. A crash leaves no verdict and
# the tests fail on it.
# A failed flow leaves no 6_final.* files: the checks after it then write failed verdicts.
# The flow runs with -j1: its Makefile is not safe under an outer make -j (seen: "No rule to
# make target 2_1_floorplan.sdc"); the flow itself uses NUM_CORES threads.
BLOCK_FLOW  := $(BUILD)/block/flow
BLOCK_RES   := $(BLOCK_FLOW)/results/ihp-sg13g2/idom_block/base
# nproc without the OMP_NUM_THREADS=1 that the top Makefile exports (nproc obeys it)
BLOCK_CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
BLOCK_IDOM_LEF  := $(BUILD)/lef/$(LIBNAME).lef
BLOCK_IDOM_LIB_DIR := $(BUILD)/lib
BLOCK_IDOM_TYP  := $(BLOCK_IDOM_LIB_DIR)/$(LIBNAME)_typ_1p20V_25C.lib
BLOCK_IDOM_SLOW := $(BLOCK_IDOM_LIB_DIR)/$(LIBNAME)_slow_1p08V_125C.lib
# every row cell of the library (ROWCELLS: the domino cells and the sequential cells of
# cells/list.txt): its GDS for the merge, the library CDL (every cell's schematic,
# pcells/area.mk) for the LVS netlist, its name for DONT_USE_CELLS and the dont_touch hooks
# (IDOM_CELLS, read by block/config.mk and block/idom_cells.tcl)
BLOCK_IDOM_GDS  := $(patsubst %,$(BUILD)/gds/%.gds,$(ROWCELLS))
BLOCK_IDOM_CDL  := $(BUILD)/cdl/$(LIBNAME).cdl
BLOCK_DESC      := cells/list.txt cells/describe.py $(patsubst %,cells/%/cell.yaml,$(ROWCELLS))
# the shared DRC/LVS gates (block/area.mk is read before signoff/area.mk defines SIGNOFF_SRC)
BLOCK_SIGNOFF_SRC := $(wildcard signoff/*.py) signoff/drc_expected_categories.txt
BLOCK_SRC := $(addprefix block/,config.mk constraint.sdc setRC.tcl idom_cells.tcl pre_floorplan.tcl \
  pre_cts.tcl post_cts.tcl src/idom_block.v) cells/list.txt
# the flow's command line (the flow run and the record of its variables use the same one)
BLOCK_FLOW_ARGS = DESIGN_CONFIG=$(TOP)/block/config.mk WORK_HOME=$(BLOCK_FLOW) NUM_CORES=$(BLOCK_CORES) \
  IDOM_LEF=$(BLOCK_IDOM_LEF) IDOM_LIB_TYP=$(BLOCK_IDOM_TYP) IDOM_LIB_SLOW=$(BLOCK_IDOM_SLOW) \
  IDOM_GDS="$(BLOCK_IDOM_GDS)" IDOM_CELLS="$(ROWCELLS)"
BLOCK_FLOW_VARS := DONT_USE_CELLS ADDITIONAL_GDS ADDITIONAL_LEFS ADDITIONAL_TYP_LIBS ADDITIONAL_SLOW_LIBS

$(BLOCK_RES)/6_final.gds $(BLOCK_RES)/6_final.odb $(BLOCK_RES)/6_final.v $(BLOCK_RES)/6_final.spef &: \
    $(BLOCK_SRC) $(BLOCK_IDOM_LEF) $(BLOCK_IDOM_TYP) $(BLOCK_IDOM_SLOW) $(BLOCK_IDOM_GDS)
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME does not name OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(BLOCK_FLOW)
	mkdir -p $(BLOCK_FLOW)
	@echo "block: OpenROAD flow of idom_block, NUM_CORES=$(BLOCK_CORES), output in $(BUILD)/block/flow.out"
	-$(MAKE) -j1 --no-print-directory -C $(BLOCK_FLOW) -f $(FLOW_HOME)/Makefile \
	  $(BLOCK_FLOW_ARGS) finish > $(BUILD)/block/flow.out 2>&1 \
	  || { tail -40 $(BUILD)/block/flow.out; exit 1; }
	-@for f in $(BLOCK_RES)/6_final.gds $(BLOCK_RES)/6_final.odb $(BLOCK_RES)/6_final.v $(BLOCK_RES)/6_final.spef; do \
	  test -s $$f || { echo "block: flow finished without $$f"; exit 1; }; done

$(BUILD)/block/flow_vars.txt: $(BLOCK_RES)/6_final.odb
	@rm -f $@
	-$(MAKE) -s -j1 --no-print-directory -C $(BLOCK_FLOW) -f $(FLOW_HOME)/Makefile \
	  $(BLOCK_FLOW_ARGS) $(addprefix print-,$(BLOCK_FLOW_VARS)) > $@.tmp && mv $@.tmp $@

$(BUILD)/block/lvs/idom_block.cdl: $(BLOCK_RES)/6_final.odb $(BLOCK_IDOM_CDL) block/signoff.py $(BLOCK_DESC)
	@rm -f $@
	-$(PY) -m block.signoff cdl --odb $(BLOCK_RES)/6_final.odb --idom-cdl $(BLOCK_IDOM_CDL) --out $@

$(BUILD)/block/lvs.json: $(BLOCK_RES)/6_final.gds $(BUILD)/block/lvs/idom_block.cdl $(BLOCK_SIGNOFF_SRC)
	@rm -f $@
	-$(PY) -m signoff.lvs $(BLOCK_RES)/6_final.gds idom_block $(BUILD)/block/lvs/idom_block.cdl \
	  $(BUILD)/block/lvs --verdict $@

$(BUILD)/block/drc.json: $(BLOCK_RES)/6_final.gds $(BLOCK_SIGNOFF_SRC)
	@rm -f $@
	-$(PY) -m signoff.drc $(BLOCK_RES)/6_final.gds idom_block $(BUILD)/block/drc --verdict $@

$(BUILD)/block/sta.json: $(BLOCK_RES)/6_final.v $(BLOCK_RES)/6_final.spef block/constraint.sdc block/spec.yaml \
    block/sta.py $(BLOCK_IDOM_TYP) $(BLOCK_IDOM_SLOW) $(BLOCK_DESC)
	@rm -f $@
	-$(PY) -m block.sta --netlist $(BLOCK_RES)/6_final.v --spef $(BLOCK_RES)/6_final.spef \
	  --sdc block/constraint.sdc --spec block/spec.yaml \
	  --kit-lib-dir $(FLOW_HOME)/platforms/ihp-sg13g2/lib --idom-lib-dir $(BLOCK_IDOM_LIB_DIR) \
	  --run-dir $(BUILD)/block/sta --out $@

block: $(BUILD)/block/lvs.json $(BUILD)/block/drc.json $(BUILD)/block/sta.json $(BUILD)/block/flow_vars.txt
ALL_TARGETS += block
.PHONY: block
