PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
RECIPES := $(addprefix cells/,$(addsuffix .toml,$(CELLS)))
export PDK ?= ihp-sg13g2

# Recipe variants of the generator's test library; a case with a table of its own in
# tests/cases/recipes/rules is built with that table.
VARIANT_RECIPES := $(sort $(wildcard tests/cases/recipes/ratrim_var_*.toml))
JOBS ?= $(shell nproc)

VENV := .venv/installed

.PHONY: all gds extract views variants check test signoff signoff-variants study clean

all: gds views

# PYTHON ENVIRONMENT
# Made again whenever pyproject.toml is newer than the last install.
$(VENV): pyproject.toml
	scripts/stage install sh -c 'test -x .venv/bin/python || python3 -m venv .venv; \
		.venv/bin/pip install -q --disable-pip-version-check -e ".[test]"'
	touch $@

# LAYOUT
# One build per cell, side by side; the programmable cell takes the longest, so it starts first.
gds: $(VENV)
	scripts/stage generate sh -c 'ls -S $(RECIPES) | xargs -n 1 -P $(JOBS) $(PYTHON) -m ratrim.build --out build'

extract: gds
	signoff extract signoff/ratrim.toml $(CELLS)

# COMMITTED VIEWS
views: gds
	mkdir -p views/lef
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) views/lef/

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

# STUDIES
study: $(VENV)
	$(PYTHON) -m ratrim.study --out doc/starved_study.md

# TESTS AND SIGN-OFF
test: $(VENV)
	scripts/stage tests $(PYTHON) -m pytest -q tests

signoff: gds
	scripts/stage signoff signoff run signoff/ratrim.toml

signoff-variants: variants
	scripts/stage variants-signoff signoff run signoff/variants.toml --only drc,lvs,lef

check: test signoff signoff-variants

clean:
	rm -rf build
