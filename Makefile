# Eggref build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: setup typ test pytest signoff layout lvs clean

setup:
	bash scripts/setup.sh

# whole reference at 27 C and 1.8 V
typ: layout
	signoff sim signoff/eggref.toml top --corner tt

# every bench at the five corners and the crossings, recorded in runs/corners.md
CORNERS_RUN ?= signoff run corners/eggref_corners.toml --only spec --out build/corners
CORNERS_RECORD ?= runs/corners.md
.PHONY: corners
corners:
	$(PYTHON) scripts/corners.py --record $(CORNERS_RECORD) -- $(CORNERS_RUN)

# power-up at 125 C and 1.9 V at every process and passives corner, 40 samples each, recorded by hand
# in runs/hot-start.md
.PHONY: hot
hot: layout
	signoff run corners/eggref_hot_start.toml --only spec --out build/hot_start

# mismatch of VREF at tt and of the test-mode estimate at ff_hot and fs_hot, recorded in runs/mc.md
MC_ARGS ?= --vref-samples 200 --estimate-samples 100
.PHONY: mc
mc:
	$(PYTHON) scripts/mc.py $(MC_ARGS)

# model of VREF(T) at every corner, with the noise at tt, recorded in runs/model.md
.PHONY: model
model: layout
	$(PYTHON) scripts/model.py

# drawn cells, then the macro that places them and its LEF, into build/layout, pictures into doc
LAYOUT_SCRIPTS := $(wildcard layout/eggref_*.py)
layout:
	@set -e; for script in $(LAYOUT_SCRIPTS) layout/eggref.py; do $(PYTHON) $$script; done

# flat extracted netlist of the macro, for an integrator, into build/extracted
.PHONY: extract
extract: layout
	signoff extract signoff/eggref_macro.toml eggref

# DRC, LVS and extraction of the drawn cells
CELL_CONFIGS := $(wildcard signoff/eggref_*.toml)
lvs: layout
	@set -e; for config in $(CELL_CONFIGS); do echo "signoff run $$config"; signoff run $$config --only drc,lvs,pex; done

# datasheet and its curves in doc, from the last sign-off runs and the records in runs
# A report that is missing is made first, so that a clean clone can write the datasheet. signoff
# exits 1 when a row fails, and the datasheet then lists the failure, so only exit 2 stops here.
.PHONY: datasheet
datasheet: build/signoff/eggref/report.json \
        build/signoff/eggref_core/report.json build/signoff/eggref_pair/report.json \
        build/signoff/eggref_amp/report.json build/signoff/eggref_bias/report.json \
        build/signoff/eggref_startup/report.json build/signoff/eggref_macro/report.json
	$(PYTHON) scripts/datasheet.py

build/signoff/%/report.json:
	$(MAKE) layout
	signoff run signoff/$*.toml || test $$? -eq 1

test: pytest signoff datasheet

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout
	cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
