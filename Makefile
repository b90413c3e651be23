# Front end of the 915 MHz wake-up receiver: simulation, tests and sign-off

CONFIG ?= signoff/wurx.toml
BENCH ?= conv_gain
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sim test table signoff lock clean

all: test

# one bench at one corner, e.g. make sim BENCH=s11 CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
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
