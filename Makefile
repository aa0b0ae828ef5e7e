# Kokarev

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIM := $(SIGNOFF) sim signoff/kokarev.toml

.PHONY: FORCE all cells layout extract picture rules crossings range demo check signoff test plots clean

all: demo

# regenerate the regular netlists from their writer
cells:
	$(PYTHON) scripts/write_regular_cells.py cells

BLOCKS := kokarev_core kokarev_resistors kokarev_trim kokarev_bias kokarev_startup
DRAWN := $(foreach block,$(BLOCKS),$(if $(wildcard layout/$(block).tcl),$(block)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# draw every block that has a script with Magic into build/layout
layout: $(foreach block,$(DRAWN),build/layout/$(block).gds)

# draw one block; an error or any other message from Magic fails
# The two warnings left out come from reading the kit's own GDS library.
build/layout/%.gds: layout/%.tcl FORCE
	@mkdir -p build/layout
	@rm -f $@
	@echo "drawing $* with Magic"
	@$(MAGIC) $< < /dev/null > build/layout/$*.log 2> build/layout/$*.err \
	  || { cat build/layout/$*.err; exit 1; }
	@if grep -v -e 'units rescaled by factor of 5 / 1' -e 'Input off lambda grid by 1/5' build/layout/$*.err; then \
	  echo "Magic reported the lines above; see build/layout/$*.log"; exit 1; fi
	@test -s $@
	@grep -E '^(array|block|core|wrote)' build/layout/$*.log

FORCE:

# extract the drawn core (by the drawn core's configuration, which takes Magic's netlist as it
# is), then give its npn13G2 the schematic's selft=0 for the benches of the whole reference
extract: layout
	$(SIGNOFF) extract signoff/kokarev_core.toml kokarev_core
	$(PYTHON) scripts/cool_extraction.py build/extracted/kokarev_core.spice \
	  build/extracted/kokarev_core_cool.spice --devices 441

# redraw the committed picture of the core
picture: layout
	$(PYTHON) layout/plot_layout.py build/layout/kokarev_core.gds doc/kokarev_core_layout.png

# the project's own check of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) scripts/check_layout_rules.py build/layout/kokarev_core.gds --cell kokarev_core

# each block's bench at the crossings of the specification's ranges, outside CI
crossings: extract
	$(PYTHON) scripts/run_crossings.py --out build/crossings

# the loop bench over every MOS corner, both passive extremes, temperature, supply and load, outside CI
range: extract
	$(PYTHON) scripts/run_range.py --bench loop --figure phase_margin_deg --out build/range

# run the whole reference at the typical corner
demo: extract
	@mkdir -p build/demo
	@echo "Kokarev at tt, 1.2 V, 27 C, 5 pF load"
	@set -e; \
	$(SIM) trim --corner tt --out build/demo/trim > build/demo/trim.txt; \
	grep -o -m1 'vref_trimmed_mv=[-0-9.e+]*' build/demo/trim.txt; \
	code=$$(grep -o -m1 'trim_code=[0-9]*' build/demo/trim.txt | cut -d= -f2); \
	echo "trim_code=$$code"; \
	$(SIM) startup --corner tt --at temp=27 --at cload=5p --at code=$$code --out build/demo/startup > build/demo/startup.txt; \
	grep -o -m1 'settle_us=[-0-9.e+]*' build/demo/startup.txt; \
	$(SIM) supply --corner tt --at code=$$code --out build/demo/supply > build/demo/supply.txt; \
	grep -o -m1 'idd_ua=[-0-9.e+]*' build/demo/supply.txt

# what CI runs: the drawn core, sign-off of every configuration, the rule check, then the tests
check: signoff rules test

signoff: extract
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

# datasheet plots from the run that make signoff leaves
plots:
	/usr/bin/python3 scripts/plot_datasheet.py build/signoff/kokarev --out doc
