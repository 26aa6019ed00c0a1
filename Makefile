SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/satdsm_sequencer.spice

.PHONY: all rtl unit test modulator pending reset-seeds crossings slow-ramp clean

# MODULATOR AT THE TYPICAL CORNER
all: modulator

modulator: rtl
	$(SIGNOFF) sim signoff/satdsm.toml modulator --corner tt

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/satdsm_sequencer.sv rtl/synth.sh rtl/netlist_spice.py
	bash rtl/synth.sh

# WHAT CI RUNS
unit:
	$(PYTHON) -m unittest discover -s tests -v

test: unit rtl
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make test: $$config ended with '$$last' (exit $$code)"; status=1 ;; \
	  esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# RECORDED RUNS OUTSIDE CI
reset-seeds: rtl
	$(SIGNOFF) sim signoff/satdsm.toml int_reset --corner ss_cold --samples 30
	$(SIGNOFF) sim signoff/satdsm.toml int_reset --corner ff_hot --samples 30

# Each block's shortest bench at the crossings of supply, temperature and passives.
CROSSINGS := ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
crossings: rtl
	$(SIGNOFF) sim signoff/recorded/satdsm_recorded.toml ota_loop cmfb_rails comparator \
	  clockgen_timing bias_ramp bias_start int_reset pd_current --corner $(CROSSINGS) --samples 0

slow-ramp: rtl
	$(SIGNOFF) sim signoff/recorded/satdsm_recorded.toml slow_ramp --corner tt

clean:
	rm -rf build
