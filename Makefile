# NIARA-MIXER

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid mixer pytest test clean

all: test

# gm/ID, ID/W, fT and gds/ID tables in build/gmid
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# Whole-macro simulation at tt: trim, then the mixing transient
mixer:
	signoff sim signoff/niara_mixer.toml mixer --corner tt --samples 0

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
