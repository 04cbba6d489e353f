# libring-inject

PYTHON ?= .venv/bin/python
CORNER ?= tt
CONFIG := signoff/ringinject.toml
SHELL := /bin/bash
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: setup netlists rtl loop dco-bench dco-sweep test signoff clean

setup: .venv/ok netlists rtl

.venv/ok: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch $(wildcard cells/asap7/*.sym) xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	$(XSCHEM) -o build/netlists $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/loop_harness.vvp

build/rtl/loop_harness.vvp: $(RTL) benches/loop_harness.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s loop_harness $(RTL) benches/loop_harness.sv

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

dco-bench: setup
	signoff sim $(CONFIG) dco --corner $(CORNER)

# every band at both fine ends, which CI's carry-pair sweep stands for
dco-sweep: setup
	$(PYTHON) benches/dco.py --all-bands --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --run-dir build/runs/dco_sweep_$(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

clean:
	rm -rf build
