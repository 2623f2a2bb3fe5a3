# Inlet-Domino top Makefile.
#   make        build every view of every cell into build/ (the main job)
#   make check  run the tests (every gate, with its planted misses)
# Each area adds its own targets in <area>/area.mk, included below.

SHELL := /bin/bash
.DEFAULT_GOAL := all
TOP := $(CURDIR)
BUILD := $(TOP)/build
VENV := $(TOP)/.venv
PY := $(VENV)/bin/python
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONPATH := $(TOP)
export IDOM_BUILD := $(BUILD)
# one thread per tool run; parallelism comes from running several runs at once
export OMP_NUM_THREADS := 1

# the cells of the library: the lines of cells/list.txt (comments after #). CELLS are the row
# cells (every per-cell stage runs on them), ENDCAPS the cells of kind endcap (slice rows only);
# cells/describe.py is the reference for kinds: `make cell-lists` prints the lists and a test
# compares them with cells.describe.cell_names()
ALL_CELLS := $(shell sed -e 's/\#.*//' $(TOP)/cells/list.txt)
ENDCAPS := $(foreach c,$(ALL_CELLS),$(if $(shell grep -qE '^kind:[[:space:]]*endcap([[:space:]]|$$)' $(TOP)/cells/$(c)/cell.yaml 2>/dev/null && echo y),$(c)))
# SEQS: the sequential row cells (kind static_dff): the physical gates of every row cell run on
# them too (ROWCELLS), the domino stages (extraction's structure check, the domino
# characterisation, the block) on CELLS only
SEQS := $(foreach c,$(ALL_CELLS),$(if $(shell grep -qE '^kind:[[:space:]]*static_dff([[:space:]]|$$)' $(TOP)/cells/$(c)/cell.yaml 2>/dev/null && echo y),$(c)))
CELLS := $(filter-out $(ENDCAPS) $(SEQS),$(ALL_CELLS))
ROWCELLS := $(CELLS) $(SEQS)
ifeq ($(strip $(CELLS)),)
$(error cells/list.txt lists no row cell)
endif
LIBNAME := idom
# the two corners built in CI; the others come from `make corners`
CI_CORNERS := typ_1p20V_25C slow_1p08V_125C

$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

include $(wildcard */area.mk)

.PHONY: all check venv clean unmet cell-lists
all: venv $(ALL_TARGETS)

check: all
	@cat UNMET.md
	$(PY) -m pytest -q -p no:cacheprovider tests $(PYTEST_ARGS)

unmet:
	@cat UNMET.md

cell-lists:
	@echo "CELLS $(CELLS)"
	@echo "ENDCAPS $(ENDCAPS)"
	@echo "SEQS $(SEQS)"

clean:
	rm -rf $(BUILD)
