# ponquadmixer: the designer's verbs.
#   make setup   installs the Python packages that the posts, tests and plots import (pinned)
#   make sim     the whole chain at the typical corner, its figures printed (the main job)
#   make check   the tests and the sign-off of every configuration; prints signoff/pending
#   make layout  the drawn core's GDS from its script (build/gds/pqm_quad_core.gds, never committed)
#   make extract the drawn core's netlist with wiring capacitance (Magic through signoff extract),
#                its fingers merged for simulation (layout/merge_fingers.py; build/extracted/)
#   make tables  the gm/ID and CML delay tables (sizing/tables/*.csv, generated)
#   make plots   the README's plots and the drawn core's picture (doc/*.png, generated)
#   make corners the chain at every corner (not part of check; signoff run covers it)
#   make gm-mc   the Gm's DC current in 30 mismatch samples at ss_cold and sf_cold (F3)
#   make blocks  the block benches (LO path, IF amplifier) at tt
#   make leak-mc the LO leakage in 8 mismatch samples at ss_cold, extracted core (a longer run,
#                not part of check)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim check test signoff tables plots corners leak-mc gm-mc blocks layout extract

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

sim: extract
	signoff sim signoff/ponquadmixer.toml chain --corner tt

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/pqm_quad_core.py build/gds/pqm_quad_core.gds

extract: layout
	signoff extract -D merged= signoff/pqm_quad_core.toml pqm_quad_core
	$(PYTHON) layout/merge_fingers.py build/extracted/pqm_quad_core.spice build/extracted/pqm_quad_core_merged.spice

signoff: extract
	@status=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; exit $$status

check: extract
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for c in $(SIGNOFF_CONFIGS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending (what is not met or not built yet) =="; cat signoff/pending; \
	exit $$status

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/cml_table.py

plots: layout
	$(PYTHON) doc/plots.py
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_core.py build/gds/pqm_quad_core.gds doc/pqm_quad_core_layout.png

corners: extract
	signoff sim signoff/ponquadmixer.toml chain

leak-mc: extract
	signoff sim signoff/ponquadmixer.toml lo_leak --corner ss_cold --samples 8

gm-mc:
	signoff sim signoff/ponquadmixer.toml gmbias --corner ss_cold --samples 30
	signoff sim signoff/ponquadmixer.toml gmbias --corner sf_cold --samples 30

blocks:
	signoff sim signoff/ponquadmixer.toml lo_div2 ifamp pole --corner tt
