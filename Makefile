# Front end of the 915 MHz wake-up receiver: simulation, tests and sign-off

CONFIG ?= signoff/wurx.toml
BENCH ?= conv_gain
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup typical sim test table layout model crossings curves rc signoff lock clean

all: test

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the main job: conversion gain of the whole macro at tt
typical: setup layout model
	signoff sim $(CONFIG) conv_gain --corner tt

# one bench at one corner, e.g. make sim BENCH=s11 CORNER=ss_cold
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# per-code CS gain table of the trim procedure, on the model with the extracted LNA's figures at tt
table: layout model
	$(PYTHON) -m wurx.cs_table

# drawn LNA: GDS in build/layout; any generator warning or error on stderr stops the build
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/wurx_lna.tcl > build/layout/magic.log 2> build/layout/magic.err || { cat build/layout/magic.err; exit 1; }
	@if grep -v RLIMIT_NOFILE build/layout/magic.err | grep -q .; then cat build/layout/magic.err; exit 1; fi

# Verilog-A model of the front end, loaded by every simulation of signoff/wurx.toml
model: build/model/wurx_fe.osdi

build/model/wurx_fe.osdi: model/wurx_fe.va
	mkdir -p build/model
	openvaf $< -o $@

# crossing corners outside CI, three corners at a time, then doc/crossings.md from the runs
CROSSING_CONFIG = crossings/wurx_crossings.toml
CROSSING_CORNERS = ff_cold tt_rc_high tt_rc_low sf fs ss_cold_highv ss_hot_highv ff_cold_lowv
CROSSING_BENCHES = s11 lna_gain fvf_loop tia_loop bias_start conv_gain nf saturation balance
CROSSING_RUNS = build/crossings
CROSSING_JOBS ?= 3
CROSSING_SIM = signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) -j 1

crossings: layout model
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	git rev-parse HEAD > $(CROSSING_RUNS)/commit
	git status --porcelain --untracked-files=no > $(CROSSING_RUNS)/changes
	$(MAKE) -j $(CROSSING_JOBS) $(addprefix crossing-,$(CROSSING_CORNERS))
	$(PYTHON) -m wurx.crossings $(CROSSING_RUNS) doc/crossings.md $(CROSSING_CONFIG) $(CROSSING_BENCHES)

# a missed row makes signoff sim exit 1, so its status is kept and the generator reads the results
crossing-%:
	echo "$(CROSSING_SIM) --corner $* --out $(CROSSING_RUNS)/$*" > $(CROSSING_RUNS)/$*.cmd
	$(CROSSING_SIM) --corner $* --out $(CROSSING_RUNS)/$* > $(CROSSING_RUNS)/$*.log 2>&1; echo $$? > $(CROSSING_RUNS)/$*.status

# datasheet curves outside CI: conversion gain from 800 to 1000 MHz at tt, extracted LNA
CURVES_CONFIG = curves/wurx_curves.toml
CURVES_RUNS ?= build/curves/gain_sweep

curves: layout model
	rm -rf $(CURVES_RUNS)
	mkdir -p $(CURVES_RUNS)
	git rev-parse HEAD > $(CURVES_RUNS)/commit
	git status --porcelain --untracked-files=no > $(CURVES_RUNS)/changes
	signoff sim $(CURVES_CONFIG) gain_sweep --corner tt --out $(CURVES_RUNS)/tt

# the LNA with wire resistance against capacitance only, outside CI, then doc/rc.md from the runs
RC_CONFIG = rc/wurx_rc.toml
RC_RUNS = build/rc
RC_SIM = signoff sim $(RC_CONFIG) lna_gain s11 --corner tt,ff_hot_lowv --samples 0 -j 2
RC_BALANCE = signoff sim $(RC_CONFIG) balance --corner tt,ff_hot_lowv --samples 5 -j 2

rc: layout model
	rm -rf $(RC_RUNS)
	mkdir -p $(RC_RUNS)
	git rev-parse HEAD > $(RC_RUNS)/commit
	git status --porcelain --untracked-files=no > $(RC_RUNS)/changes
	$(MAKE) -j 2 rc-c rc-rc
	$(PYTHON) -m rc.report $(RC_RUNS) doc/rc.md $(RC_CONFIG)

# a missed row makes signoff sim exit 1, so its status is kept and the generator reads the results
rc-%:
	echo "$(RC_SIM) -D parasitics=$* --out $(RC_RUNS)/$*" > $(RC_RUNS)/$*.cmd
	echo "$(RC_BALANCE) -D parasitics=$* --out $(RC_RUNS)/$*_balance" >> $(RC_RUNS)/$*.cmd
	$(RC_SIM) -D parasitics=$* --out $(RC_RUNS)/$* > $(RC_RUNS)/$*.log 2>&1; echo $$? > $(RC_RUNS)/$*.status
	$(RC_BALANCE) -D parasitics=$* --out $(RC_RUNS)/$*_balance > $(RC_RUNS)/$*_balance.log 2>&1; echo $$? > $(RC_RUNS)/$*_balance.status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: layout model
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
