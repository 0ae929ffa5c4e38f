# ==============================================================================
# Makefile  builds, tests and signs off the prescaler
# ==============================================================================

# A run piped through tee keeps the status of signoff, not of tee.
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= python3
SIGNOFF ?= signoff
PIP     := $(PYTHON) -m pip install --quiet --disable-pip-version-check
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := build/runs

.PHONY: all check test signoff lock-tt model-plot clean python-test python-bench python-plot lock-range half-step channel-removed conduction crossings \
        test-corner \
        cosim tuning-plot drift

all: check

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test: python-test
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, all at once, and their logs are printed in
# turn. The pending list is printed first, so the open items stand beside the
# verdicts in the log.
signoff: python-bench core-netlist | $(RUNS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@rm -f $(RUNS)/*.signoff.status
	@for config in $(CONFIGS); do \
	  ( $(SIGNOFF) run $$config > $(RUNS)/$$(basename $$config .toml).signoff.log 2>&1; \
	    echo $$? > $(RUNS)/$$(basename $$config .toml).signoff.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat $(RUNS)/$$name.signoff.log; \
	  code=$$(cat $(RUNS)/$$name.signoff.status 2>/dev/null || echo 1); \
	  [ "$$code" -eq 0 ] || status=$$code; \
	done; exit $$status

$(RUNS):
	mkdir -p $@

# Python packages that the tests and the plots import
python-test:
	$(PIP) numpy pytest

python-bench:
	$(PIP) numpy

python-plot:
	$(PIP) numpy matplotlib

# ------------------------------------------------------------------------------
# Main job and recorded runs
# ------------------------------------------------------------------------------

# The prescaler locked at 2.44 GHz at the typical corner, with its plot.
lock-tt: python-plot core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml lock --corner tt --samples 0 | tee $(RUNS)/lock-tt.log
	$(PYTHON) doc/plot_lock.py build/signoff/prescaler.sim.lock/spec/lock/tt doc/lock_tt.png
	$(PYTHON) doc/plot_waveform.py build/signoff/prescaler.sim.lock/spec/lock/tt doc/locked_waveform.png

# The model bench at tt (model parameters from the blocks, the model's edges
# and the prescaler's), with the plot of lock range against amplitude.
model-plot: python-plot core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml model --corner tt --samples 0 | tee $(RUNS)/model-tt.log
	$(PYTHON) doc/plot_amplitude.py build/signoff/prescaler.sim.model/spec/model/tt doc/lock_amplitude.png

# Lock edges between fixed-frequency runs at one corner (CORNER, SAMPLES).
CORNER  ?= tt
SAMPLES ?= 0

lock-range: python-bench core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml lock_range --corner $(CORNER) --samples $(SAMPLES) \
	  | tee $(RUNS)/lock-range-$(CORNER)-$(SAMPLES).log

# Lock at the slow corners with a trim error of half a step of either sign.
# The lock bench with the TEST-high run at each corner and sample: the drift
# of the trimmed ring and the offset of its lock centre.
test-corner: python-bench core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml lock_test_corner --corner tt,ss_hot,ss_cold,ff_cold --samples 0 \
	  | tee $(RUNS)/test-corner.log
	$(SIGNOFF) sim signoff/prescaler.toml lock_test_corner --corner ss_hot --samples 20 \
	  | tee $(RUNS)/test-corner-samples.log

half-step: python-bench core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml lock_trim_low --corner ss_hot,ss_cold --samples 0 \
	  > $(RUNS)/half-step-low.log & low=$$!; \
	$(SIGNOFF) sim signoff/prescaler.toml lock_trim_high --corner ss_hot,ss_cold --samples 0 \
	  > $(RUNS)/half-step-high.log & high=$$!; \
	wait $$low; low=$$?; wait $$high; high=$$?; \
	cat $(RUNS)/half-step-low.log $(RUNS)/half-step-high.log; \
	test $$low = 0 && test $$high = 0

# Lock edges with the switch channels removed and their capacitance kept.
channel-removed: python-bench core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml lock_range_no_channel --corner $(CORNER) --samples 0 \
	  | tee $(RUNS)/channel-removed-$(CORNER).log

# Switch conductance in lock at the trimmed code, from device probes.
conduction: python-bench core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml conduction --corner tt --samples 0 | tee $(RUNS)/conduction.log

# Each block's shortest bench at the crossings of the corner ranges, the lock
# bench at every crossing of its rows, and the lock bench at sf, where the
# rows' lines judge nothing that the specification asks.
crossings: python-bench core-netlist | $(RUNS)
	for bench in buffer bias_startup converter startup; do \
	  $(SIGNOFF) sim bench/crossings.toml $$bench --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high \
	    > $(RUNS)/crossings-$$bench.log || exit 1; \
	  cat $(RUNS)/crossings-$$bench.log; \
	done
	$(SIGNOFF) sim bench/crossings.toml lock --samples 0 -j 6 > $(RUNS)/crossings-lock.log; \
	status=$$?; cat $(RUNS)/crossings-lock.log; \
	$(SIGNOFF) sim bench/crossings.toml lock --corner sf --samples 0 --out build/signoff/crossings.sim.sf \
	  > $(RUNS)/crossings-sf.log; skewed=$$?; cat $(RUNS)/crossings-sf.log; \
	test $$status = 0 && test $$skewed = 0

# The transistor prescaler's CLK_OUT at tt, TEST high at the trimmed code,
# counted by the self-test RTL inside ngspice.
cosim: python-bench core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml cosim --corner tt --samples 0 > $(RUNS)/cosim.log 2>&1; \
	status=$$?; cat $(RUNS)/cosim.log; exit $$status

# Free-running frequency against code at the four corners, with its plot.
# Three corners run at a time, one ngspice run each. signoff sim exits
# non-zero on a missed row (code_step misses at every corner) as well as on a
# failed run, so the plot is drawn first and the target then keeps signoff's
# status. The plot needs every code's figure at every corner.
tuning-plot: python-plot core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml tuning --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 \
	  > $(RUNS)/tuning.log; status=$$?; cat $(RUNS)/tuning.log; \
	$(PYTHON) doc/plot_tuning.py build/signoff/prescaler.sim.tuning/spec/tuning doc/tuning.png || exit 1; \
	exit $$status

# Drift of the trimmed ring from 0 to 85 C at three processes, with its plot.
drift: python-plot core-netlist | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml drift --corner tt,ss_hot,ff_cold --samples 0 -j 3 \
	  > $(RUNS)/drift.log; status=$$?; cat $(RUNS)/drift.log; exit $$status
	$(PYTHON) doc/plot_drift.py build/signoff/prescaler.sim.drift/spec/drift doc/drift.png

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT         := build/layout

.PHONY: layout layout-plot core-netlist

# Each device size that the SPICE files name is drawn once by the kit's own
# generators, then the script places and wires them. Both steps are rerun
# every time, because they take seconds and follow every resize.
#
layout:
	rm -rf $(LAYOUT)/devices
	mkdir -p $(LAYOUT)/devices
	$(KLAYOUT_PYTHON) layout/core.py --generator $(LAYOUT)/devices.tcl
	cd $(LAYOUT)/devices && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../devices.tcl > ../devices.log 2>&1
	$(KLAYOUT_PYTHON) layout/core.py $(LAYOUT)/core.gds

# The prescaler simulates the core as Magic extracts it (signoff extract, with
# the core's own configuration), with the fingers of each transistor merged
# into one device, which cuts the run time of every extracted transient by a
# third (layout/merge_fingers.py says how the merge keeps the circuit). The
# extraction refuses a layout that does not match its schematic, so this is a
# target of its own, and a layout fault still builds its GDS for LVS to judge.
core-netlist: layout
	rm -rf $(LAYOUT)/extracted
	$(SIGNOFF) extract signoff/core.toml core --to $(LAYOUT)/extracted
	$(PYTHON) layout/merge_fingers.py $(LAYOUT)/extracted/core.spice $(LAYOUT)/core_merged.spice

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT)/core.gds doc/core_layout.png

# ------------------------------------------------------------------------------
# Self-test logic
# ------------------------------------------------------------------------------

.PHONY: flow flow-plot

# The logic through the stock OpenROAD flow, with its slack and routing figures.
flow: | $(RUNS)
	$(PYTHON) flow/run.py > $(RUNS)/flow.log; status=$$?; cat $(RUNS)/flow.log; exit $$status

flow-plot: flow
	$(KLAYOUT_PYTHON) flow/plot_layout.py build/flow/results/sky130hd/self_test/base/6_final.gds doc/self_test_layout.png
