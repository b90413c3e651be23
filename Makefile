# Front end of the 915 MHz wake-up receiver: simulation, tests and sign-off

CONFIG ?= signoff/wurx.toml
BENCH ?= conv_gain
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup typical sim test table layout signoff lock clean

all: test

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the main job: conversion gain of the whole macro at tt
typical: setup layout
	signoff sim $(CONFIG) conv_gain --corner tt

# one bench at one corner, e.g. make sim BENCH=s11 CORNER=ss_cold
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# per-code CS gain table of the trim procedure, from the LNA schematic at tt
table:
	$(PYTHON) -m wurx.cs_table

# drawn LNA: GDS in build/layout; any generator warning or error on stderr stops the build
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/wurx_lna.tcl > build/layout/magic.log 2> build/layout/magic.err || { cat build/layout/magic.err; exit 1; }
	@if grep -v RLIMIT_NOFILE build/layout/magic.err | grep -q .; then cat build/layout/magic.err; exit 1; fi

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
