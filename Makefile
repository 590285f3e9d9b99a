# portile
CORNER ?= tt
CONFIG := signoff/portile.toml

.PHONY: all measure test check loop blocks model logic wires2x datasheet clean

all: measure

measure:
	$(MAKE) -C measure

check: measure
	$(MAKE) -C measure test

# closed loop on transistors at one corner
loop: measure
	signoff sim $(CONFIG) loop --corner $(CORNER)

# everything that CI runs
test: check
	signoff validate $(CONFIG)
	signoff run $(CONFIG)

blocks model logic wires2x datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
