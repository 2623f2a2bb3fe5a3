# Physical sign-off area: DRC, LVS, abutment array, LEF, XOR against the kit, template check.
#   build/signoff/<cell>/drc.ok        DRC verdict (JSON) of the cell; run folder build/signoff/<cell>/drc
#   build/signoff/<cell>/lvs.ok        LVS verdict (JSON) against cells/<cell>/<cell>.cdl; folder .../lvs
#   build/signoff/<cell>/xor.txt       XOR of the cell against every kit cell; verdict xor.ok
#   build/signoff/<cell>/template.txt  template check against pdk/template.py; verdict template.ok
#   build/signoff/array/<cell>_array.gds/.cdl  abutment array and its parent schematic;
#                                      verdicts build/signoff/array/<cell>.abut.ok, .drc.ok, .lvs.ok
#   build/signoff/access/<cell>_access.gds/.cdl  the cell with Metal2 lines on its data pins and
#                                      output and a Metal3 spine on its clock (signoff/access.py);
#                                      verdicts build/signoff/access/<cell>.ok (Via1 landings),
#                                      .drc.ok, .lvs.ok
#   build/lef/idom.lef                 LEF abstract made from the layout (committed copy views/idom.lef)
# A verdict file is written whether the gate passes or fails: `make` builds the reports and
# `make check` (tests/test_signoff_*.py) asserts them. Each recipe first deletes its old
# verdict (and the array its old layout), so a crash leaves no file and the tests fail on it.
# what a gate knows of a cell comes from its description (cells/<cell>/cell.yaml read through
# cells/describe.py), so a change of the loader reruns the gates too
SIGNOFF_SRC := $(wildcard signoff/*.py) signoff/drc_expected_categories.txt cells/describe.py
SIGNOFF_OUT :=

define SIGNOFF_CELL
$(BUILD)/signoff/$(1)/drc.ok: $(BUILD)/gds/$(1).gds $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.drc $$< $(1) $(BUILD)/signoff/$(1)/drc --verdict $$@

$(BUILD)/signoff/$(1)/lvs.ok: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.lvs $$< $(1) cells/$(1)/$(1).cdl $(BUILD)/signoff/$(1)/lvs --verdict $$@

$(BUILD)/signoff/$(1)/xor.ok: $(BUILD)/gds/$(1).gds $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.xor $$< $(1) $(BUILD)/signoff/$(1)/xor.txt --verdict $$@

$(BUILD)/signoff/$(1)/template.ok: $(BUILD)/gds/$(1).gds cells/$(1)/cell.yaml pdk/template.py $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.template_check $$< $(1) $(BUILD)/signoff/$(1)/template.txt --verdict $$@

$(BUILD)/signoff/array/$(1).abut.ok: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@ $(BUILD)/signoff/array/$(1)_array.gds $(BUILD)/signoff/array/$(1)_array.cdl
	-$(PY) -m signoff.array $$< $(1) $(BUILD)/signoff/array --verdict $$@

$(BUILD)/signoff/array/$(1).drc.ok: $(BUILD)/signoff/array/$(1).abut.ok
	@rm -f $$@
	-$(PY) -m signoff.drc $(BUILD)/signoff/array/$(1)_array.gds $(1)_array $(BUILD)/signoff/array/$(1)/drc --verdict $$@

$(BUILD)/signoff/array/$(1).lvs.ok: $(BUILD)/signoff/array/$(1).abut.ok
	@rm -f $$@
	-$(PY) -m signoff.lvs $(BUILD)/signoff/array/$(1)_array.gds $(1)_array $(BUILD)/signoff/array/$(1)_array.cdl $(BUILD)/signoff/array/$(1)/lvs --verdict $$@

$(BUILD)/signoff/access/$(1).ok: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.access $$< $(1) $(BUILD)/signoff/access --verdict $$@

$(BUILD)/signoff/access/$(1).drc.ok: $(BUILD)/signoff/access/$(1).ok
	@rm -f $$@
	-$(PY) -m signoff.drc $(BUILD)/signoff/access/$(1)_access.gds $(1)_access $(BUILD)/signoff/access/$(1)/drc --verdict $$@

$(BUILD)/signoff/access/$(1).lvs.ok: $(BUILD)/signoff/access/$(1).ok
	@rm -f $$@
	-$(PY) -m signoff.lvs $(BUILD)/signoff/access/$(1)_access.gds $(1)_access $(BUILD)/signoff/access/$(1)_access.cdl $(BUILD)/signoff/access/$(1)/lvs --verdict $$@

SIGNOFF_OUT += $(addprefix $(BUILD)/signoff/$(1)/,drc.ok lvs.ok xor.ok template.ok) \
  $(addprefix $(BUILD)/signoff/array/$(1).,abut.ok drc.ok lvs.ok) \
  $(addprefix $(BUILD)/signoff/access/$(1).,ok drc.ok lvs.ok)
endef
$(foreach c,$(ROWCELLS),$(eval $(call SIGNOFF_CELL,$(c))))

# the library LEF: every cell of cells/list.txt (signoff.lef refuses any other set)
$(BUILD)/lef/$(LIBNAME).lef: $(patsubst %,$(BUILD)/gds/%.gds,$(ROWCELLS)) $(patsubst %,cells/%/cell.yaml,$(ROWCELLS)) cells/list.txt $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m signoff.lef $@.tmp $(foreach c,$(ROWCELLS),$(c)=$(BUILD)/gds/$(c).gds)
	mv $@.tmp $@

lef: $(BUILD)/lef/$(LIBNAME).lef
signoff: $(SIGNOFF_OUT)
ALL_TARGETS += lef signoff
.PHONY: lef signoff

# Kit-edge abutment gate (signoff/edges.py, signoff/kit_array.py): each row cell
# (cells.describe.cell_names(), read at run time) beside one edge of every group of kit cell
# edges, in an upright row and rows mirrored about the shared power and ground rails.
#   build/signoff/kitedges/groups.json      kit edge groups (band R from the rule table) and the
#                                           group of each of our edges; kit_edge_groups.md is its
#                                           short table (`make kit-edges-report` copies it to
#                                           reports/kit_edge_groups.md)
#   build/signoff/kitedges/<cell>_kitedges.gds  the array; <cell>.coverage.json lists per (our
#                                           edge, group, row) the instance pair that covers it;
#                                           verdicts <cell>.abut.ok (site grid, gap-free rows,
#                                           coverage complete) and <cell>.drc.ok (kit DRC, run
#                                           folder <cell>/drc); <cell>.findings.txt: each DRC
#                                           item on the junction nearest to it
KITEDGES := $(BUILD)/signoff/kitedges

$(KITEDGES)/groups.json $(KITEDGES)/kit_edge_groups.md &: $(patsubst %,$(BUILD)/gds/%.gds,$(ROWCELLS)) cells/list.txt $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $(KITEDGES)
	@rm -f $(KITEDGES)/groups.json $(KITEDGES)/kit_edge_groups.md
	$(PY) -m signoff.edges $(KITEDGES)/groups.json $(KITEDGES)/kit_edge_groups.md --gds-dir $(BUILD)/gds

$(KITEDGES)/%.abut.ok: $(BUILD)/gds/%.gds $(KITEDGES)/groups.json $(SIGNOFF_SRC) | $(VENV)/.stamp
	@rm -f $@ $(KITEDGES)/$*_kitedges.gds $(KITEDGES)/$*.coverage.json
	-$(PY) -m signoff.kit_array $< $* $(KITEDGES)/groups.json $(KITEDGES) --verdict $@ --coverage $(KITEDGES)/$*.coverage.json

$(KITEDGES)/%.drc.ok: $(KITEDGES)/%.abut.ok
	@rm -f $@ $(KITEDGES)/$*.findings.txt
	-$(PY) -m signoff.drc $(KITEDGES)/$*_kitedges.gds $*_kitedges $(KITEDGES)/$*/drc --verdict $@
	-$(PY) -m signoff.kit_array --findings $(KITEDGES)/$*/drc/$*_kitedges_$*_kitedges_full.lyrdb --coverage $(KITEDGES)/$*.coverage.json --out $(KITEDGES)/$*.findings.txt

# the verdicts of every row cell; part of `signoff`, so that CI's `make -j<cores> signoff`
# runs the cells' kit-edge DRCs side by side
KITEDGES_OUT := $(foreach c,$(ROWCELLS),$(KITEDGES)/$(c).abut.ok $(KITEDGES)/$(c).drc.ok)
kit-edges: $(KITEDGES_OUT)
signoff: $(KITEDGES_OUT)

kit-edges-report: $(KITEDGES)/kit_edge_groups.md
	cp $< reports/kit_edge_groups.md

ALL_TARGETS += kit-edges
.PHONY: kit-edges kit-edges-report
