# Layout: GDS of every cell, drawn by the domino cell generator (pcells/domino.py) from the
# cell's description (cells/<cell>/cell.yaml, read through cells/describe.py)
GDS_FILES := $(patsubst %,$(BUILD)/gds/%.gds,$(ROWCELLS))
LAYOUT_SRC := $(wildcard pdk/*.py pcells/*.py) cells/describe.py requirements.txt

$(BUILD)/gds/%.gds: cells/%/cell.yaml $(LAYOUT_SRC) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m pcells.domino $* $@

# each cell's schematic, as written (cells/<cell>/<cell>.cdl)
define CDL_CELL
$(BUILD)/cdl/$(1).cdl: cells/$(1)/$(1).cdl
	@mkdir -p $$(@D)
	cp $$< $$@
endef
$(foreach c,$(ROWCELLS),$(eval $(call CDL_CELL,$(c))))

# the library CDL (committed as views/idom.cdl): every cell's hand-written schematic, the
# end-caps' included
$(BUILD)/cdl/$(LIBNAME).cdl: $(foreach c,$(ALL_CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p $(@D)
	{ echo "* $(LIBNAME): hand-written schematics of every cell (cells/<cell>/<cell>.cdl), in cell order"; \
	  for f in $^; do echo; cat $$f; done; } > $@

gds: $(GDS_FILES)
cdl: $(patsubst %,$(BUILD)/cdl/%.cdl,$(ROWCELLS)) $(BUILD)/cdl/$(LIBNAME).cdl
ALL_TARGETS += gds cdl
.PHONY: gds cdl
