# NIARA-MIXER

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid mixer crossings pytest test clean

all: test

# gm/ID, ID/W, fT and gds/ID tables in build/gmid
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# Whole-macro simulation at tt: trim, then the mixing transient
mixer:
	signoff sim signoff/niara_mixer.toml mixer --corner tt --samples 0

# Shortest benches of each block at the crossings, once, outside CI (crossings/niara_mixer.toml)
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings:
	signoff sim crossings/niara_mixer.toml trim --corner $(CROSSINGS) --samples 2 --out build/crossings/trim
	signoff sim crossings/niara_mixer.toml startup cmfb_loop mixer --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks
	signoff sim crossings/niara_mixer.toml compression --corner ff_hot_low --out build/crossings/compression

pytest:
	$(PYTHON) -m pytest -q

# Python tests, then every sign-off configuration whole
test: pytest
	@status=0; \
	for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "test: signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
