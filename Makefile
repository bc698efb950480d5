PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist ring loop model flow plots unit test clean

all: netlist ring loop model plots

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.py xschemrc $(wildcard cells/sym/*.sym)
	$(PYTHON) tools/netlist.py $*

ring: netlist
	signoff sim signoff/bulrush.toml ring --corner tt --at temp=25

loop: netlist
	signoff sim signoff/bulrush.toml loop --corner tt

model: netlist
	signoff sim signoff/bulrush.toml model --corner ss

flow: netlist
	signoff sim signoff/bulrush.toml flow

plots:
	$(PYTHON) tools/plots.py tuning $(wildcard build/signoff/bulrush.sim.ring/spec/ring/tt*)
	$(PYTHON) tools/plots.py lock $(wildcard build/signoff/bulrush.sim.loop/spec/loop/tt*)
	$(PYTHON) -m model.plot build/signoff/bulrush.sim.model/spec/model/ss/model.json doc/phase_noise_ss.png

unit:
	$(PYTHON) -m pytest -q tests

test: netlist unit
	signoff run signoff/bulrush.toml

clean:
	rm -rf build
