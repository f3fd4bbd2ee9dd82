# ponquadmixer: the designer's verbs.
#   make setup   installs the Python packages that the posts, tests and plots import (pinned)
#   make sim     the whole chain at the typical corner, its figures printed (the main job)
#   make check   the tests and the sign-off of every configuration; prints signoff/pending
#   make layout  the drawn blocks' GDS from their scripts (build/gds/pqm_quad_core.gds and
#                pqm_lo_div2.gds, never committed)
#   make extract the drawn blocks' netlists with wiring capacitance (Magic through signoff extract),
#                their fingers merged for simulation (layout/merge_fingers.py; build/extracted/)
#   make tables  the gm/ID and CML delay tables (sizing/tables/*.csv, generated)
#   make plots   the README's plots and the drawn blocks' pictures (doc/*.png, generated)
#   make corners the chain at every corner (not part of check; signoff run covers it)
#   make gm-mc   the Gm's DC current in 30 mismatch samples at ss_cold and sf_cold (F3)
#   make blocks  the block benches (LO path, IF amplifier) at tt
#   make leak-mc the LO leakage in 8 mismatch samples at ss_cold, extracted core (a longer run,
#                not part of check)
#   make iip2-check  the gate bench (iip2_gate): the model's IIP2 against a two-tone chain
#                transient in 8 mismatch samples at ss_cold, both ranges, I and Q
#                (benches/iip2_check.py --gate; build/iip2_check)
#   make iip2-mc the model's IIP2 over 200 mismatch samples at ss_cold and at sf_cold: yield,
#                worst and doc/iip2_hist_CORNER.png (doc/iip2_mc.py; about 25 minutes a corner
#                on 8 cores)
#   make bb-gain the model's gain against baseband frequency, doc/bb_gain.png (doc/bb_gain.py)
#   make clock-sweep  I/Q phase and gain error against the clock's duty and swing at tt,
#                ss_cold and ff_hot (doc/clock_sweep.py: build/clock_sweep/iq_vs_clock.csv,
#                doc/iq_vs_clock.png; 27 runs; not part of check)
#   make duty-mc the sideband suppression with the clock at 45 % and at 55 % duty, 16 mismatch
#                samples each at ss_cold, 1.62 V (doc/duty_mc.py: build/duty_mc/ssb.csv; not
#                part of check)
#   make pin-sweep    high-range gain against input power with the 1 dB point at tt
#                (doc/pin_sweep.py: build/pin_sweep/*.csv, doc/gain_vs_pin.png; 8 runs, about
#                6 minutes on 2 cores; not part of check)
#   make crossed the crossed corners (corners/crossed.toml: process, supply, temperature and
#                res/cap crossed beyond the locked corners): each block's bench and the whole
#                chain once at each crossing, two runs at a time, then corners/collect.py's
#                table (build/crossed/figures.md), even when a row misses. Not part of check;
#                about 30 minutes of wall time.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim check test signoff tables plots corners leak-mc gm-mc blocks layout extract clock-sweep duty-mc pin-sweep iip2-check iip2-mc bb-gain crossed

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

sim: extract
	signoff sim signoff/ponquadmixer.toml chain --corner tt

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/pqm_quad_core.py build/gds/pqm_quad_core.gds
	$(PYTHON) layout/pqm_lo_div2.py build/gds/pqm_lo_div2.gds

extract: layout
	signoff extract -D merged= signoff/pqm_quad_core.toml pqm_quad_core
	$(PYTHON) layout/merge_fingers.py build/extracted/pqm_quad_core.spice build/extracted/pqm_quad_core_merged.spice
	signoff extract -D merged= signoff/pqm_lo_div2.toml pqm_lo_div2
	$(PYTHON) layout/merge_fingers.py build/extracted/pqm_lo_div2.spice build/extracted/pqm_lo_div2_merged.spice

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
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_core.py build/gds/pqm_lo_div2.gds doc/pqm_lo_div2_layout.png

corners: extract
	signoff sim signoff/ponquadmixer.toml chain

leak-mc: extract
	signoff sim signoff/ponquadmixer.toml lo_leak --corner ss_cold --samples 8

gm-mc:
	signoff sim signoff/ponquadmixer.toml gmbias --corner ss_cold --samples 30
	signoff sim signoff/ponquadmixer.toml gmbias --corner sf_cold --samples 30

blocks:
	signoff sim signoff/ponquadmixer.toml lo_div2 ifamp pole --corner tt

clock-sweep: extract
	$(PYTHON) doc/clock_sweep.py

duty-mc: extract
	$(PYTHON) doc/duty_mc.py

pin-sweep: extract
	$(PYTHON) doc/pin_sweep.py

iip2-check: extract
	signoff sim signoff/ponquadmixer.toml iip2_gate --corner ss_cold --samples 8 -j 4 --out build/iip2_check

iip2-mc: extract
	$(PYTHON) doc/iip2_mc.py --corner ss_cold
	$(PYTHON) doc/iip2_mc.py --corner sf_cold

bb-gain: extract
	$(PYTHON) doc/bb_gain.py

CROSSED := corners/crossed.toml

crossed: extract
	-signoff sim $(CROSSED) lo_div2 gmbias pole stab -j 2 --out build/signoff/crossed.blocks1
	-signoff sim $(CROSSED) ifamp startup supply -j 2 --out build/signoff/crossed.blocks2
	-signoff sim $(CROSSED) chain -j 2 --out build/signoff/crossed.chain
	$(PYTHON) corners/collect.py build/crossed/figures.md

