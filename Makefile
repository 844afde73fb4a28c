# toprailbias

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := PATH=$(BIN):$$PATH
RESULTS_MINUTES := 35
REJECTION := build/crossings/rejection/rail_rejection.csv

.PHONY: results test pytest signoff layout core-sweep crossings plots classic-shift resistor-noise records fit clean

# Set up the Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Draw the core
layout: $(VENV)/ready
	$(RUN) python layout/core.py build/layout/core.gds

# Run every row of the whole circuit and print its worst value at each corner
# The planted faults are left to make test. signoff's output is held in build/results.log until
# the table is printed, so that its verdict stays the last line. The table is printed whatever
# the verdict, and a failing verdict still fails the target.
results: layout
	@echo "results: signoff run --only lock,spec on signoff/toprailbias.toml, every row at tt, slow_cold and fast_hot with the mismatch samples, on the extracted core; about $(RESULTS_MINUTES) minutes on 8 cores"
	@$(RUN) signoff run signoff/toprailbias.toml --only lock,spec > build/results.log; status=$$?; \
	sed '$$d' build/results.log; echo; \
	$(RUN) python scripts/results.py; table=$$?; \
	echo; tail -n 1 build/results.log; \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$table

# Run the unit tests, then every sign-off configuration
test: pytest signoff

pytest: $(VENV)/ready
	$(RUN) python -m pytest -v tests

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do $(RUN) signoff run $$config || exit 1; done

# Sweep the core alone at tt
core-sweep: $(VENV)/ready
	$(RUN) python scripts/core_sweep.py

# Run the crossings outside CI
crossings: $(VENV)/ready
	$(RUN) python scripts/crossings.py

# Compare the whole circuit on the classic model library
classic-shift: $(VENV)/ready
	$(RUN) python scripts/classic_shift.py

# Write the model records with their spot checks on the schematic
records: $(VENV)/ready
	$(RUN) python scripts/records.py

# Search the core's sizes on the model and run the best on the schematic
fit: $(VENV)/ready
	$(RUN) python scripts/fit.py

# Check that res_high_po makes thermal noise
resistor-noise: $(VENV)/ready
	$(RUN) python scripts/resistor_noise.py

# Run the rail rejection crossings when their curves are missing
$(REJECTION): $(VENV)/ready
	$(RUN) python scripts/crossings.py rejection

# Draw the plots in doc/plots
plots: layout core-sweep $(REJECTION)
	$(RUN) python scripts/plots.py
	$(RUN) python scripts/plot_noise.py
	$(RUN) python scripts/plot_rejection.py
	$(RUN) python scripts/plot_layout.py build/layout/core.gds doc/plots/core_layout.png

clean:
	rm -rf build $(VENV)
