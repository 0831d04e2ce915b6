PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
SIZES := specs/placeholders.toml
CELLS := pair caparray

.PHONY: all check test signoff clean

all: $(VENV)/.installed build/netlist build/gds

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build/netlist: $(VENV)/.installed $(SIZES) $(wildcard gomsa/*.py gomsa/*/*.py gomsa/netlist/templates/*)
	$(BIN)/gomsa netlist --sizes $(SIZES) --out $@ $(CELLS)
	touch $@

build/gds: $(VENV)/.installed $(SIZES) $(wildcard gomsa/*.py gomsa/*/*.py)
	$(BIN)/gomsa layout --sizes $(SIZES) --out $@ $(CELLS)
	touch $@

test: all
	$(BIN)/pytest -q

signoff: all
	signoff run signoff/mdac.toml

check: test signoff

clean:
	rm -rf build
