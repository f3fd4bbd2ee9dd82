# ponquadmixer: the designer's verbs.
#   make setup   installs the Python packages that the posts, tests and plots import (pinned)
#   make sim     the whole chain at the typical corner, its figures printed (the main job)
#   make check   the tests and the sign-off of every configuration; prints signoff/pending
#   make tables  the gm/ID and CML delay tables (sizing/tables/*.csv, generated)
#   make plots   the README's plots (doc/*.png, generated)
#   make corners the chain at every corner (not part of check; signoff run covers it)
#   make blocks  the block benches (LO path, IF amplifier) at tt
#   make leak-mc the LO leakage in mismatch samples at tt (a longer run, not part of check)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim check test signoff tables plots corners leak-mc blocks

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

sim:
	signoff sim signoff/ponquadmixer.toml chain --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; exit $$status

check:
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending (what is not met or not built yet) =="; cat signoff/pending; \
	exit $$status

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/cml_table.py

plots:
	$(PYTHON) doc/plots.py

corners:
	signoff sim signoff/ponquadmixer.toml chain

leak-mc:
	signoff sim signoff/ponquadmixer.toml lo_leak --samples 6

blocks:
	signoff sim signoff/ponquadmixer.toml lo_div2 ifamp pole --corner tt
