# toprailbias

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := PATH=$(BIN):$$PATH

.PHONY: results test pytest signoff core-sweep crossings plots clean

# Set up the Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Run the whole circuit and print its results table
results: $(VENV)/ready
	$(RUN) signoff run signoff/toprailbias.toml || true
	cat build/signoff/toprailbias/spec/table.md

# Run the unit tests, then every sign-off configuration
test: pytest signoff

pytest: $(VENV)/ready
	$(RUN) python -m pytest -v tests

signoff: $(VENV)/ready
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do $(RUN) signoff run $$config || exit 1; done

# Sweep the core alone at tt
core-sweep: $(VENV)/ready
	$(RUN) python scripts/core_sweep.py

# Run the crossings outside CI
crossings: $(VENV)/ready
	$(RUN) python scripts/crossings.py

# Draw the plots in doc/plots
plots: $(VENV)/ready core-sweep
	$(RUN) python scripts/plots.py

clean:
	rm -rf build $(VENV)
