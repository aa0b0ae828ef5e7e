# Kokarev

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIM := $(SIGNOFF) sim signoff/kokarev.toml

.PHONY: all cells demo check signoff test clean

all: demo

# regenerate the regular netlists from their writer
cells:
	$(PYTHON) scripts/write_regular_cells.py cells

# run the whole reference at the typical corner
demo:
	@echo "Kokarev at tt, 1.2 V, 27 C, 5 pF"
	@$(SIM) trim --corner tt | grep -E '^ *(trim_code|vref_trimmed_mv) *='
	@$(SIM) startup --corner tt --at cload=5p | grep -E '^ *settle_us *='
	@$(SIM) supply --corner tt | grep -E '^ *idd_ua *='

# what CI runs: sign-off of every configuration, then the tests
check: signoff test

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
