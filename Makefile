PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STAIRCASE_RUN := build/signoff/wattsense.sim.staircase/spec/staircase/tt

.PHONY: setup tables headroom layout main crossings test pytest signoff

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy matplotlib pytest klayout gdstk

tables: setup
	$(PYTHON) sizing/make_tables.py
	git diff --exit-code --stat -- sizing/tables

# gds of the ota core under build/layout and its picture in doc/
layout: setup
	$(PYTHON) layout/core.py

headroom:
	$(PYTHON) benches/make_headroom.py
	git diff --exit-code --stat -- benches/headroom.ngs

# staircase at typical: every cycle's input, sample and error, and a plot
main: setup
	signoff sim signoff/wattsense.toml staircase --corner tt
	cat $(STAIRCASE_RUN)/post.log
	$(PYTHON) -m wattsense.plot staircase $(STAIRCASE_RUN) build/staircase_tt.png
	@echo "plot: build/staircase_tt.png"

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := x_ff_hot_low,x_ss_cold_high,x_ss_bcs,x_ff_wcs,x_sf,x_fs
CROSSING_BENCHES := ota_ac pm_boost_n pm_boost_p pm_cm settling startup
JOBS ?= 3
crossings: setup
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --schematic -j $(JOBS) --out build/crossings

pytest: tables headroom
	$(PYTHON) -m pytest -q tests

signoff: tables headroom layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
