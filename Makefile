# ==============================================================================
# Makefile  builds, tests and signs off the prescaler
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := build/runs

.PHONY: all check test signoff lock-tt startup-r3 clean

all: check

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. The pending list is printed first, so the
# open items stand beside the verdict in the log.
signoff: | $(RUNS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config > $(RUNS)/$$(basename $$config .toml).signoff.log 2>&1; status=$$?; \
	  cat $(RUNS)/$$(basename $$config .toml).signoff.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

$(RUNS):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Main job and recorded runs
# ------------------------------------------------------------------------------

# The prescaler locked at 2.44 GHz at the typical corner, with its plot.
lock-tt: | $(RUNS)
	$(SIGNOFF) sim signoff/prescaler.toml lock --corner tt --samples 0 | tee $(RUNS)/lock-tt.log
	$(PYTHON) doc/plot_lock.py build/signoff/prescaler.sim.lock/spec/lock/tt doc/lock_tt.png

clean:
	rm -rf build
