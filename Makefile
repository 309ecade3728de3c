# SWEPT: one rule per product, stamp files for set-up, variables first.
SHELL      := /bin/bash
SWEPT      := bin/swept
TCLSH      ?= tclsh
BUILD      ?= build
WORK       ?= $(or $(SWEPT_WORK),$(HOME)/.cache/swept)
JOBS       ?= $(or $(SWEPT_JOBS),$(shell nproc))
FLAVOURS   := R L SL
CORNER_TAG := TT_0p70V_25C
SHARED_REFS ?= ../shared/refs
LIBS_DIR   := $(BUILD)/libs
# Committed samples: TT of every flavour, every corner and supply of R, and the
# reduced-supply TT libraries of L and SL.
SAMPLE_NAMES := swept_R_TT_0p70V_25C swept_L_TT_0p70V_25C swept_SL_TT_0p70V_25C \
                swept_R_FF_0p77V_0C swept_R_SS_0p63V_100C \
                swept_R_TT_0p50V_25C swept_R_FF_0p50V_0C swept_R_SS_0p50V_100C \
                swept_L_TT_0p50V_25C swept_SL_TT_0p50V_25C
SOURCES    := $(wildcard lib/swept/*.tcl templates/* mk/*.mk)

export SWEPT_WORK := $(WORK)
export SWEPT_JOBS := $(JOBS)
# The waveform model's integrator (below), where SWEPT looks for it.
export SWEPT_CSMSIM := $(abspath $(BUILD)/bin/csmsim)
# Temporary files go under the caller's TMPDIR (abc in Yosys needs one set).
export TMPDIR     ?= /tmp

.PHONY: all lib test samples libs-all report-full report-corners qcrit-check bench refs deps clean set-chains balance release flops flop-lowv csmsim
all: lib

# --- set-up ---------------------------------------------------------------------
deps: $(BUILD)/deps.stamp
$(BUILD)/deps.stamp: scripts/install_deps.sh
	@mkdir -p $(BUILD)
	scripts/install_deps.sh
	@touch $@

# The CSM gate-level integrator (src/csmsim.c), C99 with libm only.
CSMSIM := $(BUILD)/bin/csmsim
csmsim: $(CSMSIM)
$(CSMSIM): src/csmsim.c
	@mkdir -p $(dir $@)
	$(CC) -O2 -std=c99 -Wall -o $@ $< -lm

# --- main job: characterise the default sample and write its Liberty -----------
lib: $(BUILD)/lib/swept_R_$(CORNER_TAG).lib
$(BUILD)/lib/swept_R_$(CORNER_TAG).lib: $(BUILD)/deps.stamp $(CSMSIM) scripts/default_sample.tcl $(wildcard lib/swept/*.tcl templates/*)
	$(SWEPT) scripts/default_sample.tcl $(BUILD)/lib

# --- tests (what CI runs) ---------------------------------------------------------
test: $(BUILD)/deps.stamp $(CSMSIM)
	$(TCLSH) tests/all.tcl

# --- committed products: by hand ---------------------------------------------------
# All 18 libraries (R/L/SL x TT/FF/SS x nominal/0.5 V), 10 cell kinds each.
libs-all: $(BUILD)/libs.stamp
$(BUILD)/libs.stamp: $(BUILD)/deps.stamp scripts/corners.tcl scripts/full_set.tcl $(SOURCES)
	$(SWEPT) scripts/corners.tcl $(LIBS_DIR) reports $(BUILD)/reports
	@touch $@

# Playback, charge integral and sanity over the whole critical-charge set.
qcrit-check: reports/qcrit_check.txt
reports/qcrit_check.txt: $(BUILD)/libs.stamp scripts/qcrit_check.tcl
	$(SWEPT) scripts/qcrit_check.tcl $@

# The committed samples are copies of some of those.
# Each with the left-out list its gates wrote beside it.
samples: $(addprefix samples/,$(addsuffix .lib,$(SAMPLE_NAMES)))
samples/%.lib: $(BUILD)/libs.stamp
	cp $(LIBS_DIR)/$*.lib $@
	cp $(LIBS_DIR)/$*.leftout samples/$*.leftout

# Accuracy of all 30 cells, extracted and plain, vs the shipped tables.
report-full: reports/accuracy_TT.txt
report-corners: reports/accuracy_TT.txt reports/accuracy_FF.txt reports/accuracy_SS.txt \
                reports/tp_TT.txt reports/libs_check.txt
reports/accuracy_%.txt: $(BUILD)/deps.stamp scripts/full_report.tcl $(SOURCES)
	$(SWEPT) scripts/full_report.tcl reports $*
reports/tp_%.txt: $(BUILD)/libs.stamp scripts/tp_report.tcl
	$(SWEPT) scripts/tp_report.tcl $@ $(LIBS_DIR) $*
reports/libs_check.txt: $(BUILD)/libs.stamp scripts/check_libs.tcl
	$(SWEPT) scripts/check_libs.tcl $@ $(LIBS_DIR)

# The SET surrogate (three models) against ngspice on the proof chains
# (tests/cases/chains); apart: NAND3/NOR3 switched on pin C, and NAND3/NOR3
# of SL at FF (gates that filter no slow pulse); strikes into struck nodes
# and critical charge.
set-chains: reports/chains.tsv reports/chains_pinC.tsv reports/chains_SL_FF.tsv reports/strikes.txt
reports/chains.tsv: $(BUILD)/deps.stamp $(CSMSIM) scripts/set_chains.tcl $(SOURCES)
	$(SWEPT) scripts/set_chains.tcl reports
reports/chains_pinC.tsv: $(BUILD)/deps.stamp $(CSMSIM) scripts/set_chains.tcl $(SOURCES)
	$(SWEPT) scripts/set_chains.tcl reports R,L,SL TT:TT:0,TT_lv:TT:1,SS:SS:0,SS_lv:SS:1 nnc_l1,nnc_l3 chains_pinC
reports/chains_SL_FF.tsv: $(BUILD)/deps.stamp $(CSMSIM) scripts/set_chains.tcl $(SOURCES)
	$(SWEPT) scripts/set_chains.tcl reports SL FF:FF:0 nn_l1,nn_l3,nnc_l1,nnc_l3 chains_SL_FF nostrike
reports/strikes.txt: $(BUILD)/deps.stamp $(CSMSIM) scripts/set_strikes.tcl $(SOURCES)
	$(SWEPT) scripts/set_strikes.tcl $@

# Broadening risk by cell at every corner and supply, and the ranking against
# ngspice chains (R, TT).
balance: reports/balance_check.txt
reports/balance_check.txt: $(BUILD)/deps.stamp scripts/balance.tcl scripts/full_set.tcl $(SOURCES)
	$(SWEPT) scripts/balance.tcl reports $(BUILD)/reports

# The flip-flop DFFHQNx1 (full grids) with the ten kinds: one Liberty per
# flavour and corner in build/libs_flop, each read by OpenSTA, and the flop's
# accuracy vs the shipped SEQ tables.  FLOP_CORNERS / FLOP_FLAVOURS choose.
FLOP_CORNERS  ?= TT FF SS TT_lv FF_lv SS_lv
FLOP_FLAVOURS ?= R L SL
flops: reports/flop_accuracy.txt
reports/flop_accuracy.txt: $(BUILD)/deps.stamp scripts/flops.tcl $(SOURCES)
	$(SWEPT) scripts/flops.tcl $(BUILD)/libs_flop $@ "$(FLOP_CORNERS)" "$(FLOP_FLAVOURS)"

# One flavour at one reduced-supply corner (about an hour cold), checked
# against fresh ngspice and appended to reports/flop_0p50V.txt.
FLAVOUR ?= R
CORNER  ?= TT_lv
flop-lowv: $(BUILD)/deps.stamp
	$(SWEPT) scripts/flop_lowv.tcl $(FLAVOUR) $(CORNER) reports/flop_0p50V.txt

bench: $(BUILD)/deps.stamp
	$(SWEPT) scripts/bench.tcl reports/bench.txt
	$(SWEPT) scripts/bench_qcrit.tcl reports/bench_qcrit.txt
	$(SWEPT) scripts/bench_set.tcl reports/bench_set.txt

# A release (tag + version) only when UNMET.md lists no unmet figure.
VERSION ?= $(shell sed -n 's/^package provide swept //p' lib/swept/swept.tcl)
release:
	@rows=$$(grep -E '^\| [a-z0-9]+(-[a-z0-9]+)+ \|' UNMET.md || true); \
	if [ -n "$$rows" ]; then \
	    echo "release refused: UNMET.md lists $$(echo "$$rows" | wc -l) unmet figure(s):"; \
	    echo "$$rows" | cut -d'|' -f2,3 | sed 's/^/  /'; \
	    exit 1; \
	fi; \
	git diff --quiet && git diff --cached --quiet || { echo "release refused: uncommitted changes"; exit 1; }; \
	git tag -a v$(VERSION) -m "SWEPT $(VERSION)" && echo "tagged v$(VERSION)"

# Reference papers, copied by command (never retyped), named by authors and
# title as ../shared/refs names them; copies of an older naming are removed.
refs:
	@mkdir -p docs/refs
	rm -f docs/refs/*.txt docs/refs/INDEX.md
	cp $(SHARED_REFS)/*.txt $(SHARED_REFS)/INDEX.md docs/refs/
	chmod u+w docs/refs/*

clean:
	rm -rf $(BUILD)
