PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist loop plots unit test clean

all: netlist loop plots

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.py xschemrc $(wildcard cells/sym/*.sym)
	$(PYTHON) tools/netlist.py $*

loop: netlist
	signoff sim signoff/bulrush.toml loop --corner tt

plots: netlist
	$(PYTHON) tools/plots.py

unit:
	$(PYTHON) -m pytest -q tests

test: netlist unit
	signoff run signoff/bulrush.toml

clean:
	rm -rf build
