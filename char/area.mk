# char/area.mk: simulation and characterisation of the cells (ngspice 45, kit models).
#   build/char/<corner>/<cell>/results.json  every measured figure of a cell at a corner (SI)
#   build/char/tt_1p20V_125C/<cell>/leakage.json  standby leakage at tt 1.20 V 125 C
#   build/char/tasks.tsv                     wall time of every task of the last run
#   build/lib/idom_<corner>.lib              Liberty of every cell, checked by OpenSTA
#   build/verilog/idom.v                     Verilog models with specify blocks (typ Liberty)
#   build/char/summary.json                  function, charge sharing, keeper, leakage
# One process (char.characterize) runs every row cell (domino and flop) at every CI corner, with
# as many ngspice runs in flight as the machine has cores (read at run time; IDOM_JOBS may
# lower it).  `make corners` does the fast corner the same way (not in CI).
# `make char-reports` rewrites the committed reports (reports/<cell>_char.md,
# reports/<cell>_leakage.md); `make compare` rewrites reports/<cell>_compare.md.
# Every figure comes from the extracted netlists build/extract/<cell>.spice.

CHAR_NETLISTS := $(foreach c,$(ROWCELLS),$(BUILD)/extract/$(c).spice)
CHAR_GDS := $(foreach c,$(ROWCELLS),$(BUILD)/gds/$(c).gds)
CHAR_DESC := $(foreach c,$(ROWCELLS),$(TOP)/cells/$(c)/cell.yaml $(TOP)/cells/$(c)/$(c).v)
# the simulation code (a change of a writer or of a report does not rerun the benches)
CHAR_SRC := $(addprefix $(TOP)/char/,spice.py scheduler.py search.py netlist.py benches.py \
              corners.py characterize.py function.py liberty_parse.py seq.py) \
            $(TOP)/cells/describe.py $(TOP)/cells/list.txt $(CHAR_DESC)
CHAR_LEAK := tt_1p20V_125C
CHAR_FAST := fast_1p32V_m40C
CHAR_CI_RESULTS := $(foreach k,$(CI_CORNERS),$(foreach c,$(ROWCELLS),$(BUILD)/char/$(k)/$(c)/results.json)) \
                   $(foreach c,$(ROWCELLS),$(BUILD)/char/$(CHAR_LEAK)/$(c)/leakage.json)
CHAR_FAST_RESULTS := $(foreach c,$(ROWCELLS),$(BUILD)/char/$(CHAR_FAST)/$(c)/results.json)
CHAR_CI_LIBS := $(foreach k,$(CI_CORNERS),$(BUILD)/lib/$(LIBNAME)_$(k).lib)

# one grouped recipe: every cell at every CI corner in one scheduler run
$(CHAR_CI_RESULTS) &: $(CHAR_NETLISTS) $(CHAR_GDS) $(CHAR_SRC)
	$(PY) -m char.characterize $(foreach k,$(CI_CORNERS),--corner $(k)) \
	  --leakage-corner $(CHAR_LEAK) --build $(BUILD) --out $(BUILD)/char

$(CHAR_FAST_RESULTS) &: $(CHAR_NETLISTS) $(CHAR_GDS) $(CHAR_SRC)
	$(PY) -m char.characterize --corner $(CHAR_FAST) --build $(BUILD) --out $(BUILD)/char

# the Liberty of a corner: every cell's results of that corner
define CHAR_LIB
$(BUILD)/lib/$(LIBNAME)_$(1).lib: $(foreach c,$(ROWCELLS),$(BUILD)/char/$(1)/$(c)/results.json) \
                               $(TOP)/char/liberty.py $(TOP)/char/sta_check.py $(CHAR_DESC)
	$(PY) -m char.liberty --corner $(1) --char $(BUILD)/char --out $(BUILD)/lib.tmp
	$(PY) -m char.sta_check $(BUILD)/lib.tmp/$(LIBNAME)_$(1).lib
	mkdir -p $(BUILD)/lib && mv $(BUILD)/lib.tmp/$(LIBNAME)_$(1).lib $$@
endef
$(foreach k,$(CI_CORNERS) $(CHAR_FAST),$(eval $(call CHAR_LIB,$(k))))

$(BUILD)/verilog/$(LIBNAME).v: $(BUILD)/lib/$(LIBNAME)_typ_1p20V_25C.lib $(TOP)/char/verilog.py $(CHAR_DESC)
	mkdir -p $(BUILD)/verilog
	$(PY) -m char.verilog --lib $< --out $@.tmp
	iverilog -g2005 -gspecify -o /dev/null $@.tmp
	mv $@.tmp $@

$(BUILD)/char/summary.json: $(CHAR_CI_RESULTS) $(TOP)/char/summary.py
	$(PY) -m char.summary --char $(BUILD)/char $(foreach k,$(CI_CORNERS),--corner $(k)) \
	  --leakage-corner $(CHAR_LEAK) --netlist-dir $(BUILD)/extract --out $@

CHAR_OUT := $(CHAR_CI_LIBS) $(BUILD)/verilog/$(LIBNAME).v $(BUILD)/char/summary.json
ALL_TARGETS += $(CHAR_OUT)

.PHONY: char corners char-reports compare
char: $(CHAR_OUT)

corners: $(BUILD)/lib/$(LIBNAME)_$(CHAR_FAST).lib

char-reports: $(BUILD)/char/summary.json
	$(PY) -m char.report --summary $< --out-dir $(TOP)/reports

compare: $(CHAR_CI_RESULTS)
	$(PY) -m char.compare --char $(BUILD)/char --out-dir $(TOP)/reports
