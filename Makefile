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

# each block's bench at one corner, at both ends of temperature where its rows run there
blocks: measure
	for bench in vco divider pump switch; do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# each block's shortest bench at the corner crossings, into doc/crossings.md
crossings: all
	bash benches/crossings.sh -j $(JOBS)

# every bench with doubled wire loads against the usual ones, into doc/wires2x.md
wires2x: all
	bash benches/wires2x.sh -j $(JOBS)

# datasheet and its plots from the last signoff run in build/signoff/portile
datasheet:
	command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	command -v jq > /dev/null || { apt-get update -qq && apt-get install -y -qq jq; }
	bash doc/datasheet.sh

clean:
	rm -rf build
