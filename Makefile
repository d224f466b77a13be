# ============================================================================
# Makefile   Build, simulate and sign off Geode-lowpass
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/geode_lowpass.toml
TYPICAL := tt_27c_1v80

.PHONY: all build tables sim test pytest signoff pending headroom clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
# The committed tables are compared with this fresh copy by `signoff run`.

build: build/tables/nfet_01v8.csv

build/tables/nfet_01v8.csv: sizing/sweep.py
	$(PYTHON) sizing/sweep.py --out build/tables

tables:
	$(PYTHON) sizing/sweep.py --out sizing/tables

# ----------------------------------------------------------------------------
# Main job: the filter at the typical corner
# ----------------------------------------------------------------------------

sim:
	$(SIGNOFF) sim $(MAIN) ac --corner $(TYPICAL)
	$(SIGNOFF) sim $(MAIN) transient --corner $(TYPICAL)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

headroom:
	$(SIGNOFF) sim $(MAIN) headroom --corner ss_0c_1v62
	$(SIGNOFF) sim $(MAIN) headroom --corner ff_70c_1v98 --at vdd=1.62

clean:
	rm -rf build
