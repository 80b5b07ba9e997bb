# Glenlo: build the logic, run the whole circuit at typical, and sign off
SYSTEM_PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# One virtual environment for make and CI; the bench scripts find it on PATH
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl model deps top test pytest signoff crossed layout layout-png extracted comparator-offset flow datasheet model-curves model-params model-points clean

all: top

deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/glenlo_sar.vvp

# Behavioural model for ngspice (OSDI); the model, logic and curve benches compile their own copy
model: build/model/glenlo.osdi

build/model/glenlo.osdi: model/glenlo.va
	mkdir -p build/model
	openvaf $< -o $@

build/rtl/glenlo_sar.vvp: rtl/glenlo_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Whole circuit at tt: TX search, switch to RX, RX search at -2 dBm
top: deps rtl extracted
	signoff sim signoff/glenlo.toml top_switch --corner tt

pytest: deps rtl
	$(PYTHON) -m pytest -q tests

# the benches simulate the core and the comparator as extracted from their layouts, so both are drawn
# and extracted first.
# Every configuration is run even after one fails, and the target fails if any did.
SIGNOFF_ALL = status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; test $$status = 0

signoff: deps rtl extracted
	@$(SIGNOFF_ALL)

# The unit tests run beside the sign-off, which starts at once, and their log is printed at the
# end; the target fails if either does
test: deps rtl extracted
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; ( $(SIGNOFF_ALL) ) || status=1; \
	wait $$tests || status=1; \
	echo "== unit tests (build/pytest.log)"; cat build/pytest.log; exit $$status

# Crossed corners, outside CI. make -j3 crossed runs three at a time and keeps
# every log, failed runs too, so remove build/crossed to run the set again
CROSSED_CONFIG := signoff/crossed/glenlo_crossed.toml
CROSSED_CORNERS := sf fs ss_bcs_rc ff_wcs_rc ff_hot_low ss_cold
CROSSED_BENCHES := sparams gain_code pout model comparator logic_cosim
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log))

crossed: deps rtl extracted
	$(MAKE) -k $(CROSSED_LOGS)

build/crossed/%.log: | build/rtl/glenlo_sar.vvp
	mkdir -p $(dir $@)
	signoff sim $(CROSSED_CONFIG) $(notdir $*) --corner $(notdir $(patsubst %/,%,$(dir $*))) -j 1 --out build/crossed/$* > $@ 2>&1 || { cat $@; exit 1; }
	cat $@

# Core and its cells, and the comparator, into build/layout, each on its own; needs the klayout
# module. make layout-png redraws the layout pictures under doc/ as well.
layout:
	$(PYTHON_EXE) layout/glenlo_core.py
	$(PYTHON_EXE) layout/glenlo_comparator.py

layout-png:
	$(PYTHON_EXE) layout/glenlo_core.py --png
	$(PYTHON_EXE) layout/glenlo_comparator.py --png

# The core's and the comparator's extracted netlists that the benches simulate: Magic's extraction
# by signoff, with each MOS's parallel fingers merged into one instance
extracted: layout
	for cell in glenlo_core glenlo_comparator glenlo_detector; do \
	  signoff extract signoff/extract/$$cell.toml $$cell && \
	  python3 layout/merge_parallel.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# The drawn comparator's input offset with no mismatch, extracted and schematic, at one corner
# (not part of CI): make comparator-offset CORNER=ss_hot
comparator-offset: deps layout
	signoff sim signoff/glenlo_comparator.toml comparator_offset --corner $(CORNER) -j 1 --out build/comparator_offset/$(CORNER)
	signoff sim signoff/glenlo_comparator.toml comparator_offset --corner $(CORNER) -j 1 --schematic --out build/comparator_offset/$(CORNER)_schematic

# OpenROAD flow of the logic into build/flow (signoff runs it as the bench flow)
flow:
	sh benches/flow.sh

# Model curves and the tt parameters from the model bench's fits in a finished sign-off run
# (not part of CI); model/glenlo_tt.inc is committed for the logic bench
model-curves:
	python3 benches/model_curves.py curves --run $(RUN)/spec/model --out build/model

model-params:
	python3 benches/model_curves.py params --run $(RUN)/spec/model $(if $(RUN_NAME),--name '$(RUN_NAME)')

# The model bench with the transistor points of codes 1 to 5 as well, at one corner (not part of CI)
CORNER ?= tt
model-points: deps rtl extracted
	signoff sim signoff/glenlo.toml model_points --corner $(CORNER)

# doc/datasheet.rst and its plots from a finished sign-off run and the model's curves in
# build/model (not part of CI). RUN_NAME names the run in the datasheet, for example
# RUN_NAME='.ci/run on a clean clone of commit abc1234'; DATASHEET_FLAGS=--no-model
# leaves the model out of a draft
RUN ?= build/signoff/glenlo
RUN_NAME ?=
DATASHEET_FLAGS ?=

datasheet: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py $(RUN) $(if $(RUN_NAME),--name '$(RUN_NAME)') $(DATASHEET_FLAGS)

clean:
	rm -rf build
