PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
RECIPES := $(addprefix cells/,$(addsuffix .toml,$(CELLS)))
export PDK ?= ihp-sg13g2

.PHONY: all gds extract views check test signoff study clean

all: gds views

# LAYOUT
gds:
	scripts/stage generate $(PYTHON) -m ratrim.build $(RECIPES) --out build

extract: gds
	signoff extract signoff/ratrim.toml $(CELLS)

# COMMITTED VIEWS
views: gds
	mkdir -p views/lef
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) views/lef/

# STUDIES
study:
	$(PYTHON) -m ratrim.study --out doc/starved_study.md

# TESTS AND SIGN-OFF
test:
	scripts/stage tests $(PYTHON) -m pytest -q tests

signoff: gds
	scripts/stage signoff signoff run signoff/ratrim.toml

check: test signoff

clean:
	rm -rf build
