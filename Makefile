# ==============================================================================
# Makefile -- sign-off runs, results table and tests of mudsense
# ==============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all signoff table plots layout core-netlist flow ctl-netlist test pytest signoff-test headroom logic profiles mismatch-unmerged crossings crossing-runs clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: signoff table plots

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/.stamp: requirements.txt
	test -x $(PYTHON) || /usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Magic reads stdin after a script error, so /dev/null ends it, and a
# missing GDS marks the failure.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sense_core.tcl \
	    < /dev/null > magic.log 2>&1 || true
	@test -s build/layout/sense_core.gds || { tail -n 20 build/layout/magic.log; exit 1; }

# The whole-circuit testbenches simulate the core from its extraction with
# the parallel fingers merged, about a tenth of the transistors. The core's
# own configuration keeps Magic's unmerged extraction.
core-netlist: layout
	signoff extract signoff/sense_core.toml sense_core
	python3 tools/merge_parallel.py build/extracted/sense_core.spice build/extracted/sense_core_merged.spice

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

flow:
	flow/run.sh

ctl-netlist: flow
	mkdir -p build/ctl
	python3 tools/ctl_spice.py build/flow/results/sky130hd/mudsense_ctl/base/6_final.v \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice build/ctl/mudsense_ctl.sp

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

# SIGNOFF OPEN exits 0; FAIL and ERROR stop the job
signoff: $(VENV)/.stamp core-netlist ctl-netlist
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

table: $(VENV)/.stamp
	$(PYTHON) tools/results_table.py build/signoff/mudsense/spec/values.csv \
	    build/signoff/sense_core/spec/values.csv README.md doc/datasheet.rst
	$(PYTHON) tools/sim_time.py build/signoff/mudsense build/signoff/sense_core --datasheet doc/datasheet.rst

# the datasheet curves in doc/img, drawn from the same run
plots: $(VENV)/.stamp layout
	$(PYTHON) tools/plots.py build/signoff/mudsense/spec doc/img
	klayout -zz -r tools/layout_png.py -rd gds=build/layout/sense_core.gds -rd png=doc/img/sense_core_layout.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: pytest signoff-test

pytest: $(VENV)/.stamp
	$(PYTHON) -m pytest -q tests

signoff-test: $(VENV)/.stamp core-netlist ctl-netlist
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 || true; \
	    cat build/signoff-$$(basename $$config .toml).log; \
	    last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	    case "$$last" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$last"; status=1 ;; \
	    esac; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

headroom:
	signoff sim signoff/mudsense.toml headroom --corner ss_cold
	signoff sim signoff/mudsense.toml headroom --corner ff_hot

# the sequencer's random and reset testbenches
logic:
	python3 -m mudsense.logic build/logic

# the sense model at tt on seeded load profiles, its parameters from a fresh run
PROFILE_RUN := build/profiles/run

profiles: $(VENV)/.stamp core-netlist
	rm -rf build/profiles
	signoff sim signoff/mudsense.toml model --corner tt --samples 0 -j 1 --out $(PROFILE_RUN)
	$(PYTHON) -m model.profiles $(PROFILE_RUN)/spec/model/tt/command.log build/profiles/results.txt doc/profiles.rst

# The sense error's mismatch run at ff_cold with the core's unmerged
# extraction, where each finger draws its own mismatch. The configuration is
# the sign-off's with that netlist in place of the merged one. The summary is
# printed even when a row misses, and the run's own exit status is kept,
# since a pipe into tee would hide it.
UNMERGED_RUN  := build/unmerged
UNMERGED_JOBS ?= 4

mismatch-unmerged: $(VENV)/.stamp core-netlist
	rm -rf $(UNMERGED_RUN)
	mkdir -p $(UNMERGED_RUN)
	sed 's|build/extracted/sense_core_merged.spice|build/extracted/sense_core.spice|' signoff/mudsense.toml \
	    > $(UNMERGED_RUN)/mudsense.toml
	grep -q '^extracted *= *"build/extracted/sense_core.spice"' $(UNMERGED_RUN)/mudsense.toml
	@status=0; \
	signoff sim $(UNMERGED_RUN)/mudsense.toml sense --corner ff_cold --samples 30 -j $(UNMERGED_JOBS) \
	    --out $(UNMERGED_RUN)/run > $(UNMERGED_RUN)/sim.log 2>&1 || status=$$?; \
	cat $(UNMERGED_RUN)/sim.log; \
	$(PYTHON) tools/sample_stats.py $(UNMERGED_RUN)/run/spec/values.csv sense_mismatch \
	    > $(UNMERGED_RUN)/stats.txt || exit 1; \
	cat $(UNMERGED_RUN)/stats.txt; \
	exit $$status

# each block's shortest bench at the crossings of the corners, CROSSING_JOBS at a time
CROSSING_CONFIG  := crossings/crossings.toml
CROSSING_BENCHES := sense ccii loop step reg release clamp startup testmux headroom linereg ilim ilimloop short
CROSSING_RUNS    := build/crossings/runs
CROSSING_JOBS    ?= 4

crossings: core-netlist
	rm -rf build/crossings
	@corners=$$(python3 tools/crossings.py corners $(CROSSING_CONFIG)) || exit 1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs CROSSINGS="$$corners" || exit 1; \
	echo "crossings: runs took $$(( $$(date +%s) - start )) s"
	python3 tools/crossings.py collect $(CROSSING_CONFIG) $(CROSSING_RUNS) build/crossings/results.json \
	    --benches "$(CROSSING_BENCHES)"
	python3 tools/crossings.py doc build/crossings/results.json doc/crossings.rst

crossing-runs: $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_RUNS)/$(corner)/$(bench).rc))

# The exit status is written after the log and never stops make, so a crash is
# recorded like any other result and the other runs go on.
$(CROSSING_RUNS)/%.rc:
	@mkdir -p $(@D)
	@echo "== $(notdir $*) at $(notdir $(@D))"
	@signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(notdir $(@D)) --samples 0 -j 1 \
	    --out $(CROSSING_RUNS)/$* > $(CROSSING_RUNS)/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build
