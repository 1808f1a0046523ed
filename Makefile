# icdualrail

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

BODY ?= vbn
BODIES := vbn tied
BUILD ?= build
PYTHON ?= python3
VENV ?= .venv
STAGE := scripts/stage

# run the package from this tree, also in signoff's copies of it
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python

# kit and the Python that carries the klayout module for the kit's run_drc.py
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

# routed block of each library, run through the flow scripts from this folder
export FLOW_HOME ?= /opt/orfs/flow
BLOCK = $(BUILD)/block/$(BODY)
BLOCK_FINAL := $(BLOCK)/results/ihp-sg13g2/icdr_adder/base/6_final
ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK)/config.mk

CORNERS := typ,slow

.PHONY: all library-views venv rules build lib specify library views block block-merge block-timing block-check baseline ring-check pictures check test unit-test rule-drc-test pin-access signoff signoff-vbn signoff-rbb signoff-tied areas sizing pending clean each

# every library: vbn, then tied
all:
	for body in $(BODIES); do $(MAKE) --no-print-directory library-views BODY=$$body; done

library-views: build lib specify library views

# one target for each library in turn, as in make each TARGET=block
each:
	for body in $(BODIES); do $(MAKE) --no-print-directory $(TARGET) BODY=$$body; done

# virtual environment with the package and its test tools
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/installed

# rule table from the kit's DRC deck
rules: venv
	$(PY) rules/generate.py

# every view of the library into the build folder
build: venv
	$(PY) -m icdualrail.cli build --body $(BODY) --out $(BUILD)

# Liberty at each corner and each end of the body-bias range, from ngspice runs on the netlists that
# signoff extracts, all in one pool of runs; the tied library has no body bias
BIAS_ENDS_vbn := 0,-0.4
BIAS_ENDS_tied := 0
BIAS_ENDS ?= $(BIAS_ENDS_$(BODY))
lib:
	$(PY) -m icdualrail.cli lib $(BUILD) --library --corner $(CORNERS) --vbn $(BIAS_ENDS) --body $(BODY) --out $(BUILD)/$(BODY)/lib

# Verilog models with specify delays from the typical Liberty
specify:
	$(PY) -m icdualrail.cli specify $(BUILD) --library --body $(BODY) --lib $(BUILD)/$(BODY)/lib/icdr_$(BODY)_typ.lib

# routed block from the built library
block:
	rm -rf $(BLOCK)
	$(PY) -m icdualrail.cli block $(BUILD) --body $(BODY) --out $(BLOCK)
	$(ORFS) finish

# the block's GDS merged again with its cells as now built, for a fault in a cell's layout only
block-merge:
	for gds in $(BLOCK)/platform/gds/*.gds; do cp $(BUILD)/$(BODY)/gds/$$(basename $$gds) $$gds; done
	$(ORFS) do-gds

# static timing of the routed block from its SPEF at every corner and bias end of the library,
# with paths through complement carry rails; each must meet the stated clock of the flow's SDC
THROUGH := carry_n[1] carry_n[10] carry_n[19]
block-timing:
	for label in $(LIBERTY_LABELS); do \
	    echo "block-timing: $(BODY) at $$label"; \
	    LIBERTY=$(BUILD)/$(BODY)/lib/icdr_$(BODY)_$$label.lib NETLIST=$(BLOCK_FINAL).v SPEF=$(BLOCK_FINAL).spef \
	        SDC=$(BLOCK_FINAL).sdc DESIGN=icdr_adder THROUGH='$(THROUGH)' \
	        sta -no_init -no_splash -exit block/timing.tcl | tee $(BLOCK)/timing_$$label.txt; \
	done

# the same adder in kit cells through the kit's own ihp-sg13g2 platform, timed and summed up beside
# the library's block when LIBRARY_BLOCK holds one; outside CI
BASELINE = $(BUILD)/baseline
LIBRARY_BLOCK ?= $(BUILD)/block/vbn
baseline:
	rm -rf $(BASELINE)
	$(PY) -m icdualrail.baseline write --out $(BASELINE)
	$(STAGE) baseline-flow $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BASELINE)/config.mk finish
	$(PY) -m icdualrail.baseline summary --work $(BASELINE) --library-block $(LIBRARY_BLOCK) --out $(BASELINE)/summary.txt

# the routed netlist against the generator's, and the flow's repair moves and its hold on the clock
block-check:
	$(PY) -m icdualrail.netcompare $(BLOCK)/icdr_adder.v $(BLOCK_FINAL).v --lib $(BUILD)/$(BODY)/lib/icdr_$(BODY)_slow.lib
	$(PY) -m icdualrail.flowcheck $(BLOCK)

ring-check:
	$(PY) -m icdualrail.cli ring $(BLOCK_FINAL).gds $(BLOCK_FINAL).def --body $(BODY)

# pictures of the routed block and the logic cells
pictures:
	mkdir -p $(BUILD)/pictures
	$(KLAYOUT_PYTHON) scripts/pictures.py $(BUILD)/pictures $(BLOCK_FINAL).gds $(BUILD)/$(BODY)/gds/*.gds

# the library's own views, staged apart from any cell that a user built into the same folder; the
# rebuilt check compares the committed views with these
LIBRARY = $(BUILD)/library/$(BODY)
LIBERTY_LABELS_vbn := typ slow typ_rbb slow_rbb
LIBERTY_LABELS_tied := typ slow
LIBERTY_LABELS = $(LIBERTY_LABELS_$(BODY))
library:
	rm -rf $(LIBRARY)
	mkdir -p $(LIBRARY)/cdl $(LIBRARY)/lef $(LIBRARY)/verilog $(LIBRARY)/lib
	cells="$$($(PY) -c 'from icdualrail.library import names; print(*names("$(BODY)"))')"; \
	for cell in $$cells; do \
	    cp $(BUILD)/$(BODY)/cdl/$$cell.cdl $(LIBRARY)/cdl/; \
	    cp $(BUILD)/$(BODY)/lef/$$cell.lef $(LIBRARY)/lef/; \
	    cp $(BUILD)/$(BODY)/verilog/$$cell.v $(LIBRARY)/verilog/; \
	done
	cp $(BUILD)/$(BODY)/lef/icdr_$(BODY)_site.lef $(LIBRARY)/lef/
	for label in $(LIBERTY_LABELS); do cp $(BUILD)/$(BODY)/lib/icdr_$(BODY)_$$label.lib $(LIBRARY)/lib/; done

# committed views, equal to the staged ones
views:
	for kind in cdl lef verilog lib; do \
	    mkdir -p $$kind/$(BODY); \
	    rm -f $$kind/$(BODY)/*; \
	    cp $(LIBRARY)/$$kind/* $$kind/$(BODY)/; \
	done

unit-test: venv
	$(PY) -m pytest -v -s --ignore=tests/test_rule_drc.py

rule-drc-test: venv
	$(PY) -m pytest -v -s tests/test_rule_drc.py

test: unit-test rule-drc-test

# pin access of every signal pin of the built library
pin-access: build
	$(PY) -m icdualrail.pinaccess --build $(BUILD) --body $(BODY)

# own checks on the build, then signoff on each configuration, whose verdict line comes last
FINAL = block/$(1)/results/ihp-sg13g2/icdr_adder/base/6_final
signoff: signoff-vbn signoff-rbb signoff-tied

signoff-vbn:
	$(PY) -m icdualrail.cli check $(BUILD) --body vbn --config signoff/icdualrail.toml --block $(BUILD)/$(call FINAL,vbn)

signoff-rbb:
	$(PY) -m icdualrail.cli check $(BUILD) --body vbn --config signoff/icdualrail_rbb.toml --block $(BUILD)/$(call FINAL,vbn)

signoff-tied:
	$(PY) -m icdualrail.cli check $(BUILD) --body tied --config signoff/icdualrail_tied.toml --block $(BUILD)/$(call FINAL,tied)

check:
	$(STAGE) install $(MAKE) --no-print-directory venv
	$(STAGE) build $(MAKE) --no-print-directory each TARGET=build
	$(STAGE) characterisation $(MAKE) --no-print-directory each TARGET="lib specify library"
	$(STAGE) block $(MAKE) --no-print-directory each TARGET=block
	$(STAGE) block-checks $(MAKE) --no-print-directory each TARGET="block-check block-timing"
	$(STAGE) unit-tests $(MAKE) --no-print-directory unit-test
	$(STAGE) rule-table-drc $(MAKE) --no-print-directory rule-drc-test
	$(STAGE) signoff-vbn $(MAKE) --no-print-directory signoff-vbn
	$(STAGE) signoff-rbb $(MAKE) --no-print-directory signoff-rbb
	$(STAGE) signoff-tied $(MAKE) --no-print-directory signoff-tied

# cell areas of both libraries against the nearest kit cells, from the committed LEF
areas: venv
	$(PY) scripts/areas.py --lef lef/vbn --lef lef/tied

# sweep of the DCVSL device widths on extracted layouts at typ, and the widths of each drive; outside CI
sizing: venv
	$(PY) -m icdualrail.sizing --out $(BUILD)/sizing

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
