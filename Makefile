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

# ---- products --------------------------------------------------------

SOURCES  := $(wildcard newcornerleak/*.py) $(wildcard decks/*.j2) corners.toml
STAMP    := $(BUILD)/stamp
RECORDS  := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/records/$(k)/$(c).json))
LIBS     := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/lib/$(k)/$(c).lib))
MERGED   := $(foreach k,$(CORNERS),$(BUILD)/lib/newcornerleak_$(k).lib)
WRITTEN  := $(foreach k,$(CORNERS),$(BUILD)/reports/written_$(k).md)
GRIDS    := $(foreach s,$(SECTIONS),$(foreach c,$(CELLS),$(BUILD)/grid/$(s)/$(c).json))
BATCHES  := $(foreach s,$(SECTIONS),$(foreach c,$(CELLS),$(BUILD)/batch/$(s)/$(c).json))
DEPENDS  := $(RECORDS:.json=.d) $(GRIDS:.json=.d) $(BATCHES:.json=.d)

.PHONY: all libs models reports kit validate test signoff check clean FORCE
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: libs $(WRITTEN) reports

# ---- environment -----------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# The stamp holds the fingerprint of the kit's files and of ngspice. It is
# rewritten only when they change, so every product that depends on it is
# rebuilt exactly then.
$(STAMP): FORCE $(VENV)/installed
	$(NCL) stamp --out $@

FORCE:

# Each records, grid and batch file also depends on the cache files that it
# was read from, as listed in its .d file.
-include $(DEPENDS)

# ---- records, per-cell libraries and merge ---------------------------

libs: $(MERGED)

$(RECORDS): $(BUILD)/records/%.json: $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) characterise --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

$(LIBS): $(BUILD)/lib/%.lib: $(BUILD)/records/%.json $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) liberty --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

$(MERGED): $(BUILD)/lib/newcornerleak_%.lib: $$(foreach c,$$(CELLS),$$(BUILD)/lib/$$*/$$(c).lib) \
           $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) merge --corner $* --out $@ $(filter %.lib,$^)

$(WRITTEN): $(BUILD)/reports/written_%.md: $(BUILD)/lib/newcornerleak_%.lib \
            $$(foreach c,$$(CELLS),$$(BUILD)/lib/$$*/$$(c).lib $$(BUILD)/records/$$*/$$(c).json) \
            $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) written --corner $* --cells $(CELLS)

# ---- fit grid and reference runs -------------------------------------

models: $(GRIDS) $(BATCHES)

$(GRIDS): $(BUILD)/grid/%.json: $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) grid --cell $(notdir $*) --section $(patsubst %/,%,$(dir $*))

$(BATCHES): $(BUILD)/batch/%.json: $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) batch --cell $(notdir $*) --section $(patsubst %/,%,$(dir $*))

# ---- own checks and reports ------------------------------------------

kit: $(LIBS)
	@for corner in $(KIT_CORNERS); do \
	    $(NCL) kit --corner $$corner --cells $(CELLS) || exit 1; done

validate: $(GRIDS) $(BATCHES) $(RECORDS)
	@for section in $(SECTIONS); do \
	    $(NCL) validate --section $$section --cells $(CELLS) --corners $(CORNERS) || exit 1; done

reports: $(RECORDS) models
	$(NCL) report --corners $(CORNERS) --cells $(CELLS)
	$(MAKE) kit validate

test: $(VENV)/installed
	$(PYTEST) -q

signoff: libs $(WRITTEN)
	signoff run signoff/newcornerleak.toml

check: all
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
