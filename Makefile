SHELL := /bin/bash
PYTHON ?= python3
TIMED = TIMEFORMAT="stage $@: %R s wall, %U s user + %S s system CPU"; time

.PHONY: library lib block routed test unit signoff views clean

library:
	@$(TIMED) $(PYTHON) -m crivet.cli cells

lib: library
	@$(TIMED) $(PYTHON) -m crivet.cli lib

# another Liberty pair can stand in: make block CRIVET_TYP_LIB=other_typ.lib CRIVET_SLOW_LIB=other_slow.lib
CRIVET_TYP_LIB ?= build/lib/crivet_typ_3p30V_25C.lib
CRIVET_SLOW_LIB ?= build/lib/crivet_slow_3p00V_125C.lib

block: library $(CRIVET_TYP_LIB) $(CRIVET_SLOW_LIB)
	@$(TIMED) $(PYTHON) -m crivet.cli block

unit:
	@$(TIMED) $(PYTHON) -m pytest -q -rx tests --ignore=tests/routed

# tests of the routed block itself, which need it built
routed: block
	@$(TIMED) $(PYTHON) -m pytest -q tests/routed

signoff: lib routed
	@$(TIMED) signoff run signoff/crivet.toml

test: unit signoff

# copy the rebuilt views over the committed ones after a change
views: lib
	cp build/lef/crivet.lef lef/crivet.lef
	cp build/lib/*.lib lib/
	cp build/verilog/crivet.v verilog/crivet.v
	mkdir -p doc/cells && cp build/doc/cells/*.rst doc/cells/

clean:
	rm -rf build
