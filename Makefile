# loris: build the decoder's views into build/, check them, test, sign off.
PYTHON ?= python3
CELLS := master_array mirror_cascode mirror_wilson
# loris.checks holds the unit arrays' invariants, so only arrays are checked
ARRAYS := master_array
GDS := $(CELLS:%=build/gds/%.gds)
SRC := $(wildcard loris/*.py)

.PHONY: all check test signoff lvs-klayout characterise clean

all: $(GDS)

build/gds/%.gds build/spice/%.spice build/gds/%.json: cells/%.py $(SRC)
	$(PYTHON) -m loris.build $* build

check: $(GDS)
	@for c in $(ARRAYS); do \
	  $(PYTHON) -m loris.checks build/gds/$$c.gds --intent build/gds/$$c.json || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) check lvs-klayout
	signoff run signoff/decoder.toml

signoff: all
	signoff run signoff/decoder.toml

# The kit's KLayout LVS deck on each cell, against the loris netlist (design review, finding 9).
lvs-klayout: $(GDS)
	@for c in $(CELLS); do \
	  $(PYTHON) tools/lvs_klayout.py $$c || exit 1; \
	done

characterise: all
	@echo "characterisation benches arrive with the decoder top (signoff/pending)"; exit 1

clean:
	rm -rf build
