PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
SIZES := specs/placeholders.toml
SPEC := specs/stage1.toml
PLAN := build/plan/stage1.json
SIZING := build/sizing/stage1.json
SPEC2 := specs/stage2.toml
PLAN2 := build/plan/stage2.json
SIZING2 := build/sizing/stage2.json
SIZING_AB := build/sizing/stage1_ab.json
SIZING_AB2 := build/sizing/seed2/stage1_ab.json
CELLS := pair caparray ota ota_ab
DRAWN := pair caparray

# an empty HOME must do
export PIP_CACHE_DIR := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR := $(CURDIR)/build/cache/matplotlib

.PHONY: all check test predict signoff png review2 table-study plan-study sampler-study clean

all: $(VENV)/.installed build/tables/.built $(PLAN) $(PLAN2) $(SIZING) $(SIZING2) $(SIZING_AB) $(SIZING_AB2) build/netlist build/gds

# every gomsa command pins its arithmetic itself (gomsa/arithmetic.py); pytest, whose tests size and simulate in
# its own process, runs on the same pinned arithmetic
GOMSA := $(BIN)/python -m gomsa
PINNED := $(BIN)/python -m gomsa.arithmetic

# The package runs from the checkout, so only its dependencies are installed.
# An editable install would need setuptools and wheel from the registry.
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet $$($(PYTHON) scripts/requirements.py pyproject.toml)
	touch $@

# one ngspice run a device and process, as many at once as there are cores
build/tables/.built: $(VENV)/.installed signoff/mdac.limits.toml gomsa/arithmetic.py gomsa/corners.py $(wildcard gomsa/tables/*.py gomsa/tables/templates/*)
	$(GOMSA) tables
	touch $@

# the plan and its P(delta) chart, which is committed
$(PLAN): $(VENV)/.installed $(SPEC) signoff/mdac.limits.toml gomsa/cli.py gomsa/planner.py gomsa/plan_plot.py gomsa/mim.py gomsa/spec.py gomsa/corners.py gomsa/cells/caparray.py
	$(GOMSA) plan $(SPEC) --out $(@D) --chart doc/planner_power.png

# stage 2 scaled from the plan of stage 1, without a chart
$(PLAN2): $(VENV)/.installed $(SPEC2) specs/stage2.limits.toml $(SPEC) signoff/mdac.limits.toml gomsa/cli.py gomsa/planner.py gomsa/mim.py gomsa/spec.py gomsa/corners.py gomsa/cells/caparray.py
	$(GOMSA) plan $(SPEC2) --out $(@D)

# the OTA by an Optuna study of a fixed trial count on one core, stored in build/sizing/*.db, with its
# optimization-history chart, which is committed; designs/stage*/sizes.json are the committed copies
$(SIZING): $(VENV)/.installed $(SPEC) $(PLAN) build/tables/.built signoff/mdac.limits.toml gomsa/cli.py gomsa/arithmetic.py gomsa/kit.py $(wildcard gomsa/sizing/*.py)
	$(GOMSA) size $(SPEC) --out $(@D) --chart doc/sizing_history.png

$(SIZING2): $(VENV)/.installed $(SPEC2) $(PLAN2) build/tables/.built specs/stage2.limits.toml gomsa/cli.py gomsa/arithmetic.py gomsa/kit.py $(wildcard gomsa/sizing/*.py)
	$(GOMSA) size $(SPEC2) --plan $(PLAN2) --out $(@D)

# the two-stage class A/AB rival of the ota
$(SIZING_AB): $(VENV)/.installed $(SPEC) $(PLAN) build/tables/.built signoff/mdac.limits.toml gomsa/cli.py gomsa/arithmetic.py gomsa/kit.py $(wildcard gomsa/sizing/*.py)
	$(GOMSA) size $(SPEC) --topology ota_ab --out $(@D)

# the same search from seed 2, whose record tests/test_two_stage.py judges; a study that meets no row still
# writes its record, so only a missing record stops the build
$(SIZING_AB2): $(VENV)/.installed $(SPEC) $(PLAN) build/tables/.built signoff/mdac.limits.toml gomsa/cli.py gomsa/arithmetic.py gomsa/kit.py $(wildcard gomsa/sizing/*.py)
	rm -f $@
	-$(GOMSA) size $(SPEC) --topology ota_ab --seed 2 --out $(@D)
	test -s $@

build/netlist: $(VENV)/.installed $(SIZES) $(PLAN) $(SIZING) $(SIZING_AB) $(wildcard gomsa/*.py gomsa/cells/*.py gomsa/netlist/*.py gomsa/netlist/templates/*)
	$(GOMSA) netlist --sizes $(SIZES) --plan $(PLAN) --sizing $(SIZING) --sizing-ab $(SIZING_AB) --out $@ $(CELLS)
	touch $@

build/gds: $(VENV)/.installed $(SIZES) $(PLAN) $(wildcard gomsa/*.py gomsa/cells/*.py gomsa/layout/*.py)
	$(GOMSA) layout --sizes $(SIZES) --plan $(PLAN) --out $@ $(DRAWN)
	touch $@

test: all
	$(PINNED) $(BIN)/pytest -q -rxX

signoff: all
	signoff run signoff/mdac.toml

# The sizer's gm, gain and GBW against ngspice at every corner. The record and
# the netlist are made only when they are missing, so that a copy with a
# planted fault is judged on what was built before the fault.
predict: $(VENV)/.installed $(if $(wildcard $(SIZING)),,$(SIZING)) $(if $(wildcard $(SIZING_AB)),,$(SIZING_AB)) $(if $(and $(wildcard build/netlist/ota.spice),$(wildcard build/netlist/ota_ab.spice)),,build/netlist)
	$(GOMSA) predict --sizing $(SIZING) --plan $(PLAN) --spec $(SPEC)
	$(GOMSA) predict --topology ota_ab --sizing $(SIZING_AB) --netlist build/netlist/ota_ab.spice --plan $(PLAN) --spec $(SPEC) --runs build/runs/predict_ab

check: all
	$(PINNED) $(BIN)/pytest -q -rxX
	$(MAKE) predict
	signoff run signoff/mdac.toml

png: build/gds build/tables/.built
	for cell in $(DRAWN); do klayout -zz -r scripts/layout_png.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png; done
	$(GOMSA) tables-plot --out doc

# outside CI: the two cases of the second review of the plan
review2:
	python3 studies/review2/run.py

# outside CI: length interpolation, design lookups and the corner ratio of the tables
table-study: build/tables/.built
	$(BIN)/python studies/tables/run.py

# outside CI: the stage-1 capacitors against Cp, n and the hold-noise factor
plan-study: $(VENV)/.installed
	$(BIN)/python studies/planner/run.py

# outside CI: the local-search sampler against Optuna's TPE and CMA-ES at the same trial count
sampler-study: $(PLAN) $(PLAN2) build/tables/.built
	$(BIN)/python studies/samplers/run.py

clean:
	rm -rf build
