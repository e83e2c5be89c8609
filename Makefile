# loris: build the decoder's views into build/, check them, test, sign off.
CELLS := master_array mirror_cascode mirror_wilson master_switches ladder diffpair opamp rref_array bias rail_caps reference_loop logic
# loris.checks holds the unit arrays' invariants (the pair is one), so only these are checked
ARRAYS := master_array diffpair
# logic cells: every routed net one labelled piece, no metal over a gate
LOGIC := logic
GDS := $(CELLS:%=build/gds/%.gds)
SRC := $(wildcard loris/*.py)

# python: the running python3 where it has klayout and pytest, else a venv of our own
VENV := .venv
PYTHON ?= $(shell python3 -c "import klayout.db, pytest" >/dev/null 2>&1 && echo python3 || echo $(VENV)/bin/python)
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_DEP := $(PYTHON)
endif

.PHONY: all check test signoff lvs-klayout clean

all: $(GDS)

# system site packages are kept, so a kit's klayout module is used where one is installed
$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)
	$@ -c "import klayout.db" >/dev/null 2>&1 || $@ -m pip install --quiet --disable-pip-version-check "klayout>=0.30"
	$@ -c "import pytest" >/dev/null 2>&1 || $@ -m pip install --quiet --disable-pip-version-check pytest

build/gds/%.gds build/spice/%.spice build/gds/%.json: cells/%.py $(SRC) | $(PYTHON_DEP)
	$(PYTHON) -m loris.build $* build

check: $(GDS)
	@for c in $(ARRAYS); do \
	  $(PYTHON) -m loris.checks build/gds/$$c.gds --intent build/gds/$$c.json || exit 1; \
	done
	@for c in $(LOGIC); do \
	  $(PYTHON) -m loris.checks build/gds/$$c.gds --intent build/gds/$$c.json --only connected --only gates || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) check lvs-klayout PYTHON=$(PYTHON)
	signoff run signoff/decoder.toml

signoff: all
	signoff run signoff/decoder.toml

lvs-klayout: $(GDS)
	@for c in $(CELLS); do \
	  $(PYTHON) -m loris.lvs $$c || exit 1; \
	done

clean:
	rm -rf build
