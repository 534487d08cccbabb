# Varinga build and checks

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical

.PHONY: all logic test sim check pending clean plots crossed

all: logic layout

# Build the logic image that the transistor benches co-simulate
logic:
	$(MAKE) -C logic

# Run the script tests and the logic bench
test: logic
	tclsh tests/all.tcl
	$(MAKE) -C logic test

# Run the whole converter at one corner
sim: logic layout
	signoff sim signoff/varinga.toml sine --corner $(CORNER)

# Run the tests, then sign-off on every configuration
check: test layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

# Run the block benches once at the crossed corners, outside CI
CROSSED_BENCHES ?= residue cmfb settling clockgen sleep strongarm flash subadc bootstrap loop bias startup
CROSSED_CORNERS ?= ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs,tt_passives_wcs
crossed: logic layout
	signoff sim signoff/crossed/varinga_crossed.toml $(CROSSED_BENCHES) \
	  --corner $(CROSSED_CORNERS) --samples 0 -j 2 --out build/crossed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Draw the stage-1 MDAC into build/layout; a double-colon rule, since layout/ is also a folder
layout:: ; rm -f build/layout/mdac1.gds && magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/build.tcl < /dev/null

# Draw the datasheet plots from the last full run (needs gnuplot)
plots:
	tclsh doc/plots.tcl build/signoff/varinga/spec
