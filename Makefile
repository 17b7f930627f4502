# ======================================================================
# Makefile  libraries, fit, reports and checks of newcornerleak
# ======================================================================

PYTHON   ?= python3
VENV     := .venv
BUILD    := build
JOBS     ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --no-print-directory

# The package runs from this tree, so a patched copy runs its own code.
NCL      := $(VENV)/bin/python -m newcornerleak --build $(BUILD)
PYTEST   := $(VENV)/bin/python -m pytest

# ---- what is built ---------------------------------------------------

CELLS       := sg13g2_inv_8 sg13g2_nand4_1 sg13g2_nor4_2 sg13g2_a22oi_1 sg13g2_mux2_1 \
               sg13g2_xor2_1 sg13g2_nand2_1 sg13g2_buf_1
CORNERS     := standby_typ standby_hot standby_cold standby_worst typ_1p20V_25C \
               typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C
KIT_CORNERS := typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C \
               fast_1p65V_m40C
SECTIONS    := mos_tt mos_ff

# ---- products --------------------------------------------------------

SOURCES  := $(wildcard newcornerleak/*.py) $(wildcard decks/*.j2) corners.toml
STAMP    := $(BUILD)/stamp
RECORDS  := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/records/$(k)/$(c).json))
FLOORS   := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/floor/$(k)/$(c).json))
LIBS     := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(BUILD)/lib/$(k)/$(c).lib))
MERGED   := $(foreach k,$(CORNERS),$(BUILD)/lib/newcornerleak_$(k).lib)
WRITTEN  := $(foreach k,$(CORNERS),$(BUILD)/reports/written_$(k).md)
SPLITS   := $(foreach k,$(CORNERS),$(BUILD)/reports/split_$(k).md)
CHECKED  := $(SPLITS:.md=.checked)
EXTREMES := $(BUILD)/reports/extremes.md
RANKING  := $(BUILD)/reports/ranking.md
GRIDS    := $(foreach s,$(SECTIONS),$(foreach c,$(CELLS),$(BUILD)/grid/$(s)/$(c).json))
BATCHES  := $(foreach s,$(SECTIONS),$(foreach c,$(CELLS),$(BUILD)/batch/$(s)/$(c).json))
DEPENDS  := $(RECORDS:.json=.d) $(FLOORS:.json=.d) $(GRIDS:.json=.d) $(BATCHES:.json=.d)

.PHONY: all libs written split floors models reports kit validate synth sta test signoff \
        check bench clean FORCE
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: libs $(WRITTEN) split $(RANKING) reports synth sta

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

# Each records, floor, grid and batch file also depends on the cache files
# that it was read from, as listed in its .d file.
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

written: $(WRITTEN)

$(WRITTEN): $(BUILD)/reports/written_%.md: $(BUILD)/lib/newcornerleak_%.lib \
            $$(foreach c,$$(CELLS),$$(BUILD)/lib/$$*/$$(c).lib $$(BUILD)/records/$$*/$$(c).json) \
            $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) written --corner $* --cells $(CELLS)

# ---- leakage split ---------------------------------------------------

split: $(SPLITS) $(CHECKED) $(EXTREMES)

$(SPLITS): $(BUILD)/reports/split_%.md: \
           $$(foreach c,$$(CELLS),$$(BUILD)/records/$$*/$$(c).json $$(BUILD)/floor/$$*/$$(c).json) \
           $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) split --corner $* --cells $(CELLS)

# The read-back is a product of its own, so a report edited by hand is
# newer than it and is read back, and fails, at every later make.
$(CHECKED): $(BUILD)/reports/split_%.checked: $(BUILD)/reports/split_%.md \
           $$(foreach c,$$(CELLS),$$(BUILD)/records/$$*/$$(c).json $$(BUILD)/floor/$$*/$$(c).json) \
           $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) split-check --corner $* --cells $(CELLS)

$(EXTREMES): $(RECORDS) $(FLOORS) $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) extremes --corners $(CORNERS) --cells $(CELLS) --out $@

# ---- state ranking ---------------------------------------------------

# A cell whose predicted minimum misses the simulated one is a result, which
# the command prints, not a failure.
$(RANKING): $(RECORDS) $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) ranking --corners $(CORNERS) --cells $(CELLS) --out $@

# Every corner state solved again at abstol ten times smaller, for the
# floors of the split reports. A state that finds no solution there is
# written with its reason and keeps the acceptance bound.
floors: $(FLOORS)

$(FLOORS): $(BUILD)/floor/%.json: $(BUILD)/records/%.json $(SOURCES) $(STAMP) $(VENV)/installed
	$(NCL) floor --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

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

# ---- Yosys mapping and OpenSTA ---------------------------------------

DESIGN     := tests/cases/sensor_ctrl.v
DESIGN_TOP := sensor_ctrl
SLEEP      := tests/cases/sensor_ctrl_sleep.txt
STANDBY    := standby_hot
MAPPED     := $(foreach k,$(CORNERS),$(BUILD)/synth/$(k)/$(DESIGN_TOP).v)
STA_COMMON := sta/common.tcl
STA        := sta -no_init -no_splash -exit
TOOLS      := $(shell command -v yosys yosys-abc sta)

synth: $(MAPPED)

$(MAPPED): $(BUILD)/synth/%/$(DESIGN_TOP).v: $(BUILD)/lib/newcornerleak_%.lib $(DESIGN) \
           synth/map.tcl $(TOOLS)
	@mkdir -p $(@D)
	NCL_LIB=$< NCL_DESIGN=$(DESIGN) NCL_TOP=$(DESIGN_TOP) NCL_NETLIST=$@ \
	NCL_STAT=$(@D)/$(DESIGN_TOP).stat yosys -q -l $(@D)/yosys.log -c synth/map.tcl

sta: $(BUILD)/sta/read_libs.txt $(BUILD)/sta/sleep_$(STANDBY).md

$(BUILD)/sta/read_libs.txt: $(LIBS) $(MERGED) sta/read_libs.tcl $(STA_COMMON) $(TOOLS)
	@mkdir -p $(@D)
	NCL_LIBS="$(LIBS) $(MERGED)" NCL_REPORT=$@ $(STA) sta/read_libs.tcl

$(BUILD)/sta/sleep_$(STANDBY).txt: $(BUILD)/synth/$(STANDBY)/$(DESIGN_TOP).v \
           $(BUILD)/lib/newcornerleak_$(STANDBY).lib $(SLEEP) sta/standby_power.tcl \
           $(STA_COMMON) $(TOOLS)
	@mkdir -p $(@D)
	NCL_LIB=$(BUILD)/lib/newcornerleak_$(STANDBY).lib NCL_NETLIST=$< NCL_TOP=$(DESIGN_TOP) \
	NCL_SLEEP=$(SLEEP) NCL_OUT=$@ $(STA) sta/standby_power.tcl

$(BUILD)/sta/sleep_$(STANDBY).md: $(BUILD)/sta/sleep_$(STANDBY).txt \
           $(BUILD)/synth/$(STANDBY)/$(DESIGN_TOP).v $(BUILD)/lib/newcornerleak_$(STANDBY).lib \
           $(SLEEP) $(SOURCES) $(VENV)/installed
	$(VENV)/bin/python -m newcornerleak.standby --lib $(BUILD)/lib/newcornerleak_$(STANDBY).lib \
	    --netlist $(BUILD)/synth/$(STANDBY)/$(DESIGN_TOP).v --sleep $(SLEEP) --sta $< --out $@

# ---- tests and sign-off ----------------------------------------------

test: $(VENV)/installed
	$(PYTEST) -q

signoff: libs $(WRITTEN)
	signoff run signoff/newcornerleak.toml

check: all
	$(MAKE) test
	$(MAKE) signoff

# ---- benchmark -------------------------------------------------------

# Not a step of all or check: it times runs, so it is run on its own.
BENCH_CELL   := sg13g2_nand4_1
BENCH_CORNER := standby_cold

bench: $(VENV)/installed
	$(NCL) bench --cell $(BENCH_CELL) --corner $(BENCH_CORNER)

clean:
	rm -rf $(BUILD)
