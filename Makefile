# ======================================================================
# Makefile  libraries, fit, reports and checks of newcornerleak
# ======================================================================

PYTHON   ?= python3
VENV     := .venv
BUILD    := build
JOBS     ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --no-print-directory

# The package runs from this tree, so a patched copy runs its own code.
NCL      := $(VENV)/bin/python -m newcornerleak
PYTEST   := $(VENV)/bin/python -m pytest

# ---- what is built ---------------------------------------------------

CELLS       := sg13g2_inv_8 sg13g2_nand4_1
CORNERS     := typ_1p20V_25C standby_hot
KIT_CORNERS := typ_1p20V_25C
SECTIONS    := mos_tt

SOURCES  := $(wildcard newcornerleak/*.py) $(wildcard decks/*.j2) corners.toml
LIBS     := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/lib/$(k)/$(c).lib))
MERGED   := $(foreach k,$(CORNERS),$(BUILD)/lib/newcornerleak_$(k).lib)
GRIDS    := $(foreach s,$(SECTIONS),$(foreach c,$(CELLS),$(BUILD)/grid/$(s)/$(c).json))
BATCHES  := $(foreach s,$(SECTIONS),$(foreach c,$(CELLS),$(BUILD)/batch/$(s)/$(c).json))

.PHONY: all libs models reports kit validate test signoff check clean
.SECONDEXPANSION:

all: libs reports

# ---- environment -----------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# ---- per-cell libraries and merge ------------------------------------

libs: $(MERGED)

$(LIBS): $(BUILD)/lib/%.lib: $(SOURCES) $(VENV)/installed
	$(NCL) characterise --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

$(MERGED): $(BUILD)/lib/newcornerleak_%.lib: $$(foreach c,$$(CELLS),$$(BUILD)/lib/$$*/$$(c).lib)
	$(NCL) merge --corner $* --out $@ $^

# ---- fit grid and reference runs -------------------------------------

models: $(GRIDS) $(BATCHES)

$(GRIDS): $(BUILD)/grid/%.json: $(SOURCES) $(VENV)/installed
	$(NCL) grid --cell $(notdir $*) --section $(patsubst %/,%,$(dir $*))

$(BATCHES): $(BUILD)/batch/%.json: $(SOURCES) $(VENV)/installed
	$(NCL) batch --cell $(notdir $*) --section $(patsubst %/,%,$(dir $*))

# ---- own checks and reports ------------------------------------------

kit: $(LIBS)
	@for corner in $(KIT_CORNERS); do \
	    $(NCL) kit --corner $$corner --cells $(CELLS) || exit 1; done

validate: $(GRIDS) $(BATCHES) $(LIBS)
	@for section in $(SECTIONS); do \
	    $(NCL) validate --section $$section --cells $(CELLS) --corners $(CORNERS) || exit 1; done

reports: $(LIBS) models
	$(NCL) report --corners $(CORNERS) --cells $(CELLS)
	$(MAKE) kit validate

test: $(VENV)/installed
	$(PYTEST) -q

signoff: libs
	signoff run signoff/newcornerleak.toml

check: all
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
