# portile
CORNER ?= tt
CONFIG := signoff/portile.toml
JOBS ?= 4

.PHONY: all measure model test check loop logic blocks crossings wires2x datasheet clean

all: measure
	$(MAKE) -C model all

measure:
	$(MAKE) -C measure

# loop model, its tests, and its fit and rows at one corner
model: measure
	$(MAKE) -C model all test
	signoff sim $(CONFIG) model --corner $(CORNER)

check: measure
	$(MAKE) -C measure test
	$(MAKE) -C model all test
	python3 tests/results_test.py

# closed loop on transistors at one corner
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Verilator bench around the model, Icarus reset test, and the OpenROAD flow
logic:
	bash tb/logic.sh
	bash flow/run.sh

# everything that CI runs
test: check
	signoff validate $(CONFIG)
	signoff run $(CONFIG)

# each block's bench at one corner, at both ends of temperature where its rows run there, past any that fails
blocks: measure
	bash benches/blocks.sh $(CORNER)

# every bench with corners at the corner crossings, into doc/crossings.md
crossings: all
	bash benches/crossings.sh -j $(JOBS)

# every bench with doubled wire loads against the usual ones, into doc/wires2x.md
wires2x: all
	bash benches/wires2x.sh -j $(JOBS)

# record of the last signoff run in build/signoff/portile, and the datasheet and its plots
datasheet:
	command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	command -v jq > /dev/null || { apt-get update -qq && apt-get install -y -qq jq; }
	python3 doc/results.py
	bash doc/datasheet.sh

clean:
	rm -rf build
