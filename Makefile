PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/umbar.toml
BENCHES := sp noise startup tone
CORNER ?= tt
DRAWN := umbar_input umbar_gain umbar_driver umbar_bias umbar_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(CONFIG) $(DRAWN:%=signoff/%.toml)

.PHONY: all venv layout test signoff check typical table crossings linearity datasheet clean

all: typical table

# ENVIRONMENT
$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -r requirements.txt
	touch $@

venv: $(BIN)/python

# BENCHES AT ONE CORNER
typical: venv layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0

table:
	@cat build/signoff/umbar.sim.$(subst $() ,+,$(BENCHES))/spec/table.md

# LAYOUT
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/markers.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module, for the marker layers"; exit 1; }
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; echo "$< wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/markers.py $@

build/gds/umbar_input.gds build/gds/umbar_driver.gds: layout/stage.tcl

build/gds/umbar_core.gds: $(patsubst %,build/gds/%.gds,umbar_input umbar_gain umbar_driver umbar_bias)

# CROSSINGS, NOT IN CI
crossings: venv layout
	$(BIN)/python -m umbar.crossings

# LINEARITY, NOT IN CI
linearity: venv layout
	$(BIN)/python -m umbar.linearity $(LINEARITY_CORNERS)

# WHAT CI RUNS
test: venv
	$(BIN)/python -m pytest -q

# The configurations run side by side, because the tone bench holds four cores
# for most of the models run. -k lets every one finish after one fails, and each
# one's log is printed whole when it ends.
signoff: venv layout
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

check: test layout signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# DATASHEET, FROM THE LAST RUNS UNDER build/signoff
datasheet: venv
	$(BIN)/python -m umbar.datasheet

clean:
	rm -rf build
