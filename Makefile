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

# mismatch of VREF at tt and of the test-mode estimate at ff_hot and fs_hot, recorded in runs/mc.md
MC_ARGS ?= --vref-samples 200 --estimate-samples 100
.PHONY: mc
mc:
	$(PYTHON) scripts/mc.py $(MC_ARGS)

# core and pair drawn into build/layout, pictures into doc
layout:
	$(PYTHON) layout/eggref_core.py

# DRC, LVS and extraction of the drawn cells
lvs: layout
	signoff run signoff/eggref_core.toml --only drc,lvs,pex
	signoff run signoff/eggref_pair.toml --only drc,lvs,pex

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout
	cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
