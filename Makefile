PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist ring loop model flow plots unit test clean

all: netlist ring loop model plots

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.py xschemrc $(wildcard cells/sym/*.sym)
	$(PYTHON) tools/netlist.py $*

# a missed row is printed and the build goes on to the plots; a row with no figure stops it
SIM = build/signoff/bulrush.sim
MISSED = echo "signoff sim: rows missed, see above"

ring: netlist
	signoff sim signoff/bulrush.toml ring --corner tt --at temp=25 || $(MISSED)
	$(PYTHON) tools/rows.py $(SIM).ring

loop: netlist
	signoff sim signoff/bulrush.toml loop --corner tt || $(MISSED)
	$(PYTHON) tools/rows.py $(SIM).loop

model: netlist
	signoff sim signoff/bulrush.toml model --corner ss || $(MISSED)
	$(PYTHON) tools/rows.py $(SIM).model

flow: netlist
	signoff sim signoff/bulrush.toml flow

# the run folders are named when the benches have run, so the shell finds them, not make
plots:
	$(PYTHON) tools/plots.py tuning $$(ls -d $(SIM).ring/spec/ring/tt*)
	$(PYTHON) tools/plots.py lock $$(ls -d $(SIM).loop/spec/loop/tt*)
	$(PYTHON) -m model.plot $(SIM).model/spec/model/ss/model.json doc/phase_noise_ss.png

unit:
	$(PYTHON) -m pytest -q tests

# the sign-off starts one bench run a job, in the order of the rows: the ring bench's six points, then
# the loop bench's three corners. With one job a core the loop at ff, the longest chain, waited for a
# ring point (22 minutes in the sign-off run of 0f10f4c); nine jobs start it with the others. The loop
# bench caps its own simulations (bulrush/loop.py)
SIGNOFF_JOBS = 9

test: netlist unit
	signoff run -j $(SIGNOFF_JOBS) signoff/bulrush.toml

clean:
	rm -rf build
