# Extraction area: Magic parasitic extraction of each cell layout, the domino-structure check on
# the extracted netlist and on the schematic, and a smoke transient of the extracted netlist
# (the domino cells, CELLS); the flip-flops (SEQS) further down.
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

# the netlists of every row cell (the domino cells and the flip-flops alike; the extraction
# picks the check by the description's kind)
define EXTRACT_NETLIST
$(BUILD)/extract/$(1).spice $(BUILD)/extract/$(1).rc.spice $(BUILD)/extract/$(1).caps.json &: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(EXTRACT_SRC) | $(VENV)/.stamp
	@mkdir -p $(BUILD)/extract
	$(PY) -m extract.magic_extract --cell $(1) --gds $(BUILD)/gds/$(1).gds \
	  --out $(BUILD)/extract/$(1).spice --caps $(BUILD)/extract/$(1).caps.json \
	  --rc-out $(BUILD)/extract/$(1).rc.spice \
	  --run-dir $(BUILD)/extract/run_$(1)
endef
$(foreach c,$(CELLS) $(SEQS),$(eval $(call EXTRACT_NETLIST,$(c))))

define EXTRACT_CELL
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

# the flip-flops (SEQS, kind static_dff): in place of the domino-structure check the
# device-level check against the description (extract/device_check.py), in place of the smoke
# transient the function check of a clocked bit sequence at typ and slow against the Verilog
# model in Icarus Verilog (extract/seqcheck.py), of the C and of the RC netlist
#   build/extract/<cell>.structure.txt        device-level check of the extracted netlist
#   build/extract/<cell>.sch_structure.txt    device-level check of the schematic
#   build/extract/<cell>.seq_function.txt     function check of the C netlist (typ and slow)
#   build/extract/<cell>.rc_seq_function.txt  function check of the RC netlist (typ and slow)
SEQ_CHECK_SRC := $(EXTRACT_SRC) char/corners.py
define EXTRACT_SEQ
$(BUILD)/extract/$(1).structure.txt: $(BUILD)/extract/$(1).spice cells/$(1)/cell.yaml $(EXTRACT_SRC)
	$(PY) -m extract.device_check $$< --cell $(1) --subckt $(1) > $$@.tmp || true
	mv $$@.tmp $$@

$(BUILD)/extract/$(1).sch_structure.txt: cells/$(1)/$(1).cdl cells/$(1)/cell.yaml $(EXTRACT_SRC) | $(VENV)/.stamp
	@mkdir -p $(BUILD)/extract
	$(PY) -m extract.device_check $$< --cell $(1) --subckt $(1) > $$@.tmp || true
	mv $$@.tmp $$@

$(BUILD)/extract/$(1).seq_function.txt: $(BUILD)/extract/$(1).spice cells/$(1)/cell.yaml cells/$(1)/$(1).v $(SEQ_CHECK_SRC)
	$(PY) -m extract.seqcheck --netlist $$< --cell $(1) --run-dir $(BUILD)/extract/seq_$(1) > $$@.tmp || true
	mv $$@.tmp $$@

$(BUILD)/extract/$(1).rc_seq_function.txt: $(BUILD)/extract/$(1).rc.spice cells/$(1)/cell.yaml cells/$(1)/$(1).v $(SEQ_CHECK_SRC)
	$(PY) -m extract.seqcheck --netlist $$< --cell $(1) --run-dir $(BUILD)/extract/rc_seq_$(1) > $$@.tmp || true
	mv $$@.tmp $$@
endef
$(foreach c,$(SEQS),$(eval $(call EXTRACT_SEQ,$(c))))

EXTRACT_OUT := $(foreach c,$(CELLS),$(addprefix $(BUILD)/extract/$(c),.spice .rc.spice .caps.json \
  .structure.txt .sch_structure.txt .smoke.txt .rc_smoke.txt)) \
  $(foreach c,$(SEQS),$(addprefix $(BUILD)/extract/$(c),.spice .rc.spice .caps.json \
  .structure.txt .sch_structure.txt .seq_function.txt .rc_seq_function.txt))
extract: $(EXTRACT_OUT)
ALL_TARGETS += extract
.PHONY: extract
