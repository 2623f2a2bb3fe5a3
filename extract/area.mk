# Extraction area: Magic parasitic extraction of each cell layout, the domino-structure check on
# the extracted netlist and on the schematic, and a smoke transient of the extracted netlist.
#   build/extract/<cell>.spice            netlist for ngspice (ports in schematic order,
#                                         pre_layout=0 on every device, C parasitics)
#   build/extract/<cell>.rc.spice         the same with Magic's extresist wire resistances
#   build/extract/<cell>.caps.json        total parasitic capacitance per named net (fF)
#   build/extract/<cell>.structure.txt    structure check of the extracted netlist
#   build/extract/<cell>.sch_structure.txt structure check of the schematic
#   build/extract/<cell>.smoke.txt        smoke transient of the extracted netlist (typ)
#   build/extract/<cell>.rc_smoke.txt     smoke transient of the RC netlist (typ)
# The extraction refuses to write a netlist whose ports, devices or structure differ from the
# schematic (make stops: nothing downstream may use it). The structure and smoke reports are
# written whether their check passes or fails (their last line is RESULT PASS or RESULT FAIL);
# tests/test_structure_schematic.py and tests/test_extract_netlist.py assert them, and a report
# cut short by a crash lacks that line and fails there.
# the extraction reads each cell through the description loader
EXTRACT_SRC := $(wildcard extract/*.py) cells/describe.py

define EXTRACT_CELL
$(BUILD)/extract/$(1).spice $(BUILD)/extract/$(1).rc.spice $(BUILD)/extract/$(1).caps.json &: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(EXTRACT_SRC) | $(VENV)/.stamp
	@mkdir -p $(BUILD)/extract
	$(PY) -m extract.magic_extract --cell $(1) --gds $(BUILD)/gds/$(1).gds \
	  --out $(BUILD)/extract/$(1).spice --caps $(BUILD)/extract/$(1).caps.json \
	  --rc-out $(BUILD)/extract/$(1).rc.spice \
	  --run-dir $(BUILD)/extract/run_$(1)

$(BUILD)/extract/$(1).structure.txt: $(BUILD)/extract/$(1).spice cells/$(1)/cell.yaml $(EXTRACT_SRC)
	$(PY) -m extract.structure $$< --cell $(1) --subckt $(1) > $$@.tmp || true
	mv $$@.tmp $$@

$(BUILD)/extract/$(1).sch_structure.txt: cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(EXTRACT_SRC) | $(VENV)/.stamp
	@mkdir -p $(BUILD)/extract
	$(PY) -m extract.structure $$< --cell $(1) --subckt $(1) > $$@.tmp || true
	mv $$@.tmp $$@

$(BUILD)/extract/$(1).smoke.txt: $(BUILD)/extract/$(1).spice cells/$(1)/cell.yaml $(EXTRACT_SRC)
	$(PY) -m extract.smoke --netlist $$< --cell $(1) --run-dir $(BUILD)/extract/smoke_$(1) > $$@.tmp || true
	mv $$@.tmp $$@

$(BUILD)/extract/$(1).rc_smoke.txt: $(BUILD)/extract/$(1).rc.spice cells/$(1)/cell.yaml $(EXTRACT_SRC)
	$(PY) -m extract.smoke --netlist $$< --cell $(1) --run-dir $(BUILD)/extract/rc_smoke_$(1) > $$@.tmp || true
	mv $$@.tmp $$@
endef
$(foreach c,$(CELLS),$(eval $(call EXTRACT_CELL,$(c))))

EXTRACT_OUT := $(foreach c,$(CELLS),$(addprefix $(BUILD)/extract/$(c),.spice .rc.spice .caps.json \
  .structure.txt .sch_structure.txt .smoke.txt .rc_smoke.txt))
extract: $(EXTRACT_OUT)
ALL_TARGETS += extract
.PHONY: extract
