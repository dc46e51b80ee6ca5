# ----------------------------------------------------------------------------
# Makefile  Sign-off, tests and single bench runs of drago-rail
# ----------------------------------------------------------------------------

PYTHON     ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH      ?= follow
CORNER     ?= tt
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := build/layout/input_stage.gds build/layout/divider.gds
MATPLOTLIB := 3.11.2
TOOLS      := magic ngspice netgen klayout openvaf signoff $(firstword $(PYTHON))

.PHONY: all signoff layout test meas-test sim crossings datasheet lock clean
.PHONY: check-kit check-layout check-tools check-signoff check-python

all: signoff

# both versions of the buffer, every row at every corner
signoff: check-tools layout
	signoff run signoff/drago_rail.toml -v
	signoff run signoff/drago_rail_g2.toml -v

# drawn input stage and divider, each from its Magic script
layout: check-layout
	rm -f $(LAYOUT)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_stage.tcl < /dev/null > build/layout/magic.log 2>&1
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/divider.tcl < /dev/null >> build/layout/magic.log 2>&1
	for gds in $(LAYOUT); do test -s $$gds || { cat build/layout/magic.log; exit 1; }; done
	@grep " bbox um:" build/layout/magic.log

# measurement tests, then every configuration
test: check-tools layout meas-test
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

meas-test: check-python
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim: check-tools layout
	signoff sim signoff/drago_rail.toml $(BENCH) --corner $(CORNER)

# every bench at every range crossing, into doc/crossings.rst
crossings: check-tools layout
	$(PYTHON) crossings/record.py --view $(or $(VIEW),schematic) $(if $(JOBS),-j $(JOBS))

# sign-off of both versions and their drawn blocks, the datasheet's bench runs,
# plots and doc/datasheet.rst.
# Not part of CI, so matplotlib is installed here alone. SIGNOFF OPEN exits 0
# and goes on, while FAIL and ERROR stop the target.
datasheet: check-tools layout
	$(PYTHON) -m pip install --quiet matplotlib==$(MATPLOTLIB)
	signoff run signoff/drago_rail.toml
	signoff run signoff/input_stage.toml
	signoff run signoff/drago_rail_g2.toml
	signoff run signoff/divider.toml
	$(PYTHON) -m meas.datasheet
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/datasheet.py

lock: check-signoff
	signoff lock

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
# Each check stops make with one line before a tool runs, because Magic
# without its rc file prints hundreds of lines that hide the cause.
on-path = missing=$$(for tool in $(1); do command -v $$tool > /dev/null || printf ' %s' $$tool; done); \
	test -z "$$missing" || { echo "missing from PATH:$$missing" >&2; exit 1; }

# PDK_ROOT and its sky130A
check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A ($(MAGICRC) is missing)" >&2; exit 1; }

# tools on PATH
check-layout: check-kit
	@$(call on-path,magic)

check-tools: check-kit
	@$(call on-path,$(TOOLS))

check-signoff:
	@$(call on-path,signoff)

check-python:
	@$(call on-path,$(firstword $(PYTHON)))
