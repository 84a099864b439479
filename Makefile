# NIARA-MIXER

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_GDS := build/gds/niara_core.gds

.PHONY: all gmid layout layout-plot lvs rules mixer load_currents crossings pytest test clean

all: test

# gm/ID, ID/W, fT and gds/ID tables in build/gmid
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# Drawn core from its script and the sizes in the circuit files
layout: $(CORE_GDS)
$(CORE_GDS): layout/niara_core.py circuit/niara_gilbert.spice circuit/niara_cmfb.spice
	$(KLAYOUT_PYTHON) layout/niara_core.py $@

# Picture of the drawn core for the documents (doc/niara_core.png, committed)
layout-plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(CORE_GDS) doc/niara_core.png

# Kit's KLayout LVS deck on the drawn core
lvs: $(CORE_GDS)
	$(KLAYOUT_PYTHON) tools/lvs.py $(CORE_GDS) build/lvs

# Own measurement of LU.b and the wide-metal spacing rules
rules: $(CORE_GDS)
	$(PYTHON) tools/rules.py $(CORE_GDS) niara_core

# Whole-macro simulation at tt: trim, then the mixing transient
mixer: $(CORE_GDS)
	signoff sim signoff/niara_mixer.toml mixer --corner tt --samples 0

# Device currents of the schematic core at tt (CMFB share against the RF pair), outside CI
load_currents:
	signoff sim probes/niara_mixer.toml load_currents --corner tt --samples 0 --schematic

# Shortest benches of each block at the crossings, once, outside CI (crossings/niara_mixer.toml);
# every bench that holds niara_core simulates its extraction, so the layout comes first
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: $(CORE_GDS)
	signoff sim crossings/niara_mixer.toml trim --corner $(CROSSINGS) --samples 2 --out build/crossings/trim
	signoff sim crossings/niara_mixer.toml startup cmfb_loop mixer --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks
	signoff sim crossings/niara_mixer.toml compression --corner $(CROSSINGS) --samples 0 --out build/crossings/compression

pytest:
	$(PYTHON) -m pytest -q

# Python tests, the drawn core's own checks, then every sign-off configuration whole
test: pytest layout rules lvs
	@status=0; \
	for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "test: signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
