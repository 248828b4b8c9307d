SHELL := /bin/bash
PYTHON ?= python3
TIMED = TIMEFORMAT="stage $@: %R s wall, %U s user + %S s system CPU"; time

.PHONY: library test unit signoff views clean

library:
	@$(TIMED) $(PYTHON) -m crivet.cli cells

unit:
	@$(TIMED) $(PYTHON) -m pytest -q tests

signoff: library
	@$(TIMED) signoff run signoff/crivet.toml

test: unit signoff

# copy the rebuilt views over the committed ones after a change
views: library
	cp build/lef/crivet.lef lef/crivet.lef

clean:
	rm -rf build
