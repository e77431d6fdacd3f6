# Slorq: the entry points. `make help` lists them.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= osc
CORNER ?= typical
PY ?= python3

.PHONY: all setup loop test unit signoff sim plots help

## all: the main job: the closed loop on transistors at the typical corner, printing its figures
all: loop

## setup: install the Python packages that the project imports
setup:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

loop: setup
	signoff sim signoff/slorq.toml loop --corner typical --out build/sim/loop-typical

## test: what CI runs: the measurement and model tests, then signoff run on each configuration
test: setup unit signoff

unit:
	$(PY) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

## sim: one bench at one corner through signoff (make sim BENCH=osc CORNER=typical)
sim:
	signoff sim signoff/slorq.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

## plots: the datasheet's plots from the last whole run (make test) at typical, into docs/img
plots:
	cp build/signoff/slorq/spec/loop/typical/lock_transient.png docs/img/lock_typical.png
	$(PY) benches/osc_plot.py build/signoff/slorq/spec/osc/typical docs/img/osc_tuning.png

## help: this list
help:
	@grep -E '^## ' Makefile | sed 's/^## /  make /'
