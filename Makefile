# PUDIX: benches, plots and tests. Every bench runs through signoff, which supplies the corner.
PYTHON ?= python3
CONFIG := signoff/pudix.toml
CORNER ?= tt
RUNS := build/signoff/pudix-nominal

.PHONY: setup test signoff pending ring pfd loop filter plots tuning-plot lock-plot

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests, the open items, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# One bench at one corner, with the temperatures of its rows
ring pfd loop filter: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

plots: tuning-plot lock-plot

tuning-plot: setup
	signoff sim $(CONFIG) ring --corner tt
	$(PYTHON) -m pudix.plots.tuning $(RUNS).sim.ring/spec/ring/tt_temp_25/tuning.csv --output doc/plots/tuning_tt.png

lock-plot: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m pudix.plots.lock $(RUNS).sim.loop/spec/loop doc/plots/lock_tt.png
