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

build: build/tables/nfet_01v8.csv layout

build/tables/nfet_01v8.csv: sizing/sweep.py $(PACKAGES)
	$(PYTHON) sizing/sweep.py --out build/tables

tables: $(PACKAGES)
	$(PYTHON) sizing/sweep.py --out sizing/tables

# The GDS of the drawn core is built here and never committed, only its picture.

.PHONY: layout picture

layout: $(PACKAGES)
	$(PYTHON) layout/transconductor.py --out build/gds/transconductor.gds

picture: layout
	$(PYTHON) layout/render.py --gds build/gds/transconductor.gds --out doc/transconductor.png

# ----------------------------------------------------------------------------
# Main job: the filter at the typical corner
# ----------------------------------------------------------------------------

# The filter simulates the extracted core, so every target that runs a bench
# of the filter's configuration builds the core's GDS first.

sim: build
	$(SIGNOFF) sim $(MAIN) ac --corner $(TYPICAL)
	$(SIGNOFF) sim $(MAIN) transient --corner $(TYPICAL)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: build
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

headroom: build
	$(SIGNOFF) sim $(MAIN) headroom --corner ss_0c_1v62
	$(SIGNOFF) sim $(MAIN) headroom --corner ff_70c_1v98 --at vdd=1.62

# The cap_array deck has no supply, and signoff sim refuses a deck that never
# reads {vdd} over corners of two supplies, so it runs one crossing at a time.

CROSSINGS := ss_0c_1v98_high ff_70c_1v62_low ss_0c_1v62_low ff_70c_1v98_high \
             fs_0c_1v62_nom sf_70c_1v98_nom tt_0c_1v98_nom tt_70c_1v62_nom
BLOCKS    := unit_pair headroom attenuator transconductor bias_tree output_buffer
comma     := ,
space     := $(empty) $(empty)

.PHONY: crossings mismatch model-sweep datasheet thd-amplitude

crossings:
	$(SIGNOFF) sim crossings/crossings.toml $(BLOCKS) ac ac_tenth \
	    --corner $(subst $(space),$(comma),$(CROSSINGS)) -j 2 --out build/crossings/blocks
	@for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim crossings/crossings.toml cap_array --corner $$corner \
	        -j 2 --out build/crossings/cap_array/$$corner || exit 1; \
	done

mismatch:
	$(SIGNOFF) sim crossings/mismatch.toml ac --corner $(TYPICAL) \
	    --samples 30 -j 2 --out build/crossings/cutoff_tt
	$(SIGNOFF) sim crossings/mismatch.toml ac_tenth --corner $(TYPICAL) \
	    --samples 30 -j 2 --out build/crossings/cutoff_tenth_tt
	$(SIGNOFF) sim crossings/mismatch.toml offset --corner $(TYPICAL) \
	    --samples 30 -j 2 --out build/crossings/offset_tt
	$(SIGNOFF) sim crossings/mismatch.toml offset --corner ss_0c_1v62 \
	    --samples 30 -j 2 --out build/crossings/offset_ss
	$(SIGNOFF) sim crossings/mismatch.toml offset --corner ff_70c_1v98 \
	    --samples 30 -j 2 --out build/crossings/offset_ff

# The model's parameters come from its own block runs at each corner, so the
# sweep reads the parameter sets that those runs wrote.

MODEL_CORNERS := tt_27c_1v80,ss_0c_1v62,ff_70c_1v98

MODEL_RUN     := $(SIGNOFF) sim $(MAIN) model --corner $(MODEL_CORNERS) -j 3 --out build/model

model-sweep: build
	rm -rf build/model
	$(MODEL_RUN)
	$(PYTHON) -m geode.model_sweep --runs build/model/spec/model --out build/model-sweep \
	    --made-by "$(MODEL_RUN)"

# The transistor-level THD against amplitude, the check of the model's sweep.
# The thd row holds at 0.4 V only, so its misses at larger amplitudes are
# expected.  The target fails instead when a run printed no figure.

THD_AMPLITUDES := 0.4,0.6,0.8,1.0,1.1,1.2

thd-amplitude: build
	rm -rf build/thd-amplitude
	$(SIGNOFF) sim $(MAIN) thd --corner $(MODEL_CORNERS) --at amplitude=$(THD_AMPLITUDES) \
	    -j 2 --out build/thd-amplitude | tee build/thd-amplitude.log
	@test "$$(grep -c 'thd_pct=' build/thd-amplitude.log)" -eq 18 || \
	    { echo "thd-amplitude: a run printed no THD"; exit 1; }

# The datasheet is generated from the last whole `signoff run` of the filter
# and the core, and from the model sweep.

datasheet: layout
	$(PYTHON) -m geode.datasheet --signoff build/signoff/geode_lowpass \
	    --model build/model-sweep --out doc/datasheet.rst

clean:
	rm -rf build
