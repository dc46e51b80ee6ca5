# ----------------------------------------------------------------------------
# Makefile  Sign-off, tests and single bench runs of drago-rail
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= follow
CORNER  ?= tt

.PHONY: all signoff test meas-test sim lock clean

all: signoff

# whole buffer, every row at every corner
signoff:
	signoff run signoff/drago_rail.toml -v

# measurement tests, then every configuration
test: meas-test
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

meas-test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim:
	signoff sim signoff/drago_rail.toml $(BENCH) --corner $(CORNER)

lock:
	signoff lock

clean:
	rm -rf build
