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
# Python packages
# ----------------------------------------------------------------------------
# Installed once per clone from the pinned list, so that a machine with only
# the PDK, ngspice and signoff can run every target.

PACKAGES := build/packages.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
# The committed tables are compared with this fresh copy by `signoff run`.

build: build/tables/nfet_01v8.csv

build/tables/nfet_01v8.csv: sizing/sweep.py $(PACKAGES)
	$(PYTHON) sizing/sweep.py --out build/tables

tables: $(PACKAGES)
	$(PYTHON) sizing/sweep.py --out sizing/tables

# ----------------------------------------------------------------------------
# Main job: the filter at the typical corner
# ----------------------------------------------------------------------------

sim: $(PACKAGES)
	$(SIGNOFF) sim $(MAIN) ac --corner $(TYPICAL)
	$(SIGNOFF) sim $(MAIN) transient --corner $(TYPICAL)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: $(PACKAGES)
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
