# libring-inject

PYTHON ?= .venv/bin/python
CORNER ?= tt
CONFIG := signoff/ringinject.toml
SHELL := /bin/bash
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: setup netlists rtl loop loop-multi multiphase dco-bench bench logic flow model noise dco-sweep wireload crossings test datasheet clean

# Run one bench through signoff sim, which prints the figures and the rows and exits 1 when a row
# is unmet or not measured yet. The target fails only when a run of the bench did not finish
# (every bench marks its run folder on the way out).
define sim_bench
	@rm -rf build/signoff/ringinject.sim.$(1)
	-signoff sim $(CONFIG) $(1) --corner $(CORNER) $(2)
	@runs=$$(find build/signoff/ringinject.sim.$(1) -name command.log 2>/dev/null | wc -l); \
	finished=$$(find build/signoff/ringinject.sim.$(1) -name finished 2>/dev/null | wc -l); \
	if [ "$$runs" -eq 0 ] || [ "$$runs" -ne "$$finished" ]; then \
	  echo "make: $$((runs - finished)) of $$runs runs of bench $(1) did not finish"; exit 1; \
	fi
endef

setup: .venv/ok netlists rtl

.venv/ok: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym cells/asap7/*.sym) xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	$(XSCHEM) -o build/netlists $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/loop_harness.vvp

build/rtl/loop_harness.vvp: $(RTL) benches/loop_harness.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s loop_harness $(RTL) benches/loop_harness.sv

# the full settling run on transistors; CI's loop bench runs the model and a short transistor run
loop: setup
	$(call sim_bench,loop,--at full=1)

# the injection and DCO benches with their multiphase runs, which CI leaves out
multiphase: setup
	@mkdir -p build/runs
	$(PYTHON) benches/injection.py --multi --corner $(CORNER) --run-dir build/runs/injection_multi_$(CORNER)
	$(PYTHON) benches/dco.py --multi --corner $(CORNER) --run-dir build/runs/dco_multi_$(CORNER)

# CI's run in lock on transistors at tt with multiphase injection, outside CI
loop-multi: setup
	@mkdir -p build/runs
	$(PYTHON) benches/loop.py --multi --corner tt --run-dir build/runs/loop_multi_tt | tee build/runs/loop_multi_tt.out
	@grep -E '^(locked|spur_dbc|power_mw) = ' build/runs/loop_multi_tt.out

dco-bench: setup
	$(call sim_bench,dco)

# the logic bench closed around the loop equations (no corners)
logic: setup
	$(call sim_bench,logic)

# the logic through the stock OpenROAD flow, timed at the kit's slow and fast corners (no corners)
flow: .venv/ok
	$(call sim_bench,flow)

# the loop model at one corner, N = 13, 16 and 19
model: setup
	$(call sim_bench,model)

# the jitter budget at 4.0 GHz, an estimate from ISF and .noise sensitivities
noise: setup
	$(call sim_bench,noise)

# any bench at one corner, for example make bench BENCH=tdc CORNER=ss
bench: setup
	$(call sim_bench,$(BENCH))

# every band at both fine ends, which CI's carry-pair sweep stands for
dco-sweep: setup
	$(PYTHON) benches/dco.py --all-bands --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --run-dir build/runs/dco_sweep_$(CORNER)

# the injection and TDC benches again with every wire load doubled, at tt, ss and ff
wireload: setup
	$(PYTHON) benches/wireload.py --out doc/wireload.md

# each block's shortest bench at the corner crossings that tt, ss and ff leave out
crossings: setup
	$(PYTHON) benches/crossings.py --out doc/crossings.md

test: setup
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  status=$${PIPESTATUS[0]}; \
	  echo "CPU seconds of every bench run of $$name:"; \
	  find build/signoff/$$name -path '*/spec/*' -name command.log -exec grep -H '^cpu_s = ' {} + \
	    | sed -E 's|build/signoff/[^/]+/spec/||; s|/command.log:cpu_s = | |' | sort \
	    | awk '{ print; total += $$2 } END { printf "total %.0f s (%.1f min)\n", total, total / 60 }'; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# doc/datasheet.md from the last sign-off run that make test left in build/signoff
datasheet: .venv/ok netlists
	$(PYTHON) -m ringinject.datasheet --run build/signoff/ringinject --out doc/datasheet.md

clean:
	rm -rf build
