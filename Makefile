# ----------------------------------------------------------------------------
# Makefile  Sign-off, tests and single bench runs of drago-rail
# ----------------------------------------------------------------------------

PYTHON     ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH      ?= follow
CORNER     ?= tt
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := build/layout/input_stage.gds
MATPLOTLIB := 3.11.2

.PHONY: all signoff layout test meas-test sim crossings datasheet lock clean

all: signoff

# whole buffer, every row at every corner
signoff: layout
	signoff run signoff/drago_rail.toml -v

# drawn input stage, from its Magic script
layout:
	rm -f $(LAYOUT)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_stage.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $(LAYOUT) || { cat build/layout/magic.log; exit 1; }
	@grep "input_stage bbox" build/layout/magic.log

# measurement tests, then every configuration
test: layout meas-test
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

meas-test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim: layout
	signoff sim signoff/drago_rail.toml $(BENCH) --corner $(CORNER)

# every bench at every range crossing, into doc/crossings.rst
crossings:
	$(PYTHON) crossings/record.py --view $(or $(VIEW),schematic) $(if $(JOBS),-j $(JOBS))

# whole sign-off, the datasheet's bench runs, plots and doc/datasheet.rst.
# Not part of CI, so matplotlib is installed here alone. SIGNOFF OPEN exits 0
# and goes on, while FAIL and ERROR stop the target.
datasheet: layout
	$(PYTHON) -m pip install --quiet matplotlib==$(MATPLOTLIB)
	signoff run signoff/drago_rail.toml
	signoff run signoff/input_stage.toml
	$(PYTHON) -m meas.datasheet
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/datasheet.py

lock:
	signoff lock

clean:
	rm -rf build
