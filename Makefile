# jasmine-stim: the channel's runs. Every simulation goes through `signoff`,
# the project's sign-off command; only its verdict SIGNOFF PASS is signed off.
#
#   make channel RANGE=hi|lo ISET=1u..10u CORNER=tt|ss|ff
#   make mismatch RANGE=hi|lo      fixed-seed mismatch set, three corners
#   make test                      measurement tests, the core's layout, then
#                                  signoff run on signoff/core.toml and on
#                                  signoff/jasmine.toml (it runs the sequencer's
#                                  bench too)
#   make layout [layout-png]       draw the core: build/gds/core.gds (and
#                                  doc/core_layout.png)
#   make extract                   the core's extracted netlist
#   make post                      offset and channel_hi on the extracted core,
#                                  three corners
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/jasmine.toml
RANGE ?= hi
CORNER ?= tt
SAMPLES ?= 10
ISET_hi := 10u
ISET_lo := 1u
ISET ?= $(ISET_$(RANGE))
CORNER_tt := tt
CORNER_ss := ss_cold
CORNER_ff := ff_hot
SIM_CORNER = $(CORNER_$(CORNER))
VVP := build/rtl/jasmine_seq.vvp build/rtl/jasmine_seq_bench.vvp

.PHONY: channel mismatch test test-measure test-seq rtl check-args \
        layout layout-png extract post model seq flow datasheet

check-args:
	@case "$(RANGE)" in hi|lo) ;; *) echo "error: RANGE=$(RANGE): use RANGE=hi or RANGE=lo" >&2; exit 2;; esac
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "error: CORNER=$(CORNER): use tt, ss (ss_cold) or ff (ff_hot)" >&2; exit 2;; esac
	@$(PYTHON) tools/iset_arg.py "$(ISET)"

channel: check-args rtl
	signoff sim $(CONFIG) channel_$(RANGE) --corner $(SIM_CORNER) --samples 0 --at iset=$(ISET)

mismatch: check-args rtl
	set -o pipefail; for c in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) channel_$(RANGE) --corner $$c --samples $(SAMPLES) || exit 1; \
	done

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

test: test-measure rtl layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

test-measure:
	$(PYTHON) -m pytest -q tests

test-seq:
	bash tests/seq/run.sh

layout:
	$(PYTHON_EXE) layout/core.py --gds build/gds/core.gds

layout-png:
	$(PYTHON_EXE) layout/core.py --gds build/gds/core.gds --png doc/core_layout.png

extract: layout
	signoff extract signoff/core.toml core

post: layout rtl
	set -o pipefail; for c in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) offset --corner $$c || exit 1; \
	  signoff sim $(CONFIG) channel_hi --corner $$c || exit 1; \
	done

model seq flow datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1
