PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/umbar.toml
BENCHES := sp noise startup tone
CORNER ?= tt

.PHONY: all venv test signoff check typical table crossings clean

all: typical table

# ENVIRONMENT
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -r requirements.txt
	touch $@

venv: $(BIN)/python

# BENCHES AT ONE CORNER
typical: venv
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0

table:
	@cat build/signoff/umbar.sim.$(subst $() ,+,$(BENCHES))/spec/table.md

# CROSSINGS, NOT IN CI
crossings: venv
	$(BIN)/python -m umbar.crossings

# WHAT CI RUNS
test: venv
	$(BIN)/python -m pytest -q

signoff: venv
	signoff run $(CONFIG)

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
