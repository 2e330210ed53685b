# Eggref build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: setup typ test pytest signoff clean

setup:
	bash scripts/setup.sh

# whole reference at 27 C and 1.8 V
typ:
	signoff sim signoff/eggref.toml top --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
