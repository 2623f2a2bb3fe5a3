# Slices area: the end-caps, the slice form of every row cell and the slice-row gate.
#   build/gds/<endcap>.gds              the end-cap (pcells/endcap.py, through pcells.domino)
#   build/cdl/<endcap>.cdl              its hand-written schematic, as written
#   build/slices/<cell>_slice.gds       the slice form of a row cell (no tap strips)
#   build/slices/<cell>_slice.cdl       its schematic, derived from the cell's hand-written one
#                                       by slices/row.py (bodies on the template's body nets)
#   build/slices/<cell>.row.ok          verdict of the slice-row gate (slices/longest.py):
#                                       the longest row of the cell's slices between two
#                                       end-caps is DRC clean, one slice more fails only the
#                                       latch-up rules, the row matches in LVS with two ntap1
#                                       and two ptap1; run folder build/slices/rows_<cell>/
#   build/slices/<cell>.slice_template.ok  template check of the slice form
#   build/signoff/<endcap>/{drc,template,xor}.ok  the end-cap's own gates
# The first end-cap of cells/list.txt closes every slice row. Like every gate, the verdict is
# written pass or fail (old one deleted first) and the tests of `make check` assert it.
SLICES_SRC := slices/__init__.py slices/row.py slices/longest.py $(LAYOUT_SRC) $(SIGNOFF_SRC)
ENDCAP := $(firstword $(ENDCAPS))

ifeq ($(strip $(ENDCAP)),)
$(BUILD)/slices/%.row.ok:
	@mkdir -p $(@D)
	@rm -f $@
	@echo "no end-cap in cells/list.txt: the slice-row gate cannot run" >&2
	-$(PY) -c "from signoff import kit; kit.write_verdict('$@', 'slice_row', '$*', False, 'no end-cap in cells/list.txt')"
else
$(BUILD)/slices/%.row.ok: $(BUILD)/slices/%_slice.gds $(BUILD)/slices/%_slice.cdl $(BUILD)/gds/$(ENDCAP).gds cells/$(ENDCAP)/$(ENDCAP).cdl cells/$(ENDCAP)/cell.yaml $(SLICES_SRC) | $(VENV)/.stamp
	@mkdir -p $(@D)
	@rm -f $@
	@rm -rf $(BUILD)/slices/rows_$*
	-$(PY) -m slices.longest $* --endcap $(ENDCAP) --slice-gds $(BUILD)/slices/$*_slice.gds \
	  --endcap-gds $(BUILD)/gds/$(ENDCAP).gds --slice-cdl $(BUILD)/slices/$*_slice.cdl \
	  --out-dir $(BUILD)/slices/rows_$* --verdict $@
endif

$(BUILD)/slices/%_slice.gds: cells/%/cell.yaml $(LAYOUT_SRC) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m pcells.domino $* $@ --form slice

define SLICE_CDL
$(BUILD)/slices/$(1)_slice.cdl: cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(SLICES_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	$(PY) -m slices.row cdl $(1) $$@
endef
$(foreach c,$(ROWCELLS),$(eval $(call SLICE_CDL,$(c))))

# the slice form against the template (form slice: the row form's edges, no tap strip)
$(BUILD)/slices/%.slice_template.ok: $(BUILD)/slices/%_slice.gds cells/%/cell.yaml pdk/template.py $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $(@D)
	@rm -f $@
	-$(PY) -m signoff.template_check $< $* $(BUILD)/slices/$*.slice_template.txt --form slice --verdict $@

# an end-cap's own gates: DRC alone (it has no FET, so no latch-up distance), template check
# (form endcap: taps and their ntap1/ptap1 markers), XOR against every kit cell. Its LVS runs in
# the slice rows above (an end-cap alone has no labelled substrate net to match its VNB port:
# the kit's LVS deck names no substrate net from a label).
define ENDCAP_CELL
$(BUILD)/cdl/$(1).cdl: cells/$(1)/$(1).cdl
	@mkdir -p $$(@D)
	cp $$< $$@

$(BUILD)/signoff/$(1)/drc.ok: $(BUILD)/gds/$(1).gds $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.drc $$< $(1) $(BUILD)/signoff/$(1)/drc --verdict $$@

$(BUILD)/signoff/$(1)/template.ok: $(BUILD)/gds/$(1).gds cells/$(1)/cell.yaml pdk/template.py $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.template_check $$< $(1) $(BUILD)/signoff/$(1)/template.txt --verdict $$@

$(BUILD)/signoff/$(1)/xor.ok: $(BUILD)/gds/$(1).gds $(SIGNOFF_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m signoff.xor $$< $(1) $(BUILD)/signoff/$(1)/xor.txt --verdict $$@
endef
$(foreach c,$(ENDCAPS),$(eval $(call ENDCAP_CELL,$(c))))

slices: $(patsubst %,$(BUILD)/gds/%.gds,$(ENDCAPS)) $(patsubst %,$(BUILD)/cdl/%.cdl,$(ENDCAPS)) \
  $(foreach c,$(ENDCAPS),$(addprefix $(BUILD)/signoff/$(c)/,drc.ok template.ok xor.ok)) \
  $(patsubst %,$(BUILD)/slices/%.slice_template.ok,$(ROWCELLS)) \
  $(patsubst %,$(BUILD)/slices/%_slice.gds,$(ROWCELLS)) $(patsubst %,$(BUILD)/slices/%_slice.cdl,$(ROWCELLS)) \
  $(patsubst %,$(BUILD)/slices/%.row.ok,$(ROWCELLS))
ALL_TARGETS += slices
.PHONY: slices

# --- slice-form function (slices/function.py) ---
#   build/slices/<cell>.slice_function.txt  function of the slice form after extraction: one
#                                       slice between two end-caps (slice pin labels only),
#                                       Magic C extraction checked against the row form's
#                                       schematic, char's function bench at typ_1p20V_25C and
#                                       slow_1p08V_125C over the description's function
#                                       patterns; last line RESULT PASS or RESULT FAIL
#   build/slices/<cell>.slice.spice     that extracted netlist (none when the extraction fails)
#   build/slices/<cell>.slice.caps.json its per-net capacitance; run folder
#                                       build/slices/function_<cell>/
# Written pass or fail (old report deleted first); tests/test_slices_function.py asserts it.
SLICE_FUNCTION_SRC := $(SLICES_SRC) $(wildcard extract/*.py char/*.py) cells/describe.py
ifeq ($(strip $(ENDCAP)),)
define SLICE_FUNCTION
$(BUILD)/slices/$(1).slice_function.txt:
	@mkdir -p $$(@D)
	@rm -f $$@
	printf 'CELL %s\nERROR no end-cap in cells/list.txt: the slice-form function check cannot run\nRESULT FAIL\n' $(1) > $$@
endef
else
define SLICE_FUNCTION
$(BUILD)/slices/$(1).slice_function.txt: $(BUILD)/slices/$(1)_slice.gds $(BUILD)/slices/$(1)_slice.cdl $(BUILD)/gds/$(ENDCAP).gds cells/$(ENDCAP)/cell.yaml cells/$(1)/cell.yaml cells/$(1)/$(1).cdl $(SLICE_FUNCTION_SRC) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	@rm -f $$@
	-$(PY) -m slices.function $(1) --endcap $(ENDCAP) --slice-gds $(BUILD)/slices/$(1)_slice.gds \
	  --endcap-gds $(BUILD)/gds/$(ENDCAP).gds --slice-cdl $(BUILD)/slices/$(1)_slice.cdl \
	  --netlist $(BUILD)/slices/$(1).slice.spice --caps $(BUILD)/slices/$(1).slice.caps.json \
	  --run-dir $(BUILD)/slices/function_$(1) --report $$@
endef
endif
$(foreach c,$(CELLS),$(eval $(call SLICE_FUNCTION,$(c))))

slice-function: $(patsubst %,$(BUILD)/slices/%.slice_function.txt,$(CELLS))
slices: slice-function
ALL_TARGETS += slice-function
.PHONY: slice-function
# --- end slice-form function ---

# the committed short report of the slice rows (reports/slice_rows.md), from the verdicts above
slice-report: slices | $(VENV)/.stamp
	$(PY) -m slices.report reports/slice_rows.md
.PHONY: slice-report
