# trugate-mux build

SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(LEAVES))

.PHONY: all netlists python mux check code-sweep clean

PYTHON_ENV := $(BUILD)/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(PYTHON_ENV)/bin:$(PATH)

all: netlists python

netlists: $(NETLISTS)

# Netlist one leaf cell
# The leaf is placed once in a small top schematic, so that xschem writes its .subckt line with the
# parameters of its symbol; only that subcircuit is kept.
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym | $(HOME)/.xschem
	@mkdir -p $(BUILD)/wrap $(@D)
	{ printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $*; \
	  awk '/^B 5/ {match($$0, /name=[^ }]+/); printf "C {iopin.sym} %g %g 0 0 {name=p%d lab=%s}\n", ($$3+$$5)/2, ($$4+$$6)/2, NR, substr($$0, RSTART+5, RLENGTH-5)}' xschem/$*.sym; \
	} > $(BUILD)/wrap/$*_top.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -l $(BUILD)/wrap/$*.log -o $(BUILD)/wrap $(BUILD)/wrap/$*_top.sch
	awk '/^\.subckt /{on=1} on{print} /^\.ends/{on=0}' $(BUILD)/wrap/$*_top.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

$(HOME)/.xschem:
	mkdir -p $@

# Pinned Python packages, beside those of the system
python: $(PYTHON_ENV)/.done

$(PYTHON_ENV)/.done: requirements.txt
	python3 -m venv --system-site-packages $(PYTHON_ENV)
	$(PYTHON_ENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# Whole mux at the typical corner
mux: all
	signoff sim signoff/trugate_mux.toml mux --corner tt

# Tests of the measurement scripts, then every sign-off configuration
# One run a core: on this 8-core machine the transition bench at tt took 153 s alone, 192 s each with four
# side by side and 235 s each with eight (signoff sim at c8ceb8c), so eight at a time finish about 1.6 times
# as many runs an hour as four, each at about 1.2 times the CPU time.
SIGNOFF_JOBS ?= $(shell nproc)
check: all layout
	python -m pytest -q tests
	for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# Replica V_GS at every DAC code, beside the calibrated code, at the slow and fast corners
code-sweep: all
	signoff sim signoff/trugate_mux.toml code_sweep mux --corner ss_cold,ss_hot,ff_hot,ff_cold,tt

# Specification rows at the crossings that the sign-off corners leave out, for doc/crossings.rst.
# They gate nothing, so check does not call this.
.PHONY: crossings

crossings: all layout
	python3 benches/crossings.py

# Datasheet table and plots from the last sign-off run of trugate_mux, made at RUN_COMMIT
.PHONY: datasheet
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: python
	python doc/datasheet.py $(BUILD)/signoff/trugate_mux $(RUN_COMMIT)

# Model records for doc/model_records.rst: R_on at fine steps at every corner, V_GS over temperature at the
# hold code, and the model bench at every corner. They gate nothing, so check does not call this.
.PHONY: model-records

MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

model-records: all layout
	signoff sim signoff/trugate_mux.toml model --corner $(MODEL_CORNERS) -j 2 --out $(BUILD)/signoff/model_records
	signoff sim signoff/trugate_mux.toml model_sweep --corner $(MODEL_CORNERS) -j 2 --out $(BUILD)/signoff/model_ron
	signoff sim signoff/trugate_mux.toml model_sweep --corner tt,ss_hot,ff_hot --at temp=-20,0,27,55,85 -j 2 \
	  --out $(BUILD)/signoff/model_temperature
	$(PYTHON_ENV)/bin/python doc/model_records.py $(BUILD)/signoff/model_ron $(BUILD)/signoff/model_temperature \
	  $(BUILD)/signoff/model_records $$(git rev-parse --short HEAD)

clean:
	rm -rf $(BUILD)

include rtl/rules.mk

# Drawn channel core: the GDS from its Magic script and the leaf netlists that LVS matches it against
LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: netlists $(LAYOUT_DIR)/analog_switch.gds

# Magic reports a Tcl error and goes on to read its empty input, so only the GDS shows success
$(LAYOUT_DIR)/analog_switch.gds: layout/analog_switch.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > analog_switch.log 2>&1
	@test -s $@ || { tail -n 20 $(@D)/analog_switch.log; exit 1; }
	@grep -E '^(well|analog_switch:)' $(@D)/analog_switch.log

# The isolated wells' junction capacitance, which no extraction carries, added to the extracted channel
# for the stress bench at the cold corners. It gates nothing, so check does not call this. The script
# reads the GDS with KLayout's Python module, which the pinned packages do not hold.
.PHONY: well-caps
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
WELL_CAPS_RUNS ?= $(BUILD)/signoff/well_caps

well-caps: all layout
	@test -n "$(KLAYOUT_PYTHON)" || { echo "well-caps: set KLAYOUT_PYTHON to a Python with klayout"; exit 1; }
	$(KLAYOUT_PYTHON) benches/well_caps.py --out $(WELL_CAPS_RUNS)

# The two mismatch rows at the fast corners, for doc/mismatch_corners.rst; signoff holds them at tt only,
# so check does not call this. signoff exits 1 on a missed row as on a failed run, so the record's
# generator checks that every sample ran.
.PHONY: mismatch-corners
MISMATCH_RUNS ?= $(BUILD)/signoff/mismatch_corners
MISMATCH_CORNERS := ff_hot ff_cold

mismatch-corners: all layout
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/trugate_mux.toml vgs --corner $$corner --samples 20 -j 2 --out $(MISMATCH_RUNS)/$$corner \
	    || echo "mismatch-corners: signoff sim exited $$? at $$corner"; \
	done
	$(PYTHON_ENV)/bin/python doc/mismatch_corners.py $$(git rev-parse --short HEAD) $(addprefix $(MISMATCH_RUNS)/,$(MISMATCH_CORNERS))

# The wait before EN after power-up, for the Operation section of the README and the datasheet: the
# search's code at the corner whose bias settles slowest, from settled supplies and with EN the given
# waits after every supply and IBIAS ramp together from zero. No row names the bench, so check does not
# call this; make -j 2 enable-wait runs the two parts side by side.
.PHONY: enable-wait enable-wait-settled enable-wait-ramp
ENABLE_WAIT_RUNS ?= $(BUILD)/signoff/enable_wait
ENABLE_WAIT_CORNER ?= ss_cold
ENABLE_WAITS ?= 500u,525u

enable-wait: enable-wait-settled enable-wait-ramp

enable-wait-settled: all layout
	signoff sim signoff/trugate_mux.toml enable_wait --corner $(ENABLE_WAIT_CORNER) --at settled=1 \
	  --out $(ENABLE_WAIT_RUNS)/settled

enable-wait-ramp: all layout
	signoff sim signoff/trugate_mux.toml enable_wait --corner $(ENABLE_WAIT_CORNER) --at wait=$(ENABLE_WAITS) \
	  -j 2 --out $(ENABLE_WAIT_RUNS)/ramp

# Coupling of the drawn channel's swinging nodes to G, S, B and BP, from the last sign-off run's extraction
.PHONY: couplings

couplings:
	python3 layout/couplings.py $(BUILD)/signoff/trugate_mux/netlists/analog_switch.spice
