# NIARA-MIXER

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_GDS := build/gds/niara_core.gds
RFTERM_GDS := build/gds/niara_rfterm.gds
MODEL_OSDI := build/model/niara_mixer.osdi
MAGIC_NETLIST := build/magic/niara_core.spice
MERGED := build/merged/niara_core.spice
PACKAGES := numpy==2.4.6 pytest==9.2.0 gdstk==1.0.3 matplotlib==3.11.2
SETUP := build/setup.done
# What a simulation of the whole macro reads: both drawn cells, the merged core and the model
MACRO := $(MERGED) $(RFTERM_GDS) $(MODEL_OSDI)

.PHONY: all setup gmid layout extract symmetry signal-nets wiring-check layout-plot model model-sweeps gain-temperature iip3 merge-check datasheet record termination-move reference untrimmed lvs rules mixer load_currents crossings pytest test clean

all: test

# Pinned Python packages in python3, gdstk in KLayout's Python too, and patch for the planted faults
setup: $(SETUP)
$(SETUP): Makefile
	@command -v patch >/dev/null || { echo "setup: installing patch from Debian"; apt-get update -qq && apt-get install -y -qq patch >/dev/null; }
	@echo "setup: installing $(PACKAGES) into $(PYTHON)"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location $(PACKAGES)
	@if [ "$$(command -v $(KLAYOUT_PYTHON))" != "$$(command -v $(PYTHON))" ]; then \
		echo "setup: installing gdstk==1.0.3 into $(KLAYOUT_PYTHON)"; \
		$(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location gdstk==1.0.3; \
	fi
	@mkdir -p $(dir $@) && touch $@

# gm/ID, ID/W, fT and gds/ID tables in build/gmid
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# Drawn core and RF termination from their scripts and the sizes in the circuit files, the
# termination after the core
layout: $(CORE_GDS) $(RFTERM_GDS)
$(CORE_GDS): layout/niara_core.py circuit/niara_gilbert.spice circuit/niara_cmfb.spice | $(SETUP)
	$(KLAYOUT_PYTHON) layout/niara_core.py $@
$(RFTERM_GDS): layout/niara_rfterm.py layout/niara_core.py circuit/niara_rfterm.spice | $(SETUP) $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/niara_rfterm.py $@

# Magic's netlist of the drawn core (capacitance only), and the same with its parallel fingers
# merged into w and ng, which every simulation of the whole macro uses
extract: $(MERGED)
$(MAGIC_NETLIST): $(CORE_GDS)
	signoff extract signoff/niara_mixer.toml niara_core -D merged= --to $(dir $@)
$(MERGED): $(MAGIC_NETLIST) tools/merge_fingers.py | $(SETUP)
	@mkdir -p $(dir $@)
	$(PYTHON) tools/merge_fingers.py $< $@

# Wiring capacitance of each differential pair of nets in Magic's netlist
symmetry: $(MAGIC_NETLIST)
	$(PYTHON) tools/symmetry.py $<

# Wiring resistance of the signal nets in Magic's rc extraction of the drawn core
# (doc/signal_nets.rst, committed)
RC_NETLIST := build/rc/niara_core.spice
$(RC_NETLIST): $(CORE_GDS)
	signoff extract signoff/niara_core.toml niara_core --to $(dir $@)
signal-nets: $(RC_NETLIST) | $(SETUP)
	$(PYTHON) tools/signal_nets.py $(RC_NETLIST) doc/signal_nets.rst

# One mixing transient at tt on the core's rc extraction beside one on Magic's capacitance-only
# netlist, both one device a finger, side by side, outside CI: the gains must agree within
# 0.1 dB, and both runs are recorded in doc/records/wiring_check_COMMIT even when they do not
WIRING_COMMAND := signoff sim unmerged/niara_mixer.toml gain --corner tt --samples 0 -j 1
wiring-check: $(RC_NETLIST) $(MAGIC_NETLIST) $(RFTERM_GDS) $(MODEL_OSDI) | $(SETUP)
	@status=0; \
	echo "wiring-check: $(WIRING_COMMAND) -D merged=$(RC_NETLIST) and -D merged= side by side"; \
	$(WIRING_COMMAND) -D merged=$(RC_NETLIST) --out build/wiring_check/rc > build/wiring_check.rc.log 2>&1 & rc=$$!; \
	$(WIRING_COMMAND) -D merged= --out build/wiring_check/c > build/wiring_check.c.log 2>&1 & c=$$!; \
	wait $$rc || status=1; wait $$c || status=1; \
	cat build/wiring_check.rc.log build/wiring_check.c.log; \
	$(PYTHON) tools/netlist_check.py wiring build/wiring_check/c build/wiring_check/rc --run wiring_check_$(COMMIT) \
		--first-command "$(WIRING_COMMAND) -D merged=" --second-command "$(WIRING_COMMAND) -D merged=$(RC_NETLIST)" || status=1; \
	exit $$status

# Picture of the drawn core for the documents (doc/niara_core.png, committed)
layout-plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(CORE_GDS) doc/niara_core.png

# Verilog-A model of the macro, compiled by OpenVAF for ngspice's OSDI
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/niara_mixer.va | $(SETUP)
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Runs recorded by the rules below are named after the commit they were made from
COMMIT = $(shell git rev-parse --short HEAD)

# Model sweeps for the datasheet at the three corners, outside CI: gain against RF power,
# LO power and temperature, recorded with their logs in doc/records/sweeps_COMMIT
SWEEPS_COMMAND := signoff sim model/niara_mixer.toml sweeps --corner tt,ss_cold,ff_hot --samples 0
model-sweeps: $(MACRO)
	$(SWEEPS_COMMAND) --out build/model_sweeps
	$(PYTHON) tools/record.py --run sweeps_$(COMMIT) --out build/model_sweeps --view model --command "$(SWEEPS_COMMAND)"

# Gain of the extracted core at tt at both ends of the temperature range, outside CI; the mixer
# bench trims at 27 C and 1.2 V whatever the temperature, so it runs at the code that tt trims.
# Recorded in doc/records/temperature_COMMIT
TEMPERATURE_COMMAND := signoff sim signoff/niara_mixer.toml mixer --corner tt --at temp=-40,85 --samples 0 -j 2
gain-temperature: $(MACRO)
	$(TEMPERATURE_COMMAND) --out build/gain_temperature
	$(PYTHON) tools/record.py --run temperature_$(COMMIT) --out build/gain_temperature --view "extracted core" --command "$(TEMPERATURE_COMMAND)"

# Two-tone IIP3 of the whole macro at the locked corners, one after another, outside CI, after
# the lowest level at tt with reltol a decade tighter; the records are written even when a
# corner's fit is refused
IIP3_CORNERS := tt ss_cold ff_hot
iip3: $(MACRO)
	@status=0; \
	echo "iip3: signoff sim linearity/niara_mixer.toml iip3_tolerance --corner tt"; \
	signoff sim linearity/niara_mixer.toml iip3_tolerance --corner tt --samples 0 -j 1 --out build/iip3/tolerance || status=1; \
	for corner in $(IIP3_CORNERS); do \
		echo "iip3: signoff sim linearity/niara_mixer.toml iip3 --corner $$corner"; \
		signoff sim linearity/niara_mixer.toml iip3 --corner $$corner --samples 0 -j 1 --out build/iip3/$$corner || status=1; \
	done; \
	$(PYTHON) tools/iip3_records.py build/iip3 doc/records/iip3.csv || status=1; \
	exit $$status

# Merged netlist against Magic's own at tt, outside CI, each time the merge or the core changes:
# the two-tone products at -30 dBm, the gain and P1dB of both, compared and recorded in
# doc/records/merge_check_COMMIT even when a figure misses
MERGE_CHECK_COMMAND := signoff sim unmerged/niara_mixer.toml gain p1db two_tone --corner tt --samples 0 -j 1
merge-check: $(MACRO) $(MAGIC_NETLIST) | $(SETUP)
	@status=0; \
	echo "merge-check: $(MERGE_CHECK_COMMAND) -D merged="; \
	$(MERGE_CHECK_COMMAND) -D merged= --out build/merge_check/magic || status=1; \
	echo "merge-check: $(MERGE_CHECK_COMMAND)"; \
	$(MERGE_CHECK_COMMAND) --out build/merge_check/merged || status=1; \
	$(PYTHON) tools/netlist_check.py merge build/merge_check/magic build/merge_check/merged --run merge_check_$(COMMIT) \
		--first-command "$(MERGE_CHECK_COMMAND) -D merged=" --second-command "$(MERGE_CHECK_COMMAND)" || status=1; \
	exit $$status

# Datasheet and its plots from the runs recorded in doc/records (doc/datasheet.md and doc/plots, committed)
datasheet:
	$(PYTHON) tools/datasheet.py

# Copy a signoff output folder's bench logs into doc/records/RUN; OUT may name several folders, TREE replaces
# the tree git gives, VALUES names the values.csv of a run stopped before signoff wrote its own, REPORTS
# names signoff report.json files to keep, and GDS records the size of the drawn core
record:
	$(PYTHON) tools/record.py --run "$(RUN)" $(foreach out,$(OUT),--out $(out)) --view "$(VIEW)" --command "$(COMMAND)" \
		$(if $(TREE),--tree "$(TREE)") $(if $(VALUES),--values "$(VALUES)") $(foreach report,$(REPORTS),--report $(report)) \
		$(if $(GDS),--gds $(GDS) niara_core)

# The figures that moving the RF termination into niara_rfterm may move, before and after, from
# the two recorded CI runs (doc/termination_move.md, committed)
TERMINATION_BEFORE := before_rfterm_88106e4
TERMINATION_AFTER := after_rfterm_89aeb52
termination-move:
	$(PYTHON) tools/compare_runs.py $(TERMINATION_BEFORE) $(TERMINATION_AFTER) --out doc/termination_move.md \
		--title "RF termination moved into niara_rfterm" \
		--text "The RF termination left niara_gilbert for the drawn block niara_rfterm, and niara_core was redrawn without it, its LO centre capacitor split into two mirrored halves. Run $(TERMINATION_BEFORE) is the clean-clone CI run before the move and run $(TERMINATION_AFTER) the one after it, both on the merged extraction of the core. Each figure must stay within the allowance of its value before the move."

# Trimmed reference over code and temperature at each process corner, outside CI
reference: $(MACRO)
	signoff sim datasheet/niara_mixer.toml reference --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/reference

# Gain at the code that tt picks, at the corners and the tt mismatch samples, outside CI;
# --samples runs samples alone at every corner listed, so the samples are a second run
untrimmed: $(MACRO)
	signoff sim datasheet/niara_mixer.toml untrimmed --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/untrimmed/corners
	signoff sim datasheet/niara_mixer.toml untrimmed --corner tt --samples 5 -j 2 --out build/datasheet/untrimmed/samples

# Kit's KLayout LVS deck on the drawn cells
lvs: $(CORE_GDS) $(RFTERM_GDS)
	$(KLAYOUT_PYTHON) tools/lvs.py $(CORE_GDS) build/lvs/niara_core
	$(KLAYOUT_PYTHON) tools/lvs.py $(RFTERM_GDS) build/lvs/niara_rfterm

# Own measurement of LU.b and the wide-metal spacing rules
rules: $(CORE_GDS)
	$(PYTHON) tools/rules.py $(CORE_GDS) niara_core

# Whole-macro simulation at tt: trim, then the mixing transient
mixer: $(MACRO) | $(SETUP)
	signoff sim signoff/niara_mixer.toml mixer --corner tt --samples 0

# Device currents of the schematic core at tt (CMFB share against the RF pair), outside CI
load_currents: $(RFTERM_GDS) $(MODEL_OSDI)
	signoff sim probes/niara_mixer.toml load_currents --corner tt --samples 0 --schematic

# Shortest benches of each block at the crossings, once, outside CI (crossings/niara_mixer.toml);
# every bench that holds niara_core simulates its merged extraction, so the layout comes first
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: $(MACRO)
	signoff sim crossings/niara_mixer.toml trim --corner $(CROSSINGS) --samples 2 --out build/crossings/trim
	signoff sim crossings/niara_mixer.toml startup cmfb_loop mixer --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks
	signoff sim crossings/niara_mixer.toml compression --corner $(CROSSINGS) --samples 0 --out build/crossings/compression

pytest: $(SETUP)
	$(PYTHON) -m pytest -q

# Python tests, the drawn core's own checks, then every sign-off configuration whole
test: pytest layout rules lvs symmetry extract model
	@status=0; \
	for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "test: signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
