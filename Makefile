# jasmine-stim: the channel's runs, all through `signoff` (only SIGNOFF PASS is signed off)
SHELL := /bin/bash
CONFIG := signoff/jasmine.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
RANGE ?= hi
CORNER ?=
SAMPLES ?= 10
ISET ?=
ISET_hi := 10u
ISET_lo := 1u
CORNER_tt := tt
CORNER_ss := ss_cold
CORNER_ff := ff_hot
VVP := build/rtl/jasmine_seq.vvp build/rtl/jasmine_seq_bench.vvp

.PHONY: channel mismatch mismatch-record test test-measure test-seq rtl venv \
        layout extract post model seq flow datasheet

# --- argument checks
check_range = case "$(RANGE)" in hi|lo) ;; *) echo "error: RANGE=$(RANGE): use RANGE=hi or RANGE=lo" >&2; exit 2;; esac
check_corner = case "$(1)" in tt|ss|ff) ;; *) echo "error: CORNER=$(1): use tt, ss (ss_cold) or ff (ff_hot)" >&2; exit 2;; esac
check_samples = [[ "$(SAMPLES)" =~ ^[1-9][0-9]{0,2}$$ ]] || { echo "error: SAMPLES=$(SAMPLES): use a whole number from 1 to 999" >&2; exit 2; }
iset_value = $$(python3 tools/iset_arg.py "$(or $(ISET),$(ISET_$(RANGE)))")

# --- one pulse of the whole channel
channel:
	@$(check_range)
	@$(call check_corner,$(or $(CORNER),tt))
	@iset=$(iset_value) || exit 2; \
	$(MAKE) -s rtl && \
	signoff sim $(CONFIG) channel_$(RANGE) --corner $(CORNER_$(or $(CORNER),tt)) --samples 0 --at iset=$$iset

# --- fixed-seed mismatch set; CORNER picks one corner, default all three
mismatch:
	@$(check_range)
	@$(check_samples)
	@$(if $(CORNER),$(call check_corner,$(CORNER)),true)
	@iset=$(iset_value) || exit 2; \
	$(MAKE) -s rtl && \
	for c in $(if $(CORNER),$(CORNER_$(CORNER)),tt ss_cold ff_hot); do \
	  signoff sim $(CONFIG) channel_$(RANGE) --corner $$c --samples $(SAMPLES) --at iset=$$iset || exit 1; \
	done

# --- recorded 100-sample runs (outside CI): high-range error and residual
# offset at tt and at each one's worst corner of the 10-sample rows
MISMATCH_RUNS := channel_hi:tt channel_hi:ss_cold offset:tt offset:ff_hot
mismatch-record: rtl venv
	@mkdir -p build/mismatch
	set -o pipefail; for run in $(MISMATCH_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 100 | tail -n 3 || exit 1; \
	  cp build/signoff/jasmine.sim.$$bench/spec/values.csv build/mismatch/$$bench.$$corner.csv || exit 1; \
	done
	$(PYTHON) tools/mismatch_stats.py build/mismatch/*.csv > doc/mismatch.md

rtl: $(VVP)

build/rtl/jasmine_seq.vvp: rtl/jasmine_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The channel benches start from a discharged electrode: their build of the
# sequencer shortens the short after reset (the full length is tested in
# tests/seq).
build/rtl/jasmine_seq_bench.vvp: rtl/jasmine_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P jasmine_seq.SHORT_CYC=20 -o $@ $<

# --- Python environment for the tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# --- the test command: own tests, then every sign-off configuration
test: test-measure rtl
	set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test-measure: venv
	$(PYTHON) -m pytest -q tests

test-seq:
	bash tests/seq/run.sh

layout extract post model seq flow datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1
