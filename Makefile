PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
RECIPES := $(addprefix cells/,$(addsuffix .toml,$(CELLS)))
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
export PDK ?= ihp-sg13g2

# A cell is drawn again when its recipe or any part of the generator is newer than its GDS,
# so a planted fault rebuilds only the cells that it touches. The largest recipe goes first.
GENERATOR := $(filter-out src/ratrim/characterise.py src/ratrim/liberty.py src/ratrim/verilog.py \
	src/ratrim/spice.py src/ratrim/study.py src/ratrim/pin_access.py src/ratrim/tracks.py \
	src/ratrim/hold_buffers.py src/ratrim/openroad.py src/ratrim/hold_study.py src/ratrim/input_load.py src/ratrim/datasheet.py src/ratrim/sizes.py,$(wildcard src/ratrim/*.py)) tech/rules.toml tech/template.toml
CELL_GDS := $(patsubst cells/%.toml,build/gds/%.gds,$(shell ls -S $(RECIPES)))

# Recipe variants of the generator's test library; a case with a table of its own in
# tests/cases/recipes/rules is built with that table.
VARIANT_RECIPES := $(sort $(wildcard tests/cases/recipes/ratrim_var_*.toml))
JOBS ?= $(shell nproc)

VENV := .venv/installed

.PHONY: all gds extract sizes lib views variants block check test signoff signoff-variants study datasheets datasheets-check clean

all: gds views

# PYTHON ENVIRONMENT
# Made again whenever pyproject.toml is newer than the last install.
$(VENV): pyproject.toml
	scripts/stage install sh -c 'test -x .venv/bin/python || python3 -m venv .venv; \
		.venv/bin/pip install -q --disable-pip-version-check -e ".[test]"'
	touch $@

# LAYOUT
# The rule table and the template are compared with the kit before any cell is drawn,
# because a wrong value often builds clean cells or fails far from its cause.
gds: $(VENV)
	scripts/stage kit $(PYTHON) -m ratrim.kit check tech/rules.toml tech/template.toml
	scripts/stage generate $(MAKE) --no-print-directory -j $(JOBS) $(CELL_GDS)

build/gds/%.gds: cells/%.toml $(GENERATOR)
	$(PYTHON) -m ratrim.build $< --out build

# EXTRACTION AND CHARACTERISATION
extract: gds
	scripts/stage extract signoff extract signoff/ratrim.toml -j $(JOBS) $(CELLS)

# Sign-off's LVS passes a device size within 1%, so the CDL's sizes are held to the
# extracted layout exactly here.
sizes: extract
	scripts/stage sizes $(PYTHON) -m ratrim.sizes $(CELLS)

lib: extract
	scripts/stage characterise $(PYTHON) -m ratrim.characterise --jobs $(JOBS) $(CELLS)
	$(PYTHON) -m ratrim.verilog

# COMMITTED VIEWS
views: gds lib
	mkdir -p views/lef views/lib views/verilog
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) views/lef/
	cp $(addprefix build/lib/ratrim_,$(addsuffix .lib,$(CORNERS))) views/lib/
	cp $(addprefix build/verilog/,$(addsuffix .v,$(CELLS))) views/verilog/

# GENERATOR TEST LIBRARY
# A case that the generator refuses leaves no GDS, and sign-off of the variants then
# reports it, so the build goes on to the other cases.
variants: $(VENV)
	rm -rf build/variants
	scripts/stage variants sh -c 'for recipe in $(VARIANT_RECIPES); do \
			table=tests/cases/recipes/rules/$$(basename $$recipe); \
			if [ -f $$table ]; then echo $$recipe --rules $$table; else echo $$recipe; fi; \
		done | xargs -L 1 -P $(JOBS) $(PYTHON) -m ratrim.build --out build/variants \
		|| echo "variants: some cases did not build; sign-off of the variants names them"'

# BLOCK
# The shift register with planted clock skew is synthesised once, and every variant of the
# hold study places and routes that netlist on one core, side by side. The flow's own
# Makefile runs its steps one at a time only, hence -j 1 inside the parallel build.
BLOCK := block/skew_shift
BLOCK_VARIANTS := none kit ratrim_hold ratrim
BLOCK_FLOW = $(MAKE) --no-print-directory -j 1 -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/$(BLOCK)/config.mk NUM_CORES=1
BLOCK_NETLIST := build/block/synth/results/ihp-sg13g2/skew_shift/synth/1_2_yosys.v
BLOCK_DONE := $(addprefix build/block/,$(addsuffix .done,$(BLOCK_VARIANTS)))
BLOCK_INPUTS := $(wildcard $(BLOCK)/*.v $(BLOCK)/*.sdc $(BLOCK)/*.mk block/*.mk block/*.tcl) \
	$(wildcard views/lib/*.lib views/lef/*.lef)

block: gds
	scripts/stage block $(MAKE) --no-print-directory -j $(JOBS) $(BLOCK_DONE)
	scripts/stage hold-study $(PYTHON) -m ratrim.hold_study run

$(BLOCK_NETLIST): $(BLOCK_INPUTS) | $(VENV)
	rm -rf build/block/synth
	mkdir -p build/block
	$(BLOCK_FLOW) WORK_HOME=$(CURDIR)/build/block/synth FLOW_VARIANT=synth synth \
		> build/block/synth.log 2>&1 || { tail -40 build/block/synth.log; exit 1; }

# The variant's flow output goes to its log, whose end is printed if the flow fails.
build/block/%.done: $(BLOCK_NETLIST) $(CELL_GDS) $(BLOCK_INPUTS) | $(VENV)
	rm -rf build/block/$* $@
	cells="$$($(PYTHON) -m ratrim.hold_study cells $*)" && \
	$(BLOCK_FLOW) WORK_HOME=$(CURDIR)/build/block/$* FLOW_VARIANT=$* \
		SYNTH_NETLIST_FILES=$(CURDIR)/$(BLOCK_NETLIST) RATRIM_HOLD_CELLS="$$cells" \
		> build/block/$*.log 2>&1 || { tail -40 build/block/$*.log; exit 1; }
	touch $@

# STUDIES
study: extract
	$(PYTHON) -m ratrim.study --out doc/starved_study.md --jobs $(JOBS)

# DATASHEETS
# Written from the committed views and the figures of the last sign-off run, which RUN names
# (for example RUN="signoff run signoff/ratrim.toml on the tree of commit abc1234").
datasheets: $(VENV)
	@test -n "$(RUN)" || { echo "datasheets: RUN must name the sign-off run of build/signoff/ratrim" >&2; exit 1; }
	$(PYTHON) -m ratrim.datasheet --values build/signoff/ratrim/spec/values.csv --run "$(RUN)" --out doc/datasheets

# The committed datasheets are made again with the command in their first line, from today's
# views and sign-off figures, and must come out equal.
datasheets-check: signoff
	scripts/stage datasheets-check $(PYTHON) -m ratrim.datasheet --values build/signoff/ratrim/spec/values.csv \
		--same-as doc/datasheets --out build/datasheets

# TESTS AND SIGN-OFF
# The characteriser's cross-check runs on the extracted cells, the pin access test on the
# variants' LEF and the hold study's hand count on the routed block, so the tests come last.
test: $(VENV) lib variants block
	JOBS=$(JOBS) scripts/stage tests $(PYTHON) -m pytest -q tests

signoff: gds lib block
	scripts/stage signoff signoff run signoff/ratrim.toml

signoff-variants: variants
	scripts/stage variants-signoff signoff run signoff/variants.toml --only drc,lvs,lef

check: sizes test signoff signoff-variants datasheets-check

clean:
	rm -rf build
