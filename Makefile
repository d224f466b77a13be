# ============================================================================
# Makefile   Build, simulate and sign off Geode-lowpass
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/geode_lowpass.toml
TYPICAL := tt_27c_1v80
DRAWN   := transconductor cap_array output_buffer bias_tree
GDS     := $(DRAWN:%=build/gds/%.gds)

.PHONY: all build tables sim test pytest antenna implants signoff pending headroom clean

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

build: build/tables/nfet_01v8.csv $(GDS)

build/tables/nfet_01v8.csv: sizing/sweep.py $(PACKAGES)
	$(PYTHON) sizing/sweep.py --out build/tables

tables: $(PACKAGES)
	$(PYTHON) sizing/sweep.py --out sizing/tables

# The GDS of every drawn block is built here and never committed, only its
# picture.  Each block has a script of its own, layout/BLOCK.py.  The macro
# places the leaves' GDS by reference, so it is drawn after them, and its
# LEF is written from its GDS by Magic.

.PHONY: layout picture lef

MACRO     := geode_lowpass
MACRO_GDS := build/gds/$(MACRO).gds
MACRO_LEF := build/lef/$(MACRO).lef
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: $(MACRO_GDS) $(MACRO_LEF)

# `make layout` always draws the leaves, as the planted faults' builds
# need.  The macro is left to its file rule, which redraws it after them, so
# that a leaf's fault that the assembly cannot join does not stop the build
# of a configuration that reads the leaves alone.  The other targets take
# the GDS as a file, remade only when its script or a leaf changes, so that
# no target rewrites it under a run that is reading it.

layout: $(PACKAGES)
	@for block in $(DRAWN); do \
	    $(PYTHON) layout/$$block.py --out build/gds/$$block.gds || exit 1; \
	done

$(GDS): build/gds/%.gds: layout/%.py layout/drawing.py $(PACKAGES)
	$(PYTHON) layout/$*.py --out $@

$(MACRO_GDS): layout/$(MACRO).py layout/drawing.py $(GDS) $(PACKAGES)
	$(PYTHON) layout/$(MACRO).py --out $@

# Magic ends without an error status when its script stops, so the LEF is
# taken only when its last macro line was written.

lef: $(MACRO_LEF)

$(MACRO_LEF): $(MACRO_GDS) layout/lef.tcl
	@mkdir -p $(@D) && rm -f $@ $@.magic
	MACRO_GDS=$(MACRO_GDS) MACRO_LEF=$@.magic magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/lef.tcl < /dev/null > build/lef/$(MACRO).log 2>&1
	@grep -q "^END $(MACRO)" $@.magic || { echo "lef: Magic wrote no LEF, see build/lef/$(MACRO).log"; exit 1; }
	@{ echo "# $(MACRO).lef, generated from its GDS by layout/lef.tcl (make lef); do not edit"; \
	   cat $@.magic; } > $@ && rm -f $@.magic

picture: $(GDS) $(MACRO_GDS)
	@for block in $(DRAWN) $(MACRO); do \
	    $(PYTHON) layout/render.py --gds build/gds/$$block.gds --out doc/$$block.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Main job: the filter at the typical corner
# ----------------------------------------------------------------------------

# The filter simulates the extracted blocks, so every target that runs a
# bench of the filter's configuration builds their GDS first.

sim: build
	$(SIGNOFF) sim $(MAIN) ac --corner $(TYPICAL)
	$(SIGNOFF) sim $(MAIN) transient --corner $(TYPICAL)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest
	@status=0; $(MAKE) --no-print-directory antenna || status=1; \
	$(MAKE) --no-print-directory implants || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: build
	$(PYTHON) -m pytest -q tests

# The sign-off runs no antenna rules, so the kit's rules run here, by Magic,
# on every drawn cell and on the macro.

ANTENNA := $(DRAWN) $(MACRO)

antenna: $(ANTENNA:%=build/gds/%.gds)
	@status=0; for block in $(ANTENNA); do \
	    $(PYTHON) layout/antenna.py --gds build/gds/$$block.gds --cell $$block || status=1; \
	done; exit $$status

# The kit's KLayout deck that the sign-off runs has no rule of implant
# enclosure (nsd.5a, psd.5a), so layout/implants.py runs it here, by
# KLayout, on every drawn cell that holds diffusion or tap and on the macro.
# The capacitor array holds MIM capacitors alone.

IMPLANTS := $(filter-out cap_array,$(DRAWN)) $(MACRO)

implants: $(IMPLANTS:%=build/gds/%.gds) $(PACKAGES)
	@status=0; for block in $(IMPLANTS); do \
	    $(PYTHON) layout/implants.py --gds build/gds/$$block.gds --cell $$block || status=1; \
	done; exit $$status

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


# Every recorded run starts from an empty folder and leaves run.txt in it:
# the commit, the files that the run simulates with the count of local
# changes among them, each command once it has ended, and a last line
# "complete".  `signoff sim` empties its own --out folder, so each command
# writes below the record.  The datasheet reads no run without that line.

RECORDED := ip benches layout crossings signoff/geode_lowpass.toml \
            signoff/geode_lowpass.limits.toml geode/post.py geode/measure.py

record_start = rm -rf $(1) && mkdir -p $(1) && \
    { echo "commit $$(git rev-parse --short=7 HEAD)"; \
      echo "folder $(1)"; \
      echo "inputs $(or $(2),$(RECORDED))"; \
      echo "changed $$(git status --porcelain -- $(or $(2),$(RECORDED)) | wc -l)"; } > $(1)/run.txt
record_sim   = $(SIGNOFF) sim $(2) && echo "run signoff sim $(2)" >> $(1)/run.txt
record_end   = echo "complete" >> $(1)/run.txt

CROSSINGS := ss_0c_1v98_high ff_70c_1v62_low ss_0c_1v62_low ff_70c_1v98_high \
             fs_0c_1v62_nom sf_70c_1v98_nom tt_0c_1v98_nom tt_70c_1v62_nom
BLOCKS    := unit_pair headroom attenuator transconductor bias_tree output_buffer cap_array
JOBS      ?= 2
comma     := ,
space     := $(empty) $(empty)

# BW = 11 doubles every current but the tree's reference leg, which leaves
# the least headroom of the four settings, so the filter's ac and THD
# benches and the headroom bench are run there as well.  Every deck of that
# command reads the mode inputs as the parameters bw1 and bw0.  The headroom
# bench's 0.1 V bound is the BW = 10 design's and is missed at BW = 11 at
# full scale on the hot low-supply crossings, so the exit status of that
# command is not taken.  The target fails instead when a run of it printed
# no summary line, or when an ac, ac_tenth or thd run printed no figure.

CROSSING_LIST := $(subst $(space),$(comma),$(strip $(CROSSINGS)))
BW11_BENCHES  := headroom ac ac_tenth thd
BW11_RUN      := crossings/crossings.toml $(BW11_BENCHES) --corner $(CROSSING_LIST) \
                 --at bw0=1 -j $(JOBS) --out build/crossings/bw11
BW11_COUNT    := $(words $(CROSSINGS))

.PHONY: crossings mismatch model-sweep datasheet thd-amplitude keep

# The headroom bench at the two corners of least headroom, the low supply
# with slow and with fast transistors.

headroom: $(GDS)
	$(call record_start,build/headroom)
	$(call record_sim,build/headroom,$(MAIN) headroom --corner ss_0c_1v62 --out build/headroom/ss)
	$(call record_sim,build/headroom,$(MAIN) headroom --corner ff_70c_1v98 --at vdd=1.62 --out build/headroom/ff)
	$(call record_end,build/headroom)

crossings: $(GDS)
	$(call record_start,build/crossings)
	$(call record_sim,build/crossings,crossings/crossings.toml $(BLOCKS) ac ac_tenth \
	    --corner $(CROSSING_LIST) -j $(JOBS) --out build/crossings/blocks)
	-$(SIGNOFF) sim $(BW11_RUN) > build/crossings/bw11.log 2>&1
	@cat build/crossings/bw11.log
	@for bench in $(BW11_BENCHES); do \
	    test "$$(grep -c "^$$bench [a-z0-9_]* bw0=1[.0]*: " build/crossings/bw11.log)" -eq $(BW11_COUNT) || \
	        { echo "crossings: a $$bench run at BW = 11 printed no summary"; exit 1; }; \
	done
	@for pair in ac:cutoff_hz ac_tenth:cutoff_hz thd:thd_pct; do \
	    bench=$${pair%%:*}; figure=$${pair#*:}; \
	    test "$$(grep -c "^$$bench [a-z0-9_]* bw0=1[.0]*: .*$$figure=" build/crossings/bw11.log)" \
	        -eq $(BW11_COUNT) || { echo "crossings: a $$bench run at BW = 11 printed no $$figure"; exit 1; }; \
	done
	echo "run signoff sim $(BW11_RUN)" >> build/crossings/run.txt
	$(call record_end,build/crossings)

# A shorter trial of either run can be made with, for example,
# `make mismatch MISMATCH_SAMPLES=3` or `make crossings CROSSINGS=tt_0c_1v98_nom`.
# Its record names what it ran, and the datasheet takes it only as a draft.

MISMATCH_SAMPLES := 30

mismatch: $(GDS)
	$(call record_start,build/mismatch)
	$(call record_sim,build/mismatch,crossings/mismatch.toml ac --corner $(TYPICAL) \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/cutoff_tt)
	$(call record_sim,build/mismatch,crossings/mismatch.toml ac_tenth --corner $(TYPICAL) \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/cutoff_tenth_tt)
	$(call record_sim,build/mismatch,crossings/mismatch.toml offset --corner $(TYPICAL) \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/offset_tt)
	$(call record_sim,build/mismatch,crossings/mismatch.toml offset --corner ss_0c_1v62 \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/offset_ss)
	$(call record_sim,build/mismatch,crossings/mismatch.toml offset --corner ff_70c_1v98 \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/offset_ff)
	$(call record_end,build/mismatch)

# The model's parameters come from its own block runs at each corner and
# bandwidth setting, so the sweep reads the parameter sets that those runs
# wrote.  The sign-off runs the same bench at BW = 10 alone.

MODEL_CORNERS    := tt_27c_1v80,ss_0c_1v62,ff_70c_1v98
MODEL_BANDWIDTHS := 00,01,10,11

MODEL_INPUTS  := $(sort $(RECORDED) $(filter-out geode/datasheet.py geode/plots.py geode/keep.py,$(wildcard geode/*.py)))
MODEL_SIM     := $(MAIN) model --corner $(MODEL_CORNERS) -j 3 --out build/model-sweep/model
MODEL_RUN     := MODEL_BANDWIDTHS=$(MODEL_BANDWIDTHS) $(SIGNOFF) sim $(MODEL_SIM)

model-sweep: build
	$(call record_start,build/model-sweep,$(MODEL_INPUTS))
	$(MODEL_RUN)
	$(PYTHON) -m geode.model_sweep --runs build/model-sweep/model/spec/model --out build/model-sweep \
	    --made-by "$(MODEL_RUN)"
	echo "run signoff sim $(MODEL_SIM)" >> build/model-sweep/run.txt
	$(call record_end,build/model-sweep)

# The model tests read the bench's parameter set of the typical corner at
# BW = 10, written with the hash of every file it depends on (the list is
# geode/model_case.py's).  A test fails when one of them has changed.

.PHONY: model-parameters

MODEL_CASE_RUN := $(SIGNOFF) sim $(MAIN) model --corner $(TYPICAL) --out build/model-parameters

model-parameters: build
	rm -rf build/model-parameters
	$(MODEL_CASE_RUN)
	$(PYTHON) -m geode.model_case --run build/model-parameters/spec/model/$(TYPICAL) \
	    --made-by "$(MODEL_CASE_RUN)" --out tests/cases/model_parameters.json

# The transistor-level THD against amplitude, the check of the model's sweep.
# The thd row holds at 0.4 V only, so its misses at larger amplitudes are
# expected and the exit status of signoff sim is not taken.  The target fails
# instead when a run printed no figure.

THD_AMPLITUDES := 0.4,0.6,0.8,1.0,1.1,1.2
THD_RUN        := $(MAIN) thd --corner $(MODEL_CORNERS) --at amplitude=$(THD_AMPLITUDES) \
                  -j $(JOBS) --out build/thd-amplitude/thd
THD_POINTS     := $(words $(foreach corner,$(subst $(comma),$(space),$(MODEL_CORNERS)), \
                      $(subst $(comma),$(space),$(THD_AMPLITUDES))))

thd-amplitude: build
	$(call record_start,build/thd-amplitude)
	$(SIGNOFF) sim $(THD_RUN) | tee build/thd-amplitude/log.txt
	@test "$$(grep -c 'thd_pct=' build/thd-amplitude/log.txt)" -eq $(THD_POINTS) || \
	    { echo "thd-amplitude: a run printed no THD"; exit 1; }
	echo "run signoff sim $(THD_RUN)" >> build/thd-amplitude/run.txt
	$(call record_end,build/thd-amplitude)

# The small outputs of every finished run are kept in the tracked folder
# runs/ (geode/keep.py): records, tables, values, the model's tables and the
# sign-off reports, with netlists cut to their cell lists and logs to their
# printed figures.  Run the targets above and a whole `make signoff`, then
# `make keep`, and commit runs/ before `make datasheet`.

KEPT_RUNS := build/crossings build/mismatch build/thd-amplitude build/model-sweep build/headroom \
             $(CONFIGS:signoff/%.toml=build/signoff/%)

keep:
	$(PYTHON) -m geode.keep --out runs $(KEPT_RUNS)

# The datasheet is generated from runs/: the last whole `signoff run` of the
# filter and of every drawn block, the model sweep and the recorded runs
# above.  Only the curves of its plots are read from the filter's run under
# build/, which must be the run that runs/ keeps.  It runs none of them, and
# stops with the name of the first one that is missing.

datasheet: $(GDS)
	$(PYTHON) -m geode.datasheet --signoff runs/signoff/geode_lowpass --curves build/signoff/geode_lowpass \
	    --blocks runs/signoff --gds build/gds --pictures doc --model runs/model-sweep \
	    --mismatch runs/mismatch --crossings runs/crossings \
	    --thd-amplitude runs/thd-amplitude --out doc/datasheet.rst

clean:
	rm -rf build
