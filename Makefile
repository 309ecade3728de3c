# SWEPT: one rule per product, stamp files for set-up, variables first.
SHELL      := /bin/bash
SWEPT      := bin/swept
TCLSH      ?= tclsh
BUILD      ?= build
WORK       ?= $(or $(SWEPT_WORK),$(HOME)/.cache/swept)
JOBS       ?= $(shell nproc)
FLAVOURS   := R L SL
CORNER_TAG := TT_0p70V_25C
SHARED_REFS ?= ../shared/refs

export SWEPT_WORK := $(WORK)
export SWEPT_JOBS := $(JOBS)
export TMPDIR     := /tmp

.PHONY: all lib test samples report-full bench refs deps clean
all: lib

# --- set-up ---------------------------------------------------------------------
deps: $(BUILD)/deps.stamp
$(BUILD)/deps.stamp: scripts/install_deps.sh
	@mkdir -p $(BUILD)
	scripts/install_deps.sh
	@touch $@

# --- main job: characterise the default sample and write its Liberty -----------
lib: $(BUILD)/lib/swept_R_$(CORNER_TAG).lib
$(BUILD)/lib/swept_R_$(CORNER_TAG).lib: $(BUILD)/deps.stamp scripts/default_sample.tcl $(wildcard lib/swept/*.tcl templates/*)
	$(SWEPT) scripts/default_sample.tcl $(BUILD)/lib

# --- tests (what CI runs) ---------------------------------------------------------
test: $(BUILD)/deps.stamp
	$(TCLSH) tests/all.tcl

# --- committed products: by hand ---------------------------------------------------
# The TT libraries of the three flavours (extracted netlists, 10 cell kinds).
samples: $(BUILD)/deps.stamp
	$(SWEPT) scripts/samples.tcl samples

# Accuracy of all 30 cells (10 kinds x R/L/SL), extracted and plain, vs shipped.
report-full: $(BUILD)/deps.stamp
	$(SWEPT) scripts/full_report.tcl reports

bench: $(BUILD)/deps.stamp
	$(SWEPT) scripts/bench.tcl reports/bench.txt

# Reference papers, copied by command (never retyped).
refs:
	@mkdir -p docs/refs
	cp $(SHARED_REFS)/*.txt $(SHARED_REFS)/INDEX.md docs/refs/

clean:
	rm -rf $(BUILD)
