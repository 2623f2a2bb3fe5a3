# char/area.mk: simulation and characterisation of the cells (ngspice 45, kit models).
#   build/char/<corner>/results.json   every measured figure of a corner (SI units)
#   build/lib/idom_<corner>.lib        Liberty, checked by OpenSTA (no warning allowed)
#   build/verilog/idom.v               Verilog model with a specify block from the typ Liberty
#   build/char/summary.json            function, charge sharing, keeper, leakage summary
# `make corners` adds the fast corner (not in CI).  `make char-reports` rewrites the
# committed reports (reports/idom_ao32_1_char.md, reports/idom_ao32_1_leakage.md);
# `make compare-a221oi` rewrites reports/compare_a221oi.md.
# Every figure comes from the extracted netlist build/extract/idom_ao32_1.spice.

CHAR_CELL := idom_ao32_1
CHAR_NETLIST := $(BUILD)/extract/$(CHAR_CELL).spice
CHAR_GDS := $(BUILD)/gds/$(CHAR_CELL).gds
# the simulation code (a change of a writer or of a report does not rerun the benches)
CHAR_SRC := $(addprefix $(TOP)/char/,spice.py netlist.py benches.py corners.py characterize.py \
              function.py liberty_parse.py) $(TOP)/cells/$(CHAR_CELL)/$(CHAR_CELL).v
CHAR_CI_RESULTS := $(foreach c,$(CI_CORNERS),$(BUILD)/char/$(c)/results.json)
CHAR_CI_LIBS := $(foreach c,$(CI_CORNERS),$(BUILD)/lib/$(LIBNAME)_$(c).lib)
CHAR_FAST := fast_1p32V_m40C

# one process runs all CI corners so that no more than 3 ngspice runs are ever in flight
$(CHAR_CI_RESULTS) &: $(CHAR_NETLIST) $(CHAR_GDS) $(CHAR_SRC)
	$(PY) -m char.characterize $(foreach c,$(CI_CORNERS),--corner $(c)) \
	  --netlist $(CHAR_NETLIST) --gds $(CHAR_GDS) --out $(BUILD)/char

$(BUILD)/char/$(CHAR_FAST)/results.json: $(CHAR_NETLIST) $(CHAR_GDS) $(CHAR_SRC)
	$(PY) -m char.characterize --corner $(CHAR_FAST) \
	  --netlist $(CHAR_NETLIST) --gds $(CHAR_GDS) --out $(BUILD)/char

$(BUILD)/lib/$(LIBNAME)_%.lib: $(BUILD)/char/%/results.json $(TOP)/char/liberty.py $(TOP)/char/sta_check.py \
                               $(TOP)/cells/$(CHAR_CELL)/cell.yaml
	$(PY) -m char.liberty --corner $* --char $(BUILD)/char --out $(BUILD)/lib.tmp
	$(PY) -m char.sta_check $(BUILD)/lib.tmp/$(LIBNAME)_$*.lib
	mkdir -p $(BUILD)/lib && mv $(BUILD)/lib.tmp/$(LIBNAME)_$*.lib $@

$(BUILD)/verilog/$(LIBNAME).v: $(BUILD)/lib/$(LIBNAME)_typ_1p20V_25C.lib $(TOP)/char/verilog.py \
                                $(TOP)/cells/$(CHAR_CELL)/$(CHAR_CELL).v
	$(PY) -m char.verilog --lib $< --out $@.tmp
	iverilog -g2005 -gspecify -o /dev/null $@.tmp
	mv $@.tmp $@

$(BUILD)/char/summary.json: $(CHAR_CI_RESULTS) $(TOP)/char/summary.py
	$(PY) -m char.summary --char $(BUILD)/char --netlist $(CHAR_NETLIST) \
	  $(foreach c,$(CI_CORNERS),--corner $(c)) --out $@

ALL_TARGETS += $(CHAR_CI_LIBS) $(BUILD)/verilog/$(LIBNAME).v $(BUILD)/char/summary.json

.PHONY: corners char-reports compare-a221oi
corners: $(BUILD)/lib/$(LIBNAME)_$(CHAR_FAST).lib

char-reports: $(BUILD)/char/summary.json
	$(PY) -m char.report --summary $< --out-dir $(TOP)/reports

compare-a221oi: $(CHAR_CI_RESULTS)
	$(PY) -m char.compare_a221oi --char $(BUILD)/char --out $(TOP)/reports/compare_a221oi.md
