# Front end of the 915 MHz wake-up receiver: simulation, tests and sign-off

CONFIG ?= signoff/wurx.toml
BENCH ?= conv_gain
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup typical sim test table signoff lock clean

all: test

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the main job: conversion gain of the whole macro at tt
typical: setup
	signoff sim $(CONFIG) conv_gain --corner tt

# one bench at one corner, e.g. make sim BENCH=s11 CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# per-code CS gain table of the trim procedure, from the LNA schematic at tt
table:
	$(PYTHON) -m wurx.cs_table

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
